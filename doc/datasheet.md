# linebuf datasheet

linebuf is a 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2 for an always-on
line buffer. The 16 rows form four segments of four rows. Each segment's cell rail (VVDD) is
tied to the array supply by a PMOS header while the segment is awake and held at the 0.65 V
retention supply by a small PMOS while it sleeps, so the data survive between frames at a
fraction of the awake leakage. An access decodes the segment bits A[3:2] ahead of the row and
wakes its own segment while the wordline decode runs, so a read from a segment in retention
completes in the same cycle. A keep-alive controller holds a segment awake for eight cycles
after its last access. The macro uses sg13_lv devices only and operates from 1.08 to 1.32 V
over -40 to 85 C.

Every figure below names the run it comes from and whether it was simulated on the schematic,
on the drawn and extracted column (the periphery schematic), or by the read-failure model. The
corners are tt 1.20 V 27 C, ss 1.08 V -40 C, ff 1.32 V 85 C, sf 1.08 V -40 C and fs 1.08 V 85 C,
with VRET at 0.65 V. "CI run" is `.ci/run` on a clean clone, whose figures are committed in
`results/` with the commit they were taken at.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | A rising edge with CE high starts an access. All internal timing counts from this edge. A rising edge during an access is ignored. |
| CE | input | Access enable, sampled at the CLK rise. |
| WE | input | 1 writes, 0 reads, sampled at the CLK rise. |
| A[3:0] | input | Word address. A[3:2] selects the segment and A[1:0] the row within it. |
| D[15:0] | input | Write data, sampled at the CLK rise. |
| Q[15:0] | output | The last word read. Q holds through writes and idle cycles. Each output drives 10 fF. |
| SLEEP | input | Asynchronous, active high. It clears the keep-alive counters, so every segment outside an access is in retention. It must be high through power-up. |
| VDD | supply | Periphery and bitline supply, 1.08 to 1.32 V. |
| VDDA | supply | Array supply at the VDD level. It feeds the four headers and biases the n-well of every array PMOS. |
| VRET | supply | Retention supply, 0.65 V. It must source and sink current (see below). |
| VSS | supply | Ground. |

## Access cycle

A CLK rise with CE high is captured by pulse latches, which start a self-timed cycle
that ends before the next edge at 100 MHz. The segment select turns its retention PMOS off and
then its header on. The precharge is released, the wordline of the addressed row opens, and
the cell discharges one bitline. The sense enable (SAE) comes from a replica of the cell's read
path loaded by a MIM capacitor, so it tracks the cell current across the skewed corners. As
SAE rises, two PMOS switches isolate the sense amplifier's input pair from the bitlines, so
the pair's gate charge is not drawn from the floating lines. The StrongARM sense amplifier
resolves, the output latch captures, and Q changes. The wordline
then closes, SAE falls, and the precharge restores the bitlines. A write uses the same front
end, and the write driver pulls BL or BLB low through a window that outlasts the wordline, with
no SAE, so Q holds its last read.

Inputs change half a period (5 ns) ahead of each rising edge in every testbench. Setup and
hold times of the inputs were not characterised, and the macro ships no Liberty view, with
one exception: the keep-alive controller asks CE and A[3:2] to hold after the CLK rise until
the clock reaches its registers, 0.25 ns at the slow corner, 0.16 ns at typical and 0.11 ns
at fast (its timing analysis below).

![read of word 15 from retention](access_from_retention.png)

The figure shows a read of word 15 from its segment in retention at tt, from the model
testbench's whole-macro read (`make datasheet`, extracted column). HDR_B3 falls 0.75 ns after
the CLK edge and VVDD3 climbs from 0.65 V, the wordline opens once the rail is above 90 % of
VDD, and Q0 rises after SAE.

### Timing

CI run at 9607d40, access testbench, extracted column and schematic periphery. Access time
runs from CLK at 50 % to the last Q bit within 10 % of its rail, reading a segment held in
retention while Q holds the inverse word, the worse of SLEEP high and low.

| Figure | tt | ss | ff | sf | fs | Limit |
|---|---|---|---|---|---|---|
| Read access from retention (ns) | 2.109 | 3.081 | 1.654 | 2.492 | 2.737 | <= 4.0 |
| VVDD at 90 % before the wordline at 50 % (ps) | 203.3 | 243.6 | 182.3 | 337.1 | 274.7 | >= 0 |
| Bitline split when SAE rises (mV) | 209.7 | 172.8 | 221.6 | 154.6 | 205.6 | |
| Q settled before SAE falls (ps) | 507.9 | 493.4 | 486.5 | 463.3 | 653.2 | |

The cycle time is 10 ns (100 MHz), at which the pattern testbench writes and reads 512 bits
through retention with no error at all five corners (CI run at 9607d40). A runt second CLK
rise 0.8 ns into an access leaves the array and Q as after one access (second_edge testbench,
64 bits at five corners).

## Power-down and wake-up

Power-up raises VDD and VDDA together, then VRET, with SLEEP high and CLK low. VDDA must be up
before VRET, because the array's n-wells and the headers are fed from VDDA and VRET would
otherwise forward-bias the pull-up PMOS junctions. After
power-up every wordline is low, the precharge is on, and every header is off with its
retention PMOS on (powerup testbench, five corners). SLEEP is released with the clock running.

Before a frame gap the last access completes, SLEEP is raised, and the clock may stop. SLEEP
clears the keep-alive counters, so every header turns off and the four rails settle to VRET
within 50 mV. VRET must then sink the charge of the rails that go to sleep: 1.17 pC with a
0.54 mA peak at tt and 1.44 pC with a 0.84 mA peak at ff when four awake segments go to sleep
together, through the 100 Ohm source impedance of the testbenches (leak testbench, CI run at
9607d40). A regulator that only sources current cannot hold VRET.

On wake-up SLEEP falls and each access wakes its own segment within the same cycle. SLEEP is
asynchronous. A release close to a CLK rise with CE high may lose that edge's keep-alive
reload, so the accessed segment may return to retention right after its access, which its own
select still wakes. The keep-alive controller otherwise holds a segment awake for eight rising
CLK edges after its last access, so accesses close together do not pay the wake energy again. With SLEEP low and the
clock stopped, the counters freeze and the segments awake at that moment stay awake.

## Power and leakage

Power at 100 MHz with SLEEP low, alternating reads and writes of a word and its inverse, and
10 fF on each Q, is 0.2942 mW at tt for VDD, VDDA, VRET and the keep-alive controller
(`signoff sim signoff/linebuf.toml power --corner tt`, 2026-12-25, extracted column, the
keep-alive controller as routed on the kit's standard-cell transistors). The limit is 0.3 mW.
The controller's counters are clock-gated, so a segment that is neither accessed nor counting
down takes no clock edge.

A copy of the same testbench with a zero-volt source in series with each group's supply gives
the share of each block, averaged over the 320 ns window:

| Supply and block | uW at tt |
|---|---|
| VDD, columns: precharge (refilling written and read lines) | 60.6 |
| VDD, columns: sense amplifiers | 40.1 |
| VDD, columns: write drivers | 6.1 |
| VDD, ctrl (line drivers, delays, latches, capture) | 109.7 |
| VDD, dout | 14.0 |
| VDD, predecoders | 12.3 |
| VDD, wordline drivers | 7.8 |
| VDD, segment control | 1.8 |
| VDDA, headers and cells | 8.4 |
| VRET | 0 (it sinks current) |
| keep-alive controller, own supply | 33.4 |
| Total | 294.2 |

Of ctrl's share, the final drivers of WEP, SAE, PCH_B and ACT take most, because those lines
run across the 16 columns.

### Keep-alive timing

The routed keep-alive controller, timed at the slow (1.08 V, 125 C, capacitance times 1.12),
typical (1.2 V, 25 C) and fast (1.32 V, -40 C, capacitance times 0.88) Liberty with a 5 %
derate (`keepalive_flow`, 2026-12-25):

| Figure | slow | typical | fast | Bound |
|---|---|---|---|---|
| CLK to AWAKE (ns) | 1.358 | 0.852 | 0.560 | <= 4.166 |
| SLEEP to AWAKE (ns) | 0.776 | 0.486 | 0.315 | <= 4.166 |
| Hold of CE and A[3:2] after CLK (ns) | 0.25 | 0.16 | 0.11 | |

AWAKE must rise before the select of the access falls, 4.666 ns after CLK at the earliest at
ss, and the bound keeps 0.5 ns of that.

Supply currents with the clock stopped, the array holding a checkerboard (leak testbench, CI
run at 9607d40, extracted column, keep-alive controller co-simulated and not counted):

| Supply (uA) | tt awake | tt retention | ff awake | ff retention |
|---|---|---|---|---|
| VDD (bitlines and periphery) | 0.150 | 0.089 | 1.306 | 1.296 |
| VDDA (headers and n-wells) | 0.008 | 0.0003 | 0.500 | 0.029 |
| VRET | -0.0001 | 0.002 | -0.010 | 0.147 |
| Total | 0.158 | 0.091 | 1.796 | 1.472 |

The retention ratio, the VDDA plus VRET current in retention over the same sum awake, is
35.2 % at ff against a limit of 45 %. Most of the total in retention is drawn from VDD by the
precharged bitlines and the periphery, which the segmented supply does not reach.

## Margins over corners and mismatch

Mean minus 3 sigma over fixed-seed mismatch samples unless noted. SNM and write trip are from
the bitcell schematic, the others from the extracted column. CI run at 9607d40.

| Figure | tt | ss | ff | sf | fs | Limit |
|---|---|---|---|---|---|---|
| Read SNM at 1.08 V, 100 samples (mV) | 210.1 | 230.3 | 180.5 | 238.4 | 175.5 | >= 100 |
| Read SNM, cell rail at 90 % of 1.08 V (mV) | 142.1 | 149.9 | 121.2 | 166.3 | 113.9 | |
| Hold SNM at 0.65 V, 100 samples (mV) | 216.1 | 218.4 | 216.2 | 264.1 | 181.3 | >= 80 |
| Write window left after the far cell flips, 50 samples (%) | 51.2 | 51.7 | 48.2 | 44.2 | 52.3 | |
| Static write trip, 50 samples (mV) | 159.3 | 97.3 | 231.7 | 85.4 | 182.5 | |
| Sense amplifier offset sigma, 50 samples (mV) | 10.04 | 8.85 | 11.66 | 8.99 | 10.67 | <= 10 (stretch) |

The sense amplifier's offset misses the stretch target of 10 mV at tt, ff and fs, because
its NMOS latch is sized down to keep the power within 0.3 mW. The read-failure figures below
count it.

![read and hold butterflies](butterflies.png)

The butterflies are the bitcell schematic at nominal models at tt (`make datasheet`,
snm_read at 1.08 V and snm_hold at 0.65 V).

## Read failure

The read-failure model (`model/read_failure.py`) integrates the cell's read current, taken by
DC from the extracted column against line and wordline voltage, into the bitline capacitance,
taken by AC, over the wordline's ramp up to SAE, with the wordline-to-SAE time and the ramp
taken from a read of the whole macro from retention. It combines the sense amplifier's offset
(20 bisected samples), the cell's read-current spread (20 DC samples) and the kT/C noise that
the precharge leaves on the lines (an estimate from .noise, since ngspice's devices are silent
in transient) into a failure probability per bit and for the 256-bit array.

CI run at 9607d40, model testbench, extracted column:

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Wordline 50 % to SAE 50 % (ps) | 144.1 | 241.8 | 96.8 | 175.1 | 181.0 |
| Wordline 10-90 % rise (ps) | 90.9 | 120.6 | 75.5 | 97.1 | 115.9 |
| Bitline capacitance, BL (fF) | 35.3 | 35.5 | 35.2 | 35.4 | 35.4 |
| Read current, wordline and line at VDD (uA) | 65.2 | 37.1 | 92.9 | 43.3 | 52.3 |
| Bitline split, model (mV) | 212.9 | 201.2 | 208.2 | 168.9 | 214.4 |
| Bitline split, extracted column in the same read (mV) | 204.6 | 192.0 | 201.6 | 162.7 | 205.2 |
| Model error (%) | 4.9 | 5.7 | 4.1 | 4.7 | 5.3 |
| Offset mean and sigma (mV) | -4.1, 6.5 | -2.6, 5.7 | -5.1, 7.4 | -2.8, 5.9 | -3.7, 7.0 |
| Cell-current sigma at the split (mV) | 9.0 | 10.2 | 11.2 | 9.7 | 9.6 |
| kT/C noise (mV rms) | 0.66 | 0.58 | 0.72 | 0.58 | 0.72 |
| Split over total sigma | 19.1 | 17.1 | 15.5 | 14.9 | 18.0 |
| Read-failure probability of the array | 3.5e-76 | 4.5e-62 | 1.6e-49 | 2.0e-46 | 3.1e-68 |

The offset sigma of the model's 20 bisected samples (seeds 1001 to 1020) reads lower than the
50 samples of the sa_offset testbench (for example 6.5 against 10.0 mV at tt). The two differ
in seeds, sample count and the way the input is applied (held lines against a slow ramp), and
the cause of the gap was not isolated. With the sa_offset figures in its place the split
would still be more than twelve times the total sigma at every corner (12.8 at sf).

The limits are 15 % for the model's error and 1e-6 for the failure probability at the worst
corner. The failure probability counts Gaussian tails only and says nothing of defects.

## Layout and area

![column layout](column_layout.png)

The column is the one drawn block: 16 bitcells, four header slices, the precharge, the sense
amplifier and the write driver in 4.67 um by 110.43 um (515.7 um2), drawn by
`layout/column.py` from the kit's PCells. The sense amplifier's input pair and latch pairs are
stacked in ABBA order with end dummies. Most of the column is drawn once and mirrored about
its centre line, so BL and BLB carry 35.3 and 35.0 fF (model testbench at tt, CI run at
9607d40). It passes the kit's DRC deck with no violation and LVS against its schematic (`signoff run signoff/column.toml`, CI run at 9607d40). The 16 columns
take 8251 um2. The periphery (control, decoders, segment control, output latches and the
synthesised keep-alive controller) is not drawn, so the macro's area is not given.

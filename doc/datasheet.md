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

Inputs change half a period (5 ns) ahead of each rising edge in every testbench. Inputs must
not change while CLK is high, because a change inside the capture pulse that follows the rise
is captured. Setup and hold times of the inputs were not characterised, and the macro ships
no Liberty view, with one exception: the keep-alive controller asks CE and A[3:2] to hold
after the CLK rise until the clock reaches its registers, 0.25 ns at the slow corner, 0.16 ns
at typical and 0.11 ns at fast (its timing analysis below).

![read of word 15 from retention](access_from_retention.png)

The figure shows a read of word 15 from its segment in retention at tt, from the model
testbench's whole-macro read (`make datasheet`, extracted column). HDR_B3 falls 0.75 ns after
the CLK edge and VVDD3 climbs from 0.65 V, the wordline opens once the rail is above 90 % of
VDD, and Q0 rises after SAE.

### Timing

CI run at 2c7d28a, access testbench, extracted column and schematic periphery. Access time
runs from CLK at 50 % to the last Q bit within 10 % of its rail, reading a segment held in
retention while Q holds the inverse word, the worse of SLEEP high and low.

| Figure | tt | ss | ff | sf | fs | Limit |
|---|---|---|---|---|---|---|
| Read access from retention (ns) | 2.172 | 3.206 | 1.691 | 2.569 | 2.825 | <= 4.0 |
| VVDD at 90 % before the wordline at 50 % (ps) | 402.2 | 469.5 | 362.1 | 487.2 | 522.9 | >= 0 |
| Bitline split when SAE rises (mV) | 226.1 | 191.7 | 236.3 | 167.3 | 213.5 | |
| Q settled before SAE falls (ps) | 441.9 | 364.6 | 457.2 | 376.1 | 550.0 | |

The split above is taken on the bitlines. Behind its isolation switches the input pair sees
about half of it when SAE reaches mid-rail (113.4 of 227.1 mV in the worst column at tt, a hand
copy of the access testbench at 2d8b974), and its offset is about half of what it was without
them.

The cycle time is 10 ns (100 MHz), at which the pattern testbench writes and reads 512 bits
through retention with no error at all five corners (CI run at 2c7d28a). A runt second CLK
rise 0.8 ns into an access leaves the array and Q as after one access (second_edge testbench,
64 bits at five corners).

## Power-down and wake-up

Power-up raises VDD and VDDA together, then VRET, with SLEEP high and CLK low. VDDA must be up
before VRET, because the array's n-wells and the headers are fed from VDDA and VRET would
otherwise forward-bias the pull-up PMOS junctions. After
power-up every wordline is low, the precharge is on, and every header is off with its
retention PMOS on (powerup testbench, five corners). SLEEP is released with the clock running.
The first access to a segment after power-up wakes it in time although its cells were never
written: at 1.32 V and -40 C, where the wake is closest, VVDD reaches 90 % of VDD 85.3 ps (tt),
249.8 ps (ss) and 225.5 ps (ff) ahead of the wordline at worst over the first write to each
segment and reads of a segment as its neighbour goes to sleep (wake_race testbench, CI run at
2c7d28a, extracted column).

Before a frame gap the last access completes, SLEEP is raised, and the clock may stop. SLEEP
clears the keep-alive counters, so every header turns off and the four rails settle to VRET
within 50 mV. VRET must then sink the charge of the rails that go to sleep: 1.00 pC with a
0.52 mA peak at tt and 1.23 pC with a 0.81 mA peak at ff when four awake segments go to sleep
together, through the 100 Ohm source impedance of the testbenches (leak testbench, CI run at
2c7d28a). A regulator that only sources current cannot hold VRET.

On wake-up SLEEP falls and each access wakes its own segment within the same cycle. SLEEP is
asynchronous. A release close to a CLK rise with CE high may lose that edge's keep-alive
reload, so the accessed segment may return to retention right after its access, which its own
select still wakes. The keep-alive controller otherwise holds a segment awake for eight rising
CLK edges after its last access, so accesses close together do not pay the wake energy again. With SLEEP low and the
clock stopped, the counters freeze and the segments awake at that moment stay awake.

## Power and leakage

Power at 100 MHz with SLEEP low, each of the 16 words written and read back in turn, with
0x5555 and 0xAAAA on alternate words, and 10 fF on each Q, is 0.2935 mW at tt for VDD, VDDA,
VRET and the keep-alive controller (`signoff sim signoff/linebuf.toml power --corner tt`, CI
run at 2c7d28a, extracted column, the keep-alive controller as routed on the kit's standard-cell
transistors). The limit is 0.3 mW.
The controller's counters are clock-gated, so a segment that is neither accessed nor counting
down takes no clock edge.

A copy of the same testbench at 2d8b974, when the whole came to 0.2942 mW, with a zero-volt
source in series with each group's supply gives the share of each block, averaged over the
320 ns window:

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
run at 2c7d28a, extracted column, keep-alive controller co-simulated and not counted):

| Supply (uA) | tt awake | tt retention | ff awake | ff retention |
|---|---|---|---|---|
| VDD (bitlines and periphery) | 0.148 | 0.087 | 1.264 | 1.254 |
| VDDA (headers and n-wells) | 0.008 | 0.0001 | 0.500 | 0.029 |
| VRET | -0.0001 | 0.002 | -0.010 | 0.147 |
| Total | 0.156 | 0.090 | 1.764 | 1.431 |

The retention ratio, the VDDA plus VRET current in retention over the same sum awake, is
35.2 % at ff against a limit of 45 %. Most of the total in retention is drawn from VDD by the
precharged bitlines and the periphery, which the segmented supply does not reach.

## Margins over corners and mismatch

Mean minus 3 sigma over fixed-seed mismatch samples unless noted. SNM and write trip are from
the bitcell schematic, the others from the extracted column. CI run at 2c7d28a.

| Figure | tt | ss | ff | sf | fs | Limit |
|---|---|---|---|---|---|---|
| Read SNM at 1.08 V, 100 samples (mV) | 210.1 | 230.3 | 180.5 | 238.4 | 175.5 | >= 100 |
| Read SNM, cell rail at 90 % of 1.08 V (mV) | 142.1 | 149.9 | 121.2 | 166.3 | 113.9 | |
| Hold SNM at 0.65 V, 100 samples (mV) | 216.1 | 218.4 | 216.2 | 264.1 | 181.3 | >= 80 |
| Write window left after the far cell flips, 50 samples (%) | 50.7 | 51.5 | 46.8 | 44.5 | 51.8 | |
| Static write trip, 50 samples (mV) | 159.3 | 97.3 | 231.7 | 85.4 | 182.5 | |
| Sense amplifier offset sigma, 50 samples (mV) | 6.17 | 6.27 | 6.60 | 6.28 | 6.40 | <= 10 (stretch) |

The offset is taken with the bitlines ramped slowly, so it is referred to the split on the
bitlines at SAE, the same split as the timing table's.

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

CI run at 2c7d28a, model testbench, extracted column:

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Wordline 50 % to SAE 50 % (ps) | 145.8 | 244.7 | 98.7 | 177.5 | 183.7 |
| Wordline 10-90 % rise (ps) | 91.0 | 121.0 | 75.2 | 96.9 | 116.3 |
| Bitline capacitance, BL (fF) | 36.5 | 36.6 | 36.3 | 36.5 | 36.6 |
| Read current, wordline and line at VDD (uA) | 66.3 | 38.0 | 93.9 | 44.0 | 53.3 |
| Bitline split, model (mV) | 211.6 | 201.6 | 207.9 | 168.3 | 214.4 |
| Bitline split, extracted column in the same read (mV) | 225.5 | 213.3 | 221.1 | 177.7 | 230.1 |
| Model error (%) | 9.3 | 8.4 | 9.6 | 8.6 | 9.5 |
| Offset mean and sigma (mV) | -2.7, 6.1 | -3.3, 5.1 | -1.9, 6.8 | -3.2, 5.6 | -2.2, 6.4 |
| Cell-current sigma at the split (mV) | 8.0 | 10.8 | 6.2 | 8.4 | 8.5 |
| kT/C noise (mV rms) | 0.74 | 0.65 | 0.81 | 0.65 | 0.81 |
| Split over total sigma | 20.9 | 16.8 | 22.5 | 16.7 | 20.1 |
| Read-failure probability of the array | 1.2e-93 | 5.5e-60 | 4.2e-109 | 8.7e-59 | 1.1e-86 |

The model reads about 8 to 10 % below the transistors since the sense amplifier's input pair
was isolated from the bitlines, against 4 to 6 % above before. It leaves out the pair's gate
charge, which the lines no longer lose after SAE, so its error has changed sign. The model
takes the split on the bitlines, while the isolated pair sees about half of it at SAE, with
an offset about half as large, so the split over sigma above is not yet the one at the pair's
gates. The offset sigma of the model's 20 bisected samples (seeds 1001 to 1020) is close to the
50 samples of the sa_offset testbench (6.1 against 6.2 mV at tt).

The limits are 15 % for the model's error and 1e-6 for the failure probability at the worst
corner. The failure probability counts Gaussian tails only and says nothing of defects.

## Layout and area

![column layout](column_layout.png)

The column is the one drawn block: 16 bitcells, four header slices, the precharge, the sense
amplifier and the write driver in 4.67 um by 108.65 um (507.4 um2), drawn by
`layout/column.py` from the kit's PCells. The sense amplifier's input pair and latch pairs are
stacked in ABBA order with end dummies. Most of the column is drawn once and mirrored about
its centre line, so BL and BLB carry 36.5 and 36.6 fF (model testbench at tt, CI run at
2c7d28a). It passes the kit's DRC deck with no violation and LVS against its schematic
(`signoff run signoff/column.toml`, CI run at 2c7d28a). The 16 columns take 8118 um2. The periphery (control, decoders, segment control, output latches and the
keep-alive controller) is not drawn with the column, so the macro's area is not given. The
keep-alive controller alone is placed and routed by the stock flow in 1575 um2 of cells at
37 % utilization.

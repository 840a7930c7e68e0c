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

A CLK rise with CE high is captured by edge-triggered flops, which start a self-timed cycle
that ends before the next edge at 100 MHz. The segment select turns its retention PMOS off and
then its header on. The precharge is released, the wordline of the addressed row opens, and
the cell discharges one bitline. The sense enable (SAE) comes from a replica of the cell's read
path loaded by a MIM capacitor, so it tracks the cell current across the skewed corners. The
StrongARM sense amplifier resolves, the output latch captures, and Q changes. The wordline
then closes, SAE falls, and the precharge restores the bitlines. A write uses the same front
end, and the write driver pulls BL or BLB low through a window that outlasts the wordline, with
no SAE, so Q holds its last read.

Inputs change half a period (5 ns) ahead of each rising edge in every testbench. Setup and
hold times of the inputs were not characterised, and the macro ships no Liberty view.

![read of word 15 from retention](access_from_retention.png)

The figure shows a read of word 15 from its segment in retention at tt, from the model
testbench's whole-macro read (`make datasheet`, extracted column). HDR_B3 falls 0.75 ns after
the CLK edge and VVDD3 climbs from 0.65 V, the wordline opens once the rail is above 90 % of
VDD, and Q0 rises after SAE.

### Timing

CI run at 8e68bf7, access testbench, extracted column and schematic periphery. Access time
runs from CLK at 50 % to the last Q bit within 10 % of its rail, reading a segment held in
retention while Q holds the inverse word, the worse of SLEEP high and low.

| Figure | tt | ss | ff | sf | fs | Limit |
|---|---|---|---|---|---|---|
| Read access from retention (ns) | 2.128 | 3.107 | 1.669 | 2.505 | 2.763 | <= 4.0 |
| VVDD at 90 % before the wordline at 50 % (ps) | 203.3 | 243.5 | 182.3 | 336.9 | 274.7 | >= 0 |
| Bitline split when SAE rises (mV) | 209.5 | 171.3 | 221.7 | 155.1 | 205.6 | |
| Q settled before SAE falls (ps) | 484.2 | 467.5 | 474.1 | 443.9 | 625.6 | |

The cycle time is 10 ns (100 MHz), at which the pattern testbench writes and reads 512 bits
through retention with no error at all five corners (CI run at 8e68bf7). A runt second CLK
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
8e68bf7). A regulator that only sources current cannot hold VRET.

On wake-up SLEEP falls and each access wakes its own segment within the same cycle. The
keep-alive controller then holds that segment awake for eight rising CLK edges after its last
access, so accesses close together do not pay the wake energy again. With SLEEP low and the
clock stopped, the counters freeze and the segments awake at that moment stay awake.

## Power and leakage

Power at 100 MHz with SLEEP low, alternating reads and writes of a word and its inverse, and
10 fF on each Q: 0.2744 mW at tt for VDD, VDDA and VRET (CI run at 8e68bf7, power testbench,
extracted column, keep-alive controller co-simulated and not counted). The limit is 0.3 mW.

Supply currents with the clock stopped, the array holding a checkerboard (leak testbench, CI
run at 8e68bf7, extracted column):

| Supply (uA) | tt awake | tt retention | ff awake | ff retention |
|---|---|---|---|---|
| VDD (bitlines and periphery) | 0.155 | 0.091 | 1.312 | 1.298 |
| VDDA (headers and n-wells) | 0.008 | 0.0003 | 0.500 | 0.029 |
| VRET | -0.0001 | 0.002 | -0.010 | 0.147 |
| Total | 0.163 | 0.094 | 1.802 | 1.475 |

The retention ratio, the VDDA plus VRET current in retention over the same sum awake, is
35.2 % at ff against a limit of 45 %. Most of the total in retention is drawn from VDD by the
precharged bitlines and the periphery, which the segmented supply does not reach.

## Margins over corners and mismatch

Mean minus 3 sigma over fixed-seed mismatch samples unless noted. SNM and write trip are from
the bitcell schematic, the others from the extracted column. CI run at 8e68bf7.

| Figure | tt | ss | ff | sf | fs | Limit |
|---|---|---|---|---|---|---|
| Read SNM at 1.08 V, 100 samples (mV) | 210.1 | 230.3 | 180.5 | 238.4 | 175.5 | >= 100 |
| Read SNM, cell rail at 90 % of 1.08 V (mV) | 142.1 | 149.9 | 121.2 | 166.3 | 113.9 | |
| Hold SNM at 0.65 V, 100 samples (mV) | 216.1 | 218.4 | 216.2 | 264.1 | 181.3 | >= 80 |
| Write window left after the far cell flips, 50 samples (%) | 50.8 | 50.7 | 48.0 | 42.8 | 52.0 | |
| Static write trip, 50 samples (mV) | 159.3 | 97.3 | 231.7 | 85.4 | 182.5 | |
| Sense amplifier offset sigma, 50 samples (mV) | 7.86 | 6.80 | 9.23 | 6.89 | 8.29 | <= 10 |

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

| Figure (signoff sim, model testbench) | tt | ff |
|---|---|---|
| Wordline 50 % to SAE 50 % (ps) | 144.3 | 97.0 |
| Bitline capacitance, BL (fF) | 35.5 | 35.3 |
| Read current at the start of the discharge (uA) | 65.2 | 92.9 |
| Bitline split, model (mV) | 212.5 | 207.8 |
| Bitline split, extracted column in the same read (mV) | 204.4 | 201.5 |
| Model error (%) | 4.8 | 3.9 |
| Offset sigma, cell sigma, kT/C (mV) | 7.41, 11.07, 0.66 | 7.71, 7.95, 0.72 |
| Split over total sigma | 15.9 | 18.7 |
| Read-failure probability of the array | 6.9e-55 | 6.4e-75 |

The limits are 15 % for the model's error and 1e-6 for the failure probability at the worst
corner. The failure probability counts Gaussian tails only and says nothing of defects.

## Layout and area

![column layout](column_layout.png)

The column is the one drawn block: 16 bitcells, four header slices, the precharge, the sense
amplifier and the write driver in 4.67 um by 110.83 um (517.6 um2), drawn by
`layout/column.py` from the kit's PCells. The sense amplifier's input pair and latch pairs are
stacked in ABBA order with end dummies. Most of the column is drawn once and mirrored about
its centre line, so BL and BLB carry 35.5 and 35.2 fF (model testbench, tt). It passes the kit's DRC deck with no violation and LVS
against its schematic (`signoff run signoff/column.toml`, CI run at 8e68bf7). The 16 columns
take 8281 um2. The periphery (control, decoders, segment control, output latches and the
synthesised keep-alive controller) is not drawn, so the macro's area is not given.

bitcell and hdr_slice
=====================

The bitcell is a symmetric 6T cell whose pull-ups have their n-well on VDDA while
their sources sit on the segment rail VVDD, so in retention the pull-ups see a body
bias of VDDA minus VRET. The pass gates are long and narrow to hold the read margin
when a read meets a rail that is still rising. Each column holds one hdr_slice per
segment, and the 16 slices of a segment form its header.

========================  ===========  ==============================================
Device                    W/L (um)     Reason
========================  ===========  ==============================================
MPUL, MPUR (pull-up)      0.15/0.13    minimum, so the write wins through the pass gate
MPDL, MPDR (pull-down)    0.30/0.13    read ratio against the pass gate
MPGL, MPGR (pass gate)    0.15/0.40    weak enough for the read SNM at a 90 % rail
MHDR (header slice)       0.15/0.13    meets the wake time with the least off current
========================  ===========  ==============================================

The loads that these cells present to the periphery were taken at tt, 1.2 V, as the
charge drawn by a 100 ps edge divided by the swing.

============================  ==================================================
Net                           Load
============================  ==================================================
WL                            0.73 fF a cell, 11.6 fF for 16 cells, plus wire
HDR_B                         0.19 fF a slice, 3.0 fF for 16 slices, plus wire
BL, BLB                       one pass-gate drain (0.15 um) a cell
============================  ==================================================

Results
-------

All figures are from the schematic. The SNM rows come from ``benches/snm_read.sp``
and ``benches/snm_hold.sp`` with ``post/snm.py``, run by ``signoff sim`` with 100
mismatch samples a corner. Read SNM is taken at 1.08 V at every corner, and hold SNM
with the cell rail at 0.65 V and the n-well at the corner's VDDA.

======  ===================  =====================  ===================
Corner  read SNM (mV)        read SNM, 90 % (mV)    hold SNM (mV)
        mean / sigma / m-3s  mean / sigma / m-3s    mean / sigma / m-3s
======  ===================  =====================  ===================
tt      238.1 / 9.2 / 210.5  165.1 / 9.6 / 136.3    249.6 / 8.4 / 224.4
ss      242.8 / 9.8 / 213.3  159.9 / 10.3 / 129.1   253.8 / 9.1 / 226.6
ff      228.3 / 8.5 / 202.9  164.5 / 9.0 / 137.6    245.8 / 7.6 / 222.8
sf      253.5 / 9.8 / 224.2  177.1 / 10.0 / 147.0   278.9 / 6.4 / 259.8
fs      218.3 / 8.6 / 192.5  151.1 / 8.9 / 124.6    216.5 / 9.1 / 189.3
======  ===================  =====================  ===================

Outside the specification's corners, fs at -40 C and 1.08 V is the worst case for the
read margin at a 90 % rail (30 hand samples with ``.option seed=1`` to 30: mean
141.2 mV, sigma 11.7 mV, mean minus 3 sigma 106.2 mV).

``benches/cell_leak.sp`` at ff, 85 C and 1.32 V (one cell storing 1, WL low,
bitlines at VDD) gives the split that sets the retention ratio.

======================================  ===========  ==============
Current (pA)                            rail 1.32 V  rail 0.65 V
======================================  ===========  ==============
MPDL, off pull-down                     524.9        348.7
MPUR, off pull-up                       704.6        24.9
MPGR, off pass gate (from BLB)          4780.7       4776.6
cell supply (VVDD and VDDA)             1294.5       376.5
header slice, off                                    441.9
======================================  ===========  ==============

The cell alone keeps 29.1 % of its active-idle current in retention. One slice serves
four cells, so the headers add 8.5 % and cells and headers together come to 37.6 %.
The retention switch and the periphery on VDDA come on top of this.

``benches/wake_rail.sp`` wakes one segment of 64 cells (32 of them storing 1) from
VRET, with HDR_B driven by a two-inverter chain and 32 fF of wire on VVDD.

======  ======  ===========  =====================  ===============
Corner  Temp    VDD          HDR_B 50 % to VVDD     HDR_B fall,
                             90 % (ps)              90 to 10 % (ps)
======  ======  ===========  =====================  ===============
tt      27 C    1.20 V       153                    58
ff      85 C    1.32 V       130                    47
fs      85 C    1.08 V       199                    71
ss      -40 C   1.08 V       199                    85
sf      -40 C   1.08 V       137                    74
======  ======  ===========  =====================  ===============

Every storage pair stays split by more than 99 % of its rail before and after the wake
at all five.

Design failures
---------------

**A longer pull-down does not cut leakage.** The first plan was to lengthen the
pull-down and pass gate to cut the NMOS share of the retention current. The kit's
sg13_lv NMOS has a strong reverse short-channel effect, and at W = 0.3 um, ff, 85 C
and 1.32 V its off current rises with L: 0.53 nA at 0.13 um, 0.79 nA at 0.15 um,
1.77 nA at 0.20 um and 3.72 nA at 0.30 um (DC sweep of one device, schematic). The
pull-down is therefore kept at L = 0.13 um and at 0.30 um wide.

**A pass gate as strong as the pull-down fails the 90 % rail.** With the pull-down
and pass gate both at 0.30/0.13, the nominal read SNM at fs, 85 C and 1.08 V was
157 mV at full rail and 95 mV at a 90 % rail, which cannot reach 100 mV after
mismatch. Widening the pull-down to 0.5 um brings the 90 % figure to only 139 mV
and raises the cell's own retention share from 29.1 % to 33.9 %. The fix is a 0.15/0.40 pass gate, which lifts the nominal figures to
228 mV and 161 mV. A hand transient of one column (16 cells, 12 fF on each bitline,
schematic) still gives 0.43 V of bitline split 350 ps after the wordline crosses 50 %
at ss, -40 C and 1.08 V.

**The long pass gate leaks more onto the bitline.** For the same reason as above,
the off pass gate of the node storing 0 draws 4.78 nA from its bitline at ff, 85 C,
against 0.53 nA for a 0.15/0.13 device. This is about 1.2 uA from VDD for the array
in retention. It is outside the cell-supply ratio because the bitlines are on VDD,
and the 72 nA of 15 unselected cells is small against the read current. No fix is
made.

**The headers take more than their share of the retention current.** A slice of
the minimum 0.15/0.13 leaks 442 pA when off at ff, 85 C, which is 8.5 % of the
active-idle current of its four cells against a planned 6 %. The 16 slices of a
segment cannot be narrower, and the alternatives are worse. A 0.20/0.15 slice leaks
520 pA and wakes in 231 ps at fs, 85 C, and a 0.30/0.18 slice leaks 493 pA and wakes
in 213 ps, against 442 pA and 199 ps. The minimum slice is kept, and cells and
headers come to 37.6 % of the active-idle current.

**The first SNM script found eyes in a cell without any.** It took the largest gap
of each sign anywhere along the diagonal, and gave 250 mV for two inverters with a
gain of 0.5. The eyes are now split at the metastable crossing nearest the diagonal,
and a cell that has lost a state comes out at zero or below. The case is kept in
``tests/test_snm.py``.

decode, wordline and segment control
====================================

The two predecoders, the 16 wordline drivers and the four segment controls are static
CMOS on sg13_lv devices at L = 0.13 um. ACT enables both predecoders at once. The
segment select S[s] reaches its segment control two gate delays after ACT, and the
header gate HDR_B falls three gate delays later, while the row waits for WLEN. The
keep-alive counters hold a segment awake between accesses and enter each segment
control through its own input inverter.

Predecoder
----------

Each output is a NAND3 of EN and the true or complement address bits, followed by an
inverter, so Y[k] is high only while EN is high. EN is taken into the decode gate as
its third input, which keeps S two gate delays from ACT, and it is the transistor at the
top of the stack because it arrives last. The complements are made inside the cell. The
same cell serves as the segment copy (A1 = a_q3, A0 = a_q2) and the row copy
(A1 = a_q1, A0 = a_q0).

Wordline driver
---------------

WL is a NAND3 of S, R and WLEN followed by one inverter. The WLEN transistors are held
to the 0.6 um gate budget, so the S and R transistors below them are made 2.0 um wide to
shorten the stack. The inverter drives the 32 pass gates of a row (0.15/0.40 each) and
8 fF of wire.

Segment control
---------------

The segment is on when SEL or AWAKE is high. AWAKE passes two inverters and SEL enters
a NOR2 directly, which gives ON_B. Two NAND2 gates then interlock the retention switch
and the header:

- RETG = ON_B nand HDR_B_SENSE, which drives the gate of the retention PMOS (source
  VRET, drain VVDD, bulk VDDA).
- HDR_B = ON nand RETG, which drives the 16 hdr_slice gates of the segment.

On waking, HDR_B cannot fall before RETG is high. The RETG pull-up is 5.0 um and the ON
inverter pull-up only 1.0 um, so RETG is close to the rail before ON opens the header
stack. On sleeping, RETG cannot fall before HDR_B is high. HDR_B_SENSE is HDR_B through
two inverters, the first with a weak pull-down so that it trips near the top of HDR_B.
With SEL and AWAKE low the state is forced (HDR_B high, RETG low), so the cell needs no
reset at power-up.

The retention switch is 1.0/0.13. It brings a 150 fF rail from VDD to within 50 mV of
VRET in 3.8 ns at ss, -40 C and 1.08 V. When off at ff, 85 C and 1.32 V it leaks 2.6 nA
from VVDD into VRET (operating point of the device alone, run by hand).

Keep-alive controller
---------------------

``rtl/keepalive.sv`` holds one counter per segment. At a rising clk with ce high, the
counter of segment seg reloads to HOLD and the other three count down toward zero.
Without ce all four count down. awake[s] is high while counter s is not zero and
sleep is low, so a segment stays awake for exactly HOLD cycles after its last access. sleep clears every
counter asynchronously. With the clock stopped and sleep low, the counters hold their
values.

``rtl/keepalive_cosim.sv`` is the wrapper for d_cosim. It has one input vector
{clk, sleep, ce, seg[1:0]} and one output vector awake[3:0], both listed most
significant bit first in the deck. An input bit that is not a clean 1 is passed on as 0
(see the design failures below).

Sizes
-----

===================================  ============  =============================================
Devices                              W (um)        Reason
===================================  ============  =============================================
predec address inverters             0.8 / 0.4     two NAND3 inputs each
predec NAND3 stack                   1.5           about 100 ps from ACT to S at tt
predec NAND3 pull-ups                0.4           they only end the select
predec output inverter               3.0 / 1.0     one SEL, four wl_driver inputs and 10 fF
wl_driver WLEN, pull-up and stack    0.6 / 0.6     the WLEN gate budget
wl_driver S and R in the stack       2.0           shortens the stack below WLEN
wl_driver S and R pull-ups           0.3           S and R fall only after WLEN
wl_driver inverter (two fingers)     4.0 / 1.6     32 pass gates and 8 fF
segctl AWAKE inverters               0.4 / 0.2     the only load on the bridge
segctl NOR2, SEL pull-down           2.0           carries the wake edge alone
segctl NOR2, series pull-ups         1.0           act only on sleep
segctl ON inverter                   1.0 / 0.5     keeps ON behind RETG
segctl RETG pull-up (ON_B)           5.0           RETG leads ON on waking
segctl RETG stack                    0.4           a slow fall is harmless
segctl HDR_B stack                   5.0           header gates and 10 fF of wire
segctl HDR_B pull-up (ON)            2.0           releases the header on sleep
segctl HDR_B sense inverters         0.6 / 0.15    trips near the top of HDR_B
retention switch                     1.0           settles 150 fF in under 4 ns at ss
===================================  ============  =============================================

The gate load that each input presents is listed below, at L = 0.13 um.

==============================  ==========  ==========
Input                           NMOS (um)   PMOS (um)
==============================  ==========  ==========
predec A1, A0                   3.4         1.6
predec EN                       6.0         1.6
wl_driver S, R                  2.0         0.3
wl_driver WLEN                  0.6         0.6
segctl SEL                      2.0         1.0
segctl AWAKE                    0.2         0.4
==============================  ==========  ==========

ACT therefore carries 12.0 um of NMOS and 3.2 um of PMOS gate for the two predecoders,
and WLEN carries 9.6 um of each for the 16 wordline drivers. Each S line carries one SEL
and four wl_driver inputs (10.0 um NMOS, 2.2 um PMOS), and each R line four wl_driver
inputs (8.0 um NMOS, 1.2 um PMOS).

Results
-------

All figures are from the schematic. ``benches/decode.sp`` captures address 1001
(segment 2, row 9) after 0000, raises ACT 50 ps after the address and WLEN 500 ps after
ACT, and drops ACT after 2 ns. Address, ACT and WLEN come from PWL edges of 30 ps
through two kit inverters. Every predecoder output carries 10 fF of wire, every row
its 32 pass gates and 8 fF, and every segment control its 16 hdr_slice cells, 10 fF on
HDR_B and 150 fF on VVDD. The rails start at VRET. The deck checks that segment 2 is
held in retention (HDR_B above 90 % and RETG below 10 % of VDD, VVDD within 50 mV of
VRET) before it measures.

The break-before-make gaps are taken between 90 % points. On waking the gap runs from
RETG rising through 90 % of VDD to HDR_B falling through 90 %. On sleeping it runs from
HDR_B rising through 90 % to RETG falling through 90 %.

======  ======  ======  =======  =======  =========  =========  =======  =======
Corner  Temp    VDD     ACT to   S to     gap on     gap on     WLEN to  WL rise
                        S (ps)   HDR_B    waking     sleeping   WL (ps)  (ps)
                                 (ps)     (ps)       (ps)
======  ======  ======  =======  =======  =========  =========  =======  =======
tt      27 C    1.20 V  100.0    128.3    28.2       63.8       108.4    69.2
ss      -40 C   1.08 V  160.6    207.0    54.5       123.6      170.1    92.8
ff      85 C    1.32 V  72.0     88.6     16.4       41.3       80.6     56.1
sf      -40 C   1.08 V  127.2    160.8    40.8       98.3       140.8    76.8
fs      85 C    1.08 V  130.7    163.8    34.5       74.2       139.0    92.0
ss      85 C    1.08 V  159.9    202.8    47.5       114.8      170.7    101.0
ff      -40 C   1.32 V  67.2     84.9     17.9       40.0       74.2     49.2
======  ======  ======  =======  =======  =========  =========  =======  =======

The last two rows are crossings outside the specification's corners, run once by hand.
At every row an unselected wordline stays below 1.4 mV, an unselected HDR_B stays above
99.99 % of VDD, and the retention switch returns the rail to within 50 mV of VRET in
1.9 ns (ff) to 3.8 ns (ss) after RETG falls.

The same deck gives the rail figures below. The header figure uses hdr_slice as drawn
with a plain 150 fF rail and no cells, so ``benches/wake_rail.sp`` is the better
measure of it. The hold current is what the retention switch supplies with the rail
held 50 mV below VRET, against the cell leakage of the segment.

======  ======  ======  ====================  ====================
Corner  Temp    VDD     HDR_B 50 % to VVDD    hold current at
                        90 % (ps)             50 mV (uA)
======  ======  ======  ====================  ====================
tt      27 C    1.20 V  165.7                 3.39
ss      -40 C   1.08 V  210.2                 1.18
ff      85 C    1.32 V  141.9                 5.96
sf      -40 C   1.08 V  144.7                 4.13
fs      85 C    1.08 V  216.4                 3.61
ss      85 C    1.08 V  248.3                 2.66
ff      -40 C   1.32 V  119.1                 4.15
======  ======  ======  ====================  ====================

Six hand runs of ``benches/decode.sp`` at ff, 85 C and 1.32 V with section
mos_ff_mismatch and ``.option seed=1`` to 6 give a smallest gap of 14.9 ps on waking
(mean 16.5 ps) and 38.4 ps on sleeping (mean 40.4 ps).

``benches/keepalive_cosim.sp`` runs the Icarus co-simulation against four segment
controls with their header loads and SEL held low, so each header follows AWAKE alone.
The clock runs at 100 MHz. Segment 2 is accessed once, segment 1 twice, two cycles
apart, segment 3 once before a SLEEP pulse, and segment 0 once before the clock stops.
Every figure is taken from the analog AWAKE or HDR_B waveforms.

======  ========  ======  ======  ======  =========  ========  ========
Corner  clock to  AWAKE   HDR_B   reload  SLEEP to   AWAKE,    rail
        AWAKE     high    low     held    AWAKE low  clock     back to
        (ps)      (cyc.)  (cyc.)  (cyc.)  (ps)       stopped   VRET (ns)
                                                     (cyc.)
======  ========  ======  ======  ======  =========  ========  ========
tt      382.6     8.00    8.01    10.00   376.8      10.00     2.73
ss      387.9     8.00    8.01    10.00   386.3      10.00     4.17
ff      372.5     8.00    8.00    10.00   375.1      10.00     2.04
======  ========  ======  ======  ======  =========  ========  ========

With the clock stopped, segment 0 stays awake until the next SLEEP, ten cycles after
its access, where a running clock would have released it after eight. No AWAKE rises
after the SLEEP pulse clears segment 3.

Design failures
---------------

**The header opened before the retention switch was off.** In the first cut HDR_B was
ON nand RETG with RETG on the top transistor, and ON and RETG rose together. The stack
conducts once RETG passes the NMOS threshold, so HDR_B crossed 90 % 23 ps before RETG
reached 90 % at tt. ON was moved to the top of the stack, the RETG pull-up was widened
to 5.0 um and the ON pull-up narrowed to 1.0 um, so RETG now leads. The gap on waking
is 16.4 ps at ff and 14.9 ps in the worst of six mismatch runs there.

**The retention switch then closed before the header was off.** After that change
HDR_B rose more slowly on sleeping, and the RETG gate, which read HDR_B directly,
tripped near mid-rail. RETG crossed 90 % 7 ps before HDR_B did. The HDR_B_SENSE pair,
with a 0.15 um pull-down in its first inverter, now delays RETG until HDR_B is near the
top, and the gap on sleeping is 41 ps at ff.

**The co-simulated counters ran at twice the clock.** A segment stayed awake for four
cycles instead of eight. adc_bridge reports an unknown value while an edge is between
its 30 % and 70 % thresholds, and Verilog counts both 0 to x and x to 1 as rising edges.
The wrapper now passes any input bit that is not 1 as 0, so an edge is counted once
whatever the bridge thresholds are.

**The wordline rise stays above 60 ps.** The first cut gave 89 ps at tt, and the real
pass gate (0.15/0.40) more than doubles the gate area of the 0.20/0.13 device it was
first sized for. The WLEN transistor cannot grow past 0.6 um, so the NAND3 cannot drive
a larger inverter fast. With 2.0 um S and R transistors and a two-finger 4.0/1.6
inverter the rise is 69 ps at tt and 92 ps at ss and fs. Meeting 60 ps would take a
larger WLEN budget or a buffer stage between the NAND3 and the inverter.

**The slow-corner budget for the header gate is not met.** From ACT to HDR_B the path
takes 228 ps at tt, within 250 ps, but 368 ps at ss, -40 C and 1.08 V against 300 ps.
The five gate stages run 1.6 times slower at ss than at tt, while the budget allows 1.2.
Wider devices gave little (a 1.5 um predecoder stack took about 20 ps off at ss), so this cut
keeps the sizes above. The wake margin at ss rests on the WLEN delay of ctrl, which
slows with the corner as well.

precharge, sense_amp, write_driver and dout
===========================================

Each column carries one precharge, one sense_amp and one write_driver on its bitline
pair, and one dout per column sits outside the drawn column. The precharge pulls both
lines to VDD and ties them together while PCH_B is low. The sense amplifier is a
StrongARM latch clocked by SAE, with its outputs SO and SOB reset high while SAE is low
and BL on the SOB side. The write driver pulls one line to ground through a shared foot
while WEP is high, BL when DWB is high and BLB when DW is high. dout turns the first SA
output that falls into Q and holds Q between reads.

=============  ========================  ===================  =========================================
Block          Device                    W/L (um)             Reason
=============  ========================  ===================  =========================================
precharge      MPBL, MPBLB               0.8/0.13             a line written to 0 V back to 95 % of
                                                              VDD in 0.33 ns at ss
precharge      MPEQ (equalizer)          0.4/0.13             shares the written line's charge first,
                                                              and fills the 2.0 um PCH_B budget
sense_amp      MINL, MINR (input pair)   8/0.25, 4 fingers    3.9 mV of pair offset
sense_amp      MNL, MNR (NMOS latch)     8/0.25, 4 fingers    its offset reaches the input at about 1.2
sense_amp      MPL, MPR (PMOS latch)     1.5/0.25, 2 fingers  its offset reaches the input at about 0.4
sense_amp      MTAIL                     1.2/0.13, 2 fingers  the NMOS budget of SAE
sense_amp      MRSO, MRSOB               0.35/0.13            output reset
sense_amp      MRDL, MRDR                0.15/0.13            input-pair drain reset
sense_amp      MEQO (output equalizer)   0.2/0.13             clears the last decision during reset
write_driver   MDBL, MDBLB               0.8/0.13             the DW and DWB budgets
write_driver   MFOOT                     1.2/0.13             the WEP budget in one shared device
dout           MSETP, MRESETP            0.6/0.13             input inverters, with a threshold below
dout           MSETN, MRESETN            0.4/0.13             the dip of the losing SA output
dout           MSETBP                    0.4/0.13             skewed to pull the gate of MQP down
dout           MSETBN                    0.8/0.13             fast
dout           MQP                       2/0.13               drives the 10 fF on Q high
dout           MQN                       1/0.13               drives the 10 fF on Q low
dout           MKQP, MKQN                0.15/0.13            keeper, forward side
dout           MKFP, MKFN                0.15/0.30            keeper, feedback side, overdriven by MQP
                                                              and MQN
=============  ========================  ===================  =========================================

The loads below are per column. Gate widths are at L = 0.13 um. The bitline figure is an
AC run at 1.1 V with SAE low and the precharge off, on the column with the bitcell of
``xschem/bitcell.sch`` (schematic, tt).

============  ============================================  ===============
Net           Load                                          Budget
============  ============================================  ===============
PCH_B         2.0 um PMOS                                   2.0 um
SAE           1.2 um NMOS and 1.2 um PMOS                   1.2 and 1.2 um
WEP           1.2 um NMOS                                   1.2 um
DW, DWB       0.8 um NMOS each                              0.8 um
SO, SOB       0.6 um PMOS and 0.4 um NMOS each (dout)
BL, BLB       19.7 fF a line, 7.8 fF of it the SA input
============  ============================================  ===============

SAE must stay high until Q has settled, which takes 0.68 ns at ss with 50 mV on the
bitlines. If SAE falls earlier, the keeper finishes the transition only when Q is past
its midpoint. The SA reset was checked with 1.5 ns of SAE low between pulses.

Testbenches
-----------

``benches/sense_amp.sp`` drives BL and BLB through 5 kOhm into 12 fF each, settles them
at VDD - 0.1 V with a 50 mV split, and fires SAE through an inverter that is one
sixteenth of the control block's SAE driver. It reads a 1, a 0 and the same 0 again,
and prints SAE to Q within 10 % of its rail for both polarities (``sae_to_q_ps`` is the
worse), the movement of Q on the repeated read (``q_glitch_mv``), and the split of the
output latch before each read and of SO and SOB after it. The delays print as failed
when a split is under 80 % of the rail.

``benches/write.sp`` writes a 1 and then a 0 into row 15 of the column. Wire
resistance is not modelled, so every row is electrically the far cell. WEP and WL15
open together for 0.5 ns, WL15 is driven by an inverter of the size of the wl_driver
output stage and loaded by the pass gates of the other 15 columns and 8 fF of wiring,
and all four segments are awake. It prints the time from the cell's crossing to the end
of WEP (``write_left_ps``, ``write_left_pct``, the worse of the two writes) and the time
from PCH_B falling to the written line reaching 95 % of VDD (``restore_ps``). The time
left prints as failed unless every cell started split by 80 % of its rail and the
written cell ends split by 80 %.

``benches/sa_offset.sp`` holds every wordline low and the precharge and write driver
off, and ramps BL - BLB through 5 kOhm from -30 mV to +30 mV, 2.5 mV a cycle, while
SAE fires every 3 ns. ``offset_mv`` is the mean of the differentials at the SAE edges
before and after the first decision for BL, so it carries about 0.7 mV rms of step
error. It prints as failed when the flip lies outside the ramp. One sample takes about
7 s.

Results
-------

All figures are from the schematic.

``benches/sense_amp.sp``, 50 mV at VDD - 0.1 V:

======  ======  ======  =================  =================  ===========
Corner  VDD     Temp    SAE to Q, 1 (ps)   SAE to Q, 0 (ps)   Q glitch
                                                              (mV)
======  ======  ======  =================  =================  ===========
tt      1.20 V  27 C    377                337                21
ss      1.08 V  -40 C   676                610                18
ff      1.32 V  85 C    272                236                24
sf      1.08 V  -40 C   507                468                18
fs      1.08 V  85 C    481                424                18
======  ======  ======  =================  =================  ===========

With a 100 mV split (a hand copy of the bench) SAE to Q is 355 ps at tt and 634 ps at
ss. Both miss their targets, about 0.3 ns at tt and 0.55 ns at the slowest corner.

``benches/write.sp``:

======  ===========  ===============  ===============  ===============
Corner  WEP window   Time left (ps)   Time left (%)    Restore (ps)
        (ps)
======  ===========  ===============  ===============  ===============
tt      490          249              50.9             224
ss      483          119              24.7             325
ff      493          292              59.4             162
sf      500          175              35.0             238
fs      471          195              41.5             304
======  ===========  ===============  ===============  ===============

The written cell ends split by more than 99 % of its rail at every corner. The target
of 30 % of the window is set at sf and holds there. At ss the write completes with
24.7 % left.

``benches/sa_offset.sp`` under mismatch, hand samples with ``.option seed=1`` upwards
and section ``mos_<corner>_mismatch``:

======  =======  ===========  ============  ================
Corner  Samples  Mean (mV)    Sigma (mV)    Range (mV)
======  =======  ===========  ============  ================
tt      40       -0.3         6.9           -10.8 to 14.2
ff      40       -0.3         7.3           -10.9 to 14.0
ss      20       -2.0         6.3           -11.0 to 11.6
sf      20       -2.0         6.1           -10.8 to 11.6
fs      20       -2.1         6.4           -11.0 to 11.6
======  =======  ===========  ============  ================

The first 20 samples at tt give a mean of -2.1 mV and a sigma of 6.4 mV. Without
mismatch the bench reads between -0.8 and -1.1 mV at all five corners. ``signoff sim``
at tt with 50 samples gives a sigma of 7.1 mV.

Design failures
---------------

**The first output latch waited for the losing SA output.** A NAND set-reset latch on
SO and SOB, with Q taken from the reset side, took 420 to 450 ps from SAE to Q at tt
with 50 mV. Both SA outputs dip together before the latch resolves, and the reset-side NAND
could only switch once the losing output had recovered. Q is now driven straight from
the set and reset paths.

**Driving Q from SOB loaded the SA by the state of Q.** The next cut pulled Q up with a
PMOS whose gate was SOB and pulled it down from an inverter on SO. The Miller charge of
that PMOS depends on Q, so the SA saw unequal loads and its offset moved by about
1.2 mV toward a toggle of Q. SO and SOB now see only two equal inverters whose outputs are both
low between reads.

**Minimum latch devices gave an offset near 17 mV.** With the latch pairs at 0.8/0.13
and the input pair at 3/0.4, 20 samples of the SA alone gave a sigma of 16.6 mV with two
samples beyond 20 mV. The NMOS latch offset reaches the input at 1.1 to 1.6, because the input pair
leaves the saturation region before the latch regenerates and the charge kicked back at
SAE takes about half of the bitline split. Growing only the input pair adds to that
kickback, so the NMOS latch was given the same area as the input pair.

**The latch kept part of its last decision.** With 1.5 ns of SAE low, the bench read
+6.1 mV at ss without any mismatch, against -0.9 mV with a longer reset. The winning
output recharged the input-pair drains and the tail through the 8 um latch devices and
lagged the losing output. A 0.2 um equalizer between SO and SOB, paid for from the
output reset devices, removed the error at every corner. The offset bench also fires
SAE every 3 ns, because at ss a near-balanced input needs more than 0.8 ns to resolve.

**A cross-coupled PMOS keeper slowed the write.** The first write driver also held
the undriven line with a WEP-enabled cross-coupled PMOS pair. At sf it left 27.8 % of
the WEP window. The far cell read the undriven line down to 0.78 V before the keeper
turned on, the keeper device on the falling line conducted while the other line sagged, and the
enable inverter took 0.3 um of the WEP budget from the foot. Without the keeper and with
a 1.2 um foot the write leaves 35.0 % at sf.

**A high dout threshold let Q move on a repeated read.** With 0.8 um PMOS in the input
inverters, a read of the value already on Q moved Q by 111 mV at ff, because the losing
SA output dipped below the inverter threshold. With 0.6 um the movement is 24 mV, at a
cost of 23 ps at ss.

ctrl and the whole macro
========================

ctrl captures CE, WE, A[3:0] and D[15:0] in pulse latches that are transparent for a short
capture pulse after the CLK rise. The pulse is gated by a latch that is armed only while CLK
and ACT are both low, so a CLK rise during an access, or a runt pulse, never opens a second
capture. ACT is set straight from CLK and cleared at the end of the self-timed cycle. A
chain of long-gate inverters gives the header its time to lift the rail before WLEN, and
a replica bitline with two cell-sized stacks times SAE and closes the wordline. The write
window ends two gate delays after the replica fires, and the precharge and the end of
ACT follow from delayed taps.

Design failures
---------------

**Node names differ only in case.** The first ctrl netlist named the latch output ``act``
beside the port ``ACT`` and the wake delay taps ``d1`` to ``d5`` beside the data ports
``D1`` to ``D5``. ngspice reads node names without case, so the latch was shorted to its own
buffer and the delay chain to the data inputs, and the self-timed cycle never ended. The
internal nodes were renamed (``run``, ``k1`` to ``k5``).

**Two Icarus simulations in one ngspice run.** The first testbench stimulus was a
SystemVerilog sequence in its own d_cosim instance beside keepalive's. Icarus's library
hosts one simulation a process: ngspice printed "This VVP simulation has already run and
can not be reused" and stopped with a segmentation fault. The stimulus is now a set of PWL
sources typed out by ``scripts/stimulus.py``, and keepalive is the only co-simulation.
The same trial showed that Icarus passes at most 32 bits a port to ngspice.

**The whole-macro transient crawled.** The first pattern run at tt took more than 8
minutes for 20 ns. Three causes were found with ``rusage all``: the transient step of 10 ps
also capped ngspice's internal step, the XSPICE bridges lowered trtol from 7 to 1 for
the whole circuit, and the operating point of the macro took over 5 minutes of gmin and
source stepping. The testbenches now give a 100 ps print step, set ``xtrtol=7`` and start
from ``uic`` with the array set by ``.ic``. With stand-ins for the sense path, the pattern
then ran in 14.3 minutes at tt (852 s of analysis, 7491 time points).

**The retention time counted the power-up pulse.** The pattern starts with SLEEP high and
the rails still rising, so the first version of ``post/pattern.py`` reported 7 ns of
retention for a run that held the rails for 47 ns in both frame gaps. Only SLEEP pulses
that end ahead of a compared read are counted now, and a test covers the power-up pulse.

**The write driver had no cross-coupled devices.** The first cut pulled one line low with
crossed data inputs only. A cross-coupled PMOS pair on a header that conducts only inside
WEP now holds the line that must stay high. With minimum-width devices the write at sf,
-40 C and 1.08 V keeps 31.9 % of a 0.5 ns WEP window (``benches/write.sp``, schematic),
against 35.0 % without the pair. At ss, -40 C it keeps 19.6 %.

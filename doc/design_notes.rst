bitcell and hdr_slice
=====================

The bitcell is a symmetric 6T cell whose pull-ups have their n-well on VDDA while
their sources sit on the segment rail VVDD, so in retention the pull-ups see a body
bias of VDDA minus VRET. The pass gates are minimum devices, because every longer gate
leaks more from the precharged bitline in this kit, and the pull-downs are four times
as wide to hold the read margin when a read meets a rail that is still rising. Each
column holds one hdr_slice per segment, and the 16 slices of a segment form its header.

========================  ===========  ==============================================
Device                    W/L (um)     Reason
========================  ===========  ==============================================
MPUL, MPUR (pull-up)      0.15/0.13    minimum, so the write wins through the pass gate
MPDL, MPDR (pull-down)    0.60/0.13    read ratio of four, for the read SNM at a 90 % rail
MPGL, MPGR (pass gate)    0.15/0.13    least leakage from the bitline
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
and ``benches/snm_hold.sp`` with ``post/snm.py``, run by ``signoff sim
signoff/linebuf.toml snm_read snm_hold`` with 100 mismatch samples a corner. Read SNM is
taken at 1.08 V at every corner, and hold SNM with the cell rail at 0.65 V and the
n-well at the corner's VDDA.

======  ====================  =====================  ===================
Corner  read SNM (mV)         read SNM, 90 % (mV)    hold SNM (mV)
        mean / sigma / m-3s   mean / sigma / m-3s    mean / sigma / m-3s
======  ====================  =====================  ===================
tt      240.3 / 10.1 / 210.1  173.8 / 10.6 / 142.1  238.5 / 7.5 / 216.1
ss      263.5 / 11.1 / 230.3  184.9 / 11.7 / 149.9  241.9 / 7.8 / 218.4
ff      209.1 / 9.5 / 180.5   150.9 / 9.9 / 121.2   236.8 / 6.9 / 216.2
sf      271.1 / 10.9 / 238.4  200.4 / 11.4 / 166.3  279.3 / 5.1 / 264.1
fs      203.9 / 9.5 / 175.5   143.3 / 9.8 / 113.9   204.5 / 7.7 / 181.3
======  ====================  =====================  ===================

``benches/cell_leak.sp`` at ff, 85 C and 1.32 V (one cell storing 1, WL low,
bitlines at VDD) gives the split that sets the retention ratio.

======================================  ===========  ==============
Current (pA)                            rail 1.32 V  rail 0.65 V
======================================  ===========  ==============
MPDL, off pull-down                     1044.7       659.6
MPUR, off pull-up                       704.7        24.9
MPGR, off pass gate (from BLB)          524.7        524.7
cell supply (VVDD and VDDA)             1920.9       689.0
header slice, off                                    441.9
======================================  ===========  ==============

The cell alone keeps 35.9 % of its active-idle current in retention. One slice serves
four cells, so the headers add 5.8 % and cells and headers together come to 41.6 %.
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

**The long pass gate leaked more onto the bitline.** For the same reason as above,
the off pass gate of the node storing 0 drew 4.78 nA from its bitline at ff, 85 C,
against 0.53 nA for a 0.15/0.13 device. That was about 1.2 uA from VDD for the array,
awake or in retention, outside the cell-supply ratio because the bitlines are on VDD.
The pass gate went back to 0.15/0.13 and the pull-down was widened until the read SNM
at a 90 % rail held 100 mV after mismatch at fs. One-cell DC runs at ff, 85 C (bitline
leakage and cell supply) and at fs, 85 C, 1.08 V (read SNM at a 90 % rail, 30 samples of
``mos_fs_mismatch`` with seeds 1 to 30, schematic) gave the trade below.

=====================  ============  ===============  ================  ==============
Pass gate / pull-down  bitline (pA)  cell supply,     cell supply,      90 % read SNM
(um)                                 awake (pA)       retention (pA)    m-3s (mV)
=====================  ============  ===============  ================  ==============
0.15/0.40, 0.30/0.13   4784          1293             374               120.7
0.15/0.13, 0.50/0.13   528           1696             573               96.8
0.15/0.13, 0.60/0.13   528           1920             687               113.8
=====================  ============  ===============  ================  ==============

The 0.60 um pull-down was chosen. It adds 313 pA a cell to the retention current of the
cell supply and takes 4256 pA a cell off the bitlines, so the macro's VDD current at ff
in retention fell from 2.34 uA to 1.27 uA (``leak`` bench, schematic). The cell-supply
ratio rises from 29.1 % to 35.9 % for the cell alone, and the retention ratio of the
whole array from 28.2 % to 35.1 %, both inside the specification's 45 % but above the 38 %
design target. The stronger pass gate also raises the read current, which the replica
timing of ctrl follows.

**The headers take more than their share of the retention current.** A slice of
the minimum 0.15/0.13 leaks 442 pA when off at ff, 85 C, which was 8.5 % of the
active-idle current of its four cells against a planned 6 % with the first cell (5.8 %
with the present one). The 16 slices of a
segment cannot be narrower, and the alternatives are worse. A 0.20/0.15 slice leaks
520 pA and wakes in 231 ps at fs, 85 C, and a 0.30/0.18 slice leaks 493 pA and wakes
in 213 ps, against 442 pA and 199 ps. The minimum slice is kept.

**The first SNM script found eyes in a cell without any.** It took the largest gap
of each sign anywhere along the diagonal, and gave 250 mV for two inverters with a
gain of 0.5. The eyes are now split at the metastable crossing nearest the diagonal,
and a cell that has lost a state comes out at zero or below. The case is kept in
``tests/test_snm.py``.

decode, wordline and segment control
====================================

The two predecoders, the 16 wordline drivers and the four segment controls are static
CMOS on sg13_lv devices at L = 0.13 um. ACT enables both predecoders at once, and ctrl
raises it only once the captured address has settled (see ctrl). The segment select S[s]
reaches its segment control two gate delays after ACT, and the header gate HDR_B falls
three gate delays later, while the row waits for WLEN. The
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
shorten the stack. The inverter drives the 32 pass gates of a row (0.15/0.13 each) and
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

All figures are from the schematic. ``benches/decode.sp`` runs ctrl from CLK through the
pin drivers of ``benches/pins.spice``, so ACT and the captured address reach the predecoders
in the order and with the drive that ctrl gives them. It reads word 0 and then word 9
(segment 2, row 1), so both segment bits and one row bit change at the second access.
Every predecoder output carries 10 fF of wire, every row its 32 pass gates and 8 fF, and
every segment control its 16 hdr_slice cells, 10 fF on HDR_B and 150 fF on VVDD. The other
outputs of ctrl carry the gate area of the 16 columns and 10 fF each. The rails start at
VRET, and AWAKE stays low. The deck checks that segment 2 is held in retention (HDR_B above
90 % and RETG below 10 % of VDD, VVDD within 50 mV of VRET) at the second CLK edge before it
measures.

At the second access the bench also prints the time from the later of the two changing
address bits to ACT (``address_to_act_ps``) and the highest level that S0 or WL0, the select
and wordline of the first access, reach (``stale_select_mv``). Its wake margin runs from
VVDD2 at 90 % of VDD to WL9 at 50 %.

The break-before-make gaps are taken between 90 % points. On waking the gap runs from
RETG rising through 90 % of VDD to HDR_B falling through 90 %. On sleeping it runs from
HDR_B rising through 90 % to RETG falling through 90 %.

``signoff sim signoff/linebuf.toml decode --corner C``, run with an earlier ctrl
whose wake delay was shorter, so the WLEN and wake-margin columns are older than the
present ctrl. The access bench gives the present wake margins:

======  ======  ======  =======  =======  =======  ========  =======  =======  =======  =======  =======
Corner  Temp    VDD     ACT to   S to     gap on   gap on    WLEN to  WL rise  address  stale    wake
                        S (ps)   HDR_B    waking   sleeping  WL (ps)  (ps)     to ACT   select   margin
                                 (ps)     (ps)     (ps)                        (ps)     (mV)     (ps)
======  ======  ======  =======  =======  =======  ========  =======  =======  =======  =======  =======
tt      27 C    1.20 V  104.2    129.0    27.5     64.4      117.6    59.2     36.4     21.0     278.6
ss      -40 C   1.08 V  166.0    208.1    53.8     124.0     190.6    78.5     53.3     16.0     292.6
ff      85 C    1.32 V  74.5     89.0     16.0     41.8      83.6     48.0     35.6     29.4     258.7
sf      -40 C   1.08 V  132.8    162.0    40.3     98.7      152.9    66.5     59.3     19.6     293.3
fs      85 C    1.08 V  134.6    164.6    33.6     74.9      149.6    75.6     47.5     18.3     369.8
======  ======  ======  =======  =======  =======  ========  =======  =======  =======  =======  =======

At every corner an unselected wordline stays below 1.2 mV, an unselected HDR_B stays above
99.96 % of VDD, and the retention switch returns the rail to within 50 mV of VRET in
1.9 ns (ff) to 3.8 ns (ss) after RETG falls. The smallest address-to-ACT time is 35.6 ps
at ff, a margin of about one gate. The crossings outside the specification's corners
(ss at 85 C, ff at -40 C) were run only with the earlier bench, which drove ACT from a
PWL edge 50 ps after the address, and have not been run again with ctrl in the bench.

The same deck gives the rail figures below. The header figure uses hdr_slice as drawn
with a plain 150 fF rail and no cells, so ``benches/wake_rail.sp`` is the better
measure of it. The hold current is what the retention switch supplies with the rail
held 50 mV below VRET, against the cell leakage of the segment.

======  ======  ======  ====================  ====================
Corner  Temp    VDD     HDR_B 50 % to VVDD    hold current at
                        90 % (ps)             50 mV (uA)
======  ======  ======  ====================  ====================
tt      27 C    1.20 V  165.8                 3.39
ss      -40 C   1.08 V  210.4                 1.18
ff      85 C    1.32 V  142.0                 5.96
sf      -40 C   1.08 V  145.0                 4.13
fs      85 C    1.08 V  216.7                 3.61
======  ======  ======  ====================  ====================

``benches/wake_rail.sp`` now carries the 1.0/0.13 retention switch of segctl (it had
0.3 um) and the resized cell. ``signoff sim signoff/linebuf.toml wake_rail --corner C``
gives the wake of one segment of 64 cells from VRET:

======  ======  ======  ====================  ===============
Corner  Temp    VDD     HDR_B 50 % to VVDD    HDR_B fall,
                        90 % (ps)             90 to 10 % (ps)
======  ======  ======  ====================  ===============
tt      27 C    1.20 V  206.6                 57.9
ss      -40 C   1.08 V  260.9                 84.6
ff      85 C    1.32 V  178.2                 46.8
sf      -40 C   1.08 V  179.7                 74.4
fs      85 C    1.08 V  266.0                 70.6
======  ======  ======  ====================  ===============

Every storage pair stays split by more than 99.7 % of its rail after the wake. These
times are 40 to 60 ps longer than those of the bench with the 0.3 um switch and the first
cell, and the two changes were not run apart.

On the extracted column the rails are heavier than the 150 fF of this deck: segment 3 carries
about 250 fF of wire across the 16 columns, and ctrl's wake delay is set for the extracted
rails (see ctrl).

Six hand runs of the earlier ``benches/decode.sp`` (ACT and the address from PWL edges) at
ff, 85 C and 1.32 V with section mos_ff_mismatch and ``.option seed=1`` to 6 give a smallest gap of 14.9 ps on waking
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

The table was made with the earlier output delay of 300 ps at every corner. The
co-simulation now delays AWAKE by the routed block's own CLK to AWAKE from its timing
analysis (see the keep-alive controller on the kit's cells). A hand run of
``benches/keepalive_cosim.sp`` at tt with that delay gives 934.5 ps from clock to AWAKE
(851.9 ps from the analysis and 82.6 ps of the bridges' own edges), and AWAKE stays high
for 8.00 cycles.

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

**The wordline rise stays above 60 ps at the slow corners.** The first cut gave 89 ps at
tt, and the 0.15/0.40 pass gate of the first cell more than doubled the gate area of the
0.20/0.13 device it was first sized for. The WLEN transistor cannot grow past 0.6 um, so
the NAND3 cannot drive a larger inverter fast. With 2.0 um S and R transistors and a
two-finger 4.0/1.6 inverter the rise was 69 ps at tt and 92 ps at ss and fs. The resized
cell's 0.15/0.13 pass gate brings it to 59.2 ps at tt, but 78.5 ps at ss and 75.6 ps at fs
remain above 60 ps (``decode``). Meeting 60 ps there would take a larger WLEN budget or a
buffer stage between the NAND3 and the inverter.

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
and BL on the SOB side. The input-pair drains have no reset devices. While SAE is low they
return through the NMOS latch to about one threshold below VDD. The write driver pulls one line to ground through a shared foot
while WEP is high, BL when DWB is high and BLB when DW is high, and a cross-coupled PMOS
pair on a header that conducts only inside WEP holds the other line high. dout turns the first SA
output that falls into Q and holds Q between reads.

Two PMOS switches gated by SAE (MISOL, MISOR) join BL and BLB to the input-pair gates IN_BL
and IN_BLB while SAE is low. They open as SAE rises, so the charge that the input pair draws
as the tail turns on comes off IN_BL and IN_BLB rather than off the floating bitlines, and the
precharge has less to refill.

=============  ========================  ===================  =========================================
Block          Device                    W/L (um)             Reason
=============  ========================  ===================  =========================================
precharge      MPBL, MPBLB               0.6/0.13             a line written to 0 V back to 95 % of
                                                              VDD in 0.65 ns at ss
precharge      MPEQ (equalizer)          0.3/0.13             shares the written line's charge first
sense_amp      MISOL, MISOR (isolation)  0.6/0.13             open while SAE is high, so the pair's gate
                                                              charge stays off the bitlines
sense_amp      MINL, MINR (input pair)   4/0.25, 2 fingers    5.5 mV of pair offset, and the charge that
                                                              IN_BL and IN_BLB lose at SAE
sense_amp      MNL, MNR (NMOS latch)     3/0.25, 2 fingers    its gate and drain are most of the SO
                                                              load, so its size sets a read's energy
                                                              (see keepalive's power below)
sense_amp      MPL, MPR (PMOS latch)     1.5/0.25, 2 fingers  its offset reaches the input at about 0.4
sense_amp      MTAIL                     0.6/0.13, 2 fingers  a weak tail lets the pair integrate longer
                                                              before the latch takes over
sense_amp      MRSO, MRSOB               0.25/0.13            output reset
sense_amp      MEQO (output equalizer)   0.15/0.13            clears the last decision during reset
write_driver   MDBL, MDBLB               0.8/0.13             the DW and DWB budgets
write_driver   MFOOT                     1.2/0.13             the WEP budget in one shared device
write_driver   MXBL, MXBLB               0.15/0.13            cross-coupled pair, holds the undriven line
write_driver   MXEN                      0.4/0.13             header of the pair, on only inside WEP
write_driver   MWEPP, MWEPN              0.3/0.13, 0.15/0.13  WEP inverter for the header
dout           MSETP, MRESETP            0.45/0.13            input inverters, with a threshold below
dout           MSETN, MRESETN            0.3/0.13             the dip of the losing SA output
dout           MSETBP                    0.25/0.13            skewed to pull the gate of MQP down
dout           MSETBN                    0.5/0.13             fast
dout           MQP                       0.9/0.13             drives the 10 fF on Q high
dout           MQN                       0.45/0.13            drives the 10 fF on Q low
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
PCH_B         1.5 um PMOS                                   2.0 um
SAE           0.6 um NMOS and 1.85 um PMOS                  1.2 and 1.2 um
WEP           1.35 um NMOS and 0.3 um PMOS                  1.2 um
DW, DWB       0.8 um NMOS each                              0.8 um
SO, SOB       0.45 um PMOS and 0.3 um NMOS each (dout)
BL, BLB       19.7 fF a line, 7.8 fF of it the SA input, with
              the earlier 8/0.25 input pair; 23.30 and 23.45 fF
              of extracted wire in the drawn column
IN_BL, IN_BLB 4.36 and 4.33 fF of extracted wire and the
              input pair's gate
============  ============================================  ===============

The SAE line carries 1.85 um of PMOS a column, over its 1.2 um budget, because the switches
add 1.2 um. The power testbench counts it. The 19.7 fF AC figure for the bitline was not
rerun.

The WEP inverter of the header pair puts 0.15 um of NMOS and 0.3 um of PMOS on WEP beyond
the 1.2 um budget. SAE must stay high until Q has settled, or the keeper finishes the
transition only once Q is past its midpoint. SAE to Q is given in the results below, and
ctrl holds SAE high for at least 295 ps after Q settles (see ctrl). The SA reset was checked
with 1.5 ns of SAE low between pulses.

Testbenches
-----------

``benches/sense_amp.sp`` reads the column itself. Rows 15 (storing 1) and 14 (storing 0)
each have a wl_driver with the pass gates of the other 15 columns and 8 fF of wire on its
wordline, and a cell discharges the floating bitline through its wordline against the other
cells' pass-gate drains, the precharge, the write driver and the SA input. PCH_B, WLEN and
SAE come from two kit inverters after PWL edges, the SAE and PCH_B drivers one sixteenth of
those in ctrl. SAE rises ``tsense`` (0.2 ns) after WLEN at the driver inputs, which
places it as far after the wordline as ctrl does at tt (about 108 ps), and the wordline
closes 50 ps after SAE at the driver inputs. The bench reads a 1, a 0 and the same 0 again. It prints the split at SAE, SAE to Q
within 10 % of its rail for both polarities (``sae_to_q_ps`` is the worse), the movement of
Q on the repeated read, the drop of the higher bitline after SAE (``kickback_mv``), and the
time from SAE to the wordline falling. The delays print as failed unless the latch and both
cells start split by 80 % of the rail, SO and SOB resolve, and both cells still hold.

``benches/write.sp`` runs ctrl, both predecoders and the wl_driver of row 15 from CLK
through the pin drivers of ``benches/pins.spice``, and writes a 1 and then a 0 into row 15
of the column. The other 15 columns and wordline drivers are represented by the gate area
they put on WL15, WLEN, PCH_B, SAE, WEP and the select lines, with the wire of each. Wire
resistance is not modelled, so every row is electrically the far cell. The bench prints the
wordline and WEP windows, how long WEP outlasts the wordline (``wep_after_wl_ps``), the time
from the cell's crossing to the end of the wordline and of WEP, the time left as a share of
the WEP window (``write_left_pct``, the worse write), and the time from PCH_B falling to
the written line back at 95 % of VDD (``restore_ps``). The times after the flip print as
failed unless every cell started split by 80 % and the written cell ends split by 80 %.

``benches/write_margin.sp`` is the same circuit with one write of 1 and a 3.7 ns transient,
so one mismatch sample takes about 6 s of CPU here, above the 5 s aimed at. The project row ``write_left`` runs it with
signoff's 50 samples at every corner and holds mean minus 3 sigma of ``write_left_pct`` to
30 %. The cell and write driver are symmetric, so one polarity a sample gives the
distribution of both.

``benches/write_trip.sp`` sweeps one bitline of a cell from VDD down through a kit inverter,
with the wordline and the other line at VDD, and prints the line voltage at which the cell
flips (``write_trip_mv``, the lower of a cell written to 0 and one written to 1). The
project row ``write_trip`` holds mean minus 3 sigma of 50 samples to 50 mV at every corner.

``benches/sa_offset.sp`` holds every wordline low and the precharge and write driver
off, and ramps BL - BLB through 5 kOhm from -30 mV to +30 mV, 2.5 mV a cycle, while
SAE fires every 3 ns. ``offset_mv`` is the mean of the differentials at the SAE edges
before and after the first decision for BL, so it carries about 0.7 mV rms of step
error. It prints as failed when the flip lies outside the ramp. One sample takes about
7 s.

Results
-------

All figures are from the schematic.

``benches/sense_amp.sp`` with ``tsense`` at 0.2 ns, ``signoff sim signoff/linebuf.toml
sense_amp --corner C``. The split at SAE is the cell's own, so it grows with the corner's
cell current. The kickback is the drop of the higher line after SAE rises.

======  ======  ======  =======  =======  ==========  ==========  ========  ========
Corner  VDD     Temp    WL to    split    SAE to Q,   SAE to Q,   Q glitch  kickback
                        SAE      at SAE   1 (ps)      0 (ps)      (mV)      (mV)
                        (ps)     (mV)
======  ======  ======  =======  =======  ==========  ==========  ========  ========
tt      1.20 V  27 C    109      288      298         269         26        562
ss      1.08 V  -40 C   52       41       538         493         21        450
ff      1.32 V  85 C    133      521      205         189         30        657
sf      1.08 V  -40 C   74       106      401         380         23        467
fs      1.08 V  85 C    88       171      384         337         23        515
======  ======  ======  =======  =======  ==========  ==========  ========  ========

A fixed WLEN to SAE time places SAE only 52 ps after the wordline at ss, where ctrl waits
177 ps, so this bench gives the SA's resolution at a small split rather than the macro's
timing. The read cells end split by more than 99.99 % of the rail at every corner, so the
kickback does not disturb them.

``benches/write.sp``, ``signoff sim signoff/linebuf.toml write --corner C``:

======  ========  ========  =========  ===========  ===========  ==========  ========
Corner  WL        WEP       WEP after  flip to end  flip to end  time left   restore
        window    window    WL (ps)    of WL (ps)   of WEP (ps)  (%)         (ps)
        (ps)      (ps)
======  ========  ========  =========  ===========  ===========  ==========  ========
tt      380       529       70         234          304          57.3        211
ss      577       825       113        336          449          54.5        305
ff      278       384       51         170          220          57.2        152
sf      455       659       93         233          326          49.5        220
fs      459       642       84         295          380          59.0        289
======  ========  ========  =========  ===========  ===========  ==========  ========

The written cell ends split by more than 99.99 % of its rail at every corner.

``benches/write_margin.sp`` and ``benches/write_trip.sp`` under mismatch, 50 samples of
signoff's fixed seeds a corner (``signoff sim signoff/linebuf.toml write_margin write_trip -j 2``):

======  ====================  ====================
Corner  time left (%)         write trip (mV)
        mean / sigma / m-3s   mean / sigma / m-3s
======  ====================  ====================
tt      57.3 / 1.5 / 52.9     210.1 / 16.9 / 159.3
ss      53.8 / 1.9 / 48.1     143.8 / 15.5 / 97.3
ff      57.7 / 1.3 / 53.8     281.5 / 16.6 / 231.7
sf      50.1 / 2.4 / 43.1     131.0 / 15.2 / 85.4
fs      58.7 / 1.4 / 54.5     227.4 / 14.9 / 182.5
======  ====================  ====================

The smallest time left under mismatch is 43.6 % (sf) and the smallest write trip 93.9 mV
(sf). WEP outlasts the wordline in every sample, by at least 43.7 ps (ff).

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

The schematic figures above were made with the earlier 8/0.25 input pair and NMOS latch and
with the input-pair drain resets, and have not been rerun with the present sizes.

Energy and offset on the extracted column
-----------------------------------------

The energy figures are from a debugging copy of ``benches/column_read.sp`` at tt on the
extracted column, in which the PMOS of the sense amplifier and of the precharge take their
sources from supplies of their own. It reads row 15 (0) and row 14 (1), then writes both
back inverted, with a 5 ns period, 0.5 ns of wordline and SAE 0.2 ns after the wordline
input. Energy is counted per column over a whole cycle. The kickback is the drop of the
higher bitline after SAE rises, and the delay runs from SAE at 50 % to the falling output
at 10 % of VDD. The offset is ``signoff sim signoff/linebuf.toml sa_offset --corner tt
--samples 30``.

======================================  ============  ============
Figure (extracted column, tt)           before        now
======================================  ============  ============
SA energy a read, 0 / 1 (fJ)            102.7 / 103.7 57.9 / 58.9
precharge energy a read, 0 / 1 (fJ)     35.5 / 35.4   35.5 / 35.1
precharge energy a write, 1 / 0 (fJ)    73.2 / 75.0   63.2 / 64.6
kickback, read 0 / read 1 (mV)          372 / 358     237 / 218
SAE to output, read 0 / read 1 (ps)     358 / 343     236 / 220
offset mean / sigma, 30 samples (mV)    -3.5 / 12.0   -1.3 / 9.4
offset range (mV)                       -40.7 to 14.9 -22.2 to 22.9
======================================  ============  ============

Most of the earlier extracted offset came from the input-pair drain resets. While SAE rises,
the tail conducts before the 0.15/0.13 drain resets are off, and their threshold mismatch
(about 28 mV sigma each) feeds unequal currents into the two drains, the nodes on which the
input pair integrates its signal. Removing them alone, at the earlier sizes, brought the
sigma from 12.0 to 5.3 mV (30 samples on the earlier extraction). That margin paid for
halving the NMOS latch and the input pair, which carry most of the capacitance that every
read swings. The SA is faster than before, because its internal nodes are lighter.

The macro was rerun with this SA and the earlier ctrl (extracted column, ``signoff sim
signoff/linebuf.toml access --corner C`` and ``power --corner tt``). Every row of the access
testbench is met at all five corners. The figures of the present design, this SA with the
lean ctrl, are those of the CI run under ctrl and the whole macro.

======  =========  ==========  ==========  ===========  ===========
Corner  access     wake        split at    Q margin     read errors
        (ns)       margin      SAE (mV)    (ps)         (bits)
                   (ps)
======  =========  ==========  ==========  ===========  ===========
tt      2.006      176.8       217.0       617.8        0
ss      2.873      184.4       186.6       639.2        0
ff      1.579      165.5       227.7       588.5        0
sf      2.340      291.7       174.0       595.9        0
fs      2.600      244.3       218.3       800.4        0
======  =========  ==========  ==========  ===========  ===========

With the sense amplifier alone resized, the power at tt is 0.285 mW, down from 0.332 mW
(``power`` at tt, with the earlier ctrl). The keep-alive controller's own power (about
0.05 mW by the plan's estimate, not yet measured) is not in this figure. With the lean ctrl
of the next section as well, the figure is given there. ``write_margin`` at sf with 20 samples
gives a ``write_left`` of 40.1 % (mean minus 3 sigma), against 30 %.

The mean offset is set by how SAE couples to the two halves. The SAE drop on Metal4 ran on
the SO side only, with 0.26 fF to BL against 0.08 fF to BLB, and it moved the offset without
mismatch to -5.7 mV. An idle mirror of the drop on the SOB side brought that figure to
-2.1 mV.

Bitline isolation on the extracted column
-----------------------------------------

The figures below come from ``signoff sim signoff/linebuf.toml access --corner tt``, ``power
--corner tt`` and ``sa_offset --corner ff --samples 50`` (extracted column, schematic
periphery, 2026-12-25), against the same tree with the earlier sense amplifier, precharge
and column layout. The split at the pair's gates comes from a copy of the access testbench
that also saves ``xdut.xcolumnN.xsense_in_bl`` and ``xsense_in_blb``.

============================================  ==========  ==========
Figure                                        before      isolated
============================================  ==========  ==========
power at tt (mW)                              0.3060      0.2942
read access at tt (ns)                        2.143       2.174
wake margin at tt (ps)                        169.8       172.4
split at the lines when SAE rises, tt (mV)    202.9       227.1
split at the pair's gates, worst column (mV)              113.4
Q before SAE falls at tt (ps)                 469.2       447.6
offset sigma at ff, 50 samples (mV)           11.66 [1]   6.55
offset without mismatch, tt/ss/ff (mV)        -2.20/      +1.61/
                                              -4.18/      -0.40/
                                              -4.69       +1.53
precharge restore to 95 % at ss (ps)          522         645
============================================  ==========  ==========

[1] From ``results/`` at 9607d40, not the same tree.

The higher line now falls by 51 to 62 mV between SAE rising and falling, against about 240 mV
before, and the line that the cell discharges ends at 0.69 to 0.71 V, against 0.56 V. IN_BL lags
BL through the switch. At the midpoint of SAE the pair sees 50 to 53 % of the line's split
(113.4 of 227.1 mV in the worst column), and 63 to 66 % at a tenth of SAE's swing. The pair's
offset falls by about as much, because the isolated gates sink as the tail turns on and the
pair integrates longer before the latch takes over, so the split over the offset sigma is about
what it was. The 70 % that a first trial on an edited netlist gave kept the wire below the
switch on BL, and in the drawing that wire belongs to IN_BL (4.4 fF, 2.2 fF of it beside the
SO gate track). The access testbench's ``sense_split`` still measures at the lines, and the split
at the gates is not yet a figure of any testbench (see the pending list). In a copy of
``benches/sa_offset.sp`` at ss, SO and SOB were above 1.11 V at each of 47 SAE rises, so 1.5 ns
of reset still clears the last decision.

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

**A cross-coupled PMOS keeper slowed the write.** The first write driver held the undriven
line with a WEP-enabled cross-coupled PMOS pair. At sf it left 27.8 % of a fixed 0.5 ns WEP
window. The far cell read the undriven line down to 0.78 V before the keeper turned on, the
keeper device on the falling line conducted while the other line sagged, and the enable
inverter took 0.3 um of the WEP budget from the foot. Without the keeper and with a 1.2 um
foot the write left 35.0 % at sf. The pair was then restored with minimum devices on a
header that conducts only inside WEP (the cross-coupled driver that the specification names),
which left 31.9 % at sf and 19.6 % at ss with the fixed window. With the windows that ctrl
now makes, the write leaves 49.5 % at sf and 54.5 % at ss (``write``, schematic).

**A high dout threshold let Q move on a repeated read.** With 0.8 um PMOS in the input
inverters, a read of the value already on Q moved Q by 111 mV at ff, because the losing
SA output dipped below the inverter threshold. With 0.6 um the movement is 24 mV, at a
cost of 23 ps at ss.

**The drain resets set the extracted offset.** The extracted column gave a sigma of
12.0 mV against 7.1 mV on the schematic, with one sample at -40.7 mV. Removing the mismatch
of the reset devices alone moved that sample to -12.9 mV. The tail turns on while the
minimum drain resets still conduct, so their mismatch is injected straight into the drains.
Without them the sigma was 5.3 mV (30 samples, earlier extraction), and they were removed.

**Halving the NMOS latch alone gave nothing.** With the drain resets in place, a 4/0.25
NMOS latch read 12.7 mV (30 samples, earlier extraction), no better than before, so the
resets had to go first.

**An output track ran beside the other side's drain.** SO ran on Metal2 at both sides of
the BL_DRAIN track, with 4.5 fF between them. When BL is the higher input, BL_DRAIN falls
first and drags SO, the output that must stay high, so the coupling worked against the
decision. The drain tracks now sit on the far side, where each output runs beside the drain
of its own side (SO to BLB_DRAIN 1.4 fF, SO to BL_DRAIN 0.5 fF), a coupling that helps the
decision.

**A wider equalizer was not kept.** A 0.5 um output equalizer with the halved devices gave
9.5 mV on the earlier extraction, and it adds 0.3 um of PMOS to the SAE load.

**The lower end dummy floated.** Its ground bar stopped above the tail, so all of its
terminals sat on a net of their own. The LVS drops shorted devices, so it still matched.
The bar now runs down to the bottom ground rail.

**The offset at ff missed the stretch limit after the faster SAE edge.** With the column
benches' SAE driven from one sixteenth of ctrl's 6/9 um driver, ``sa_offset`` at ff gave
10.86 mV against 10 mV (50 samples, extracted column). Three attempts, each with
``signoff sim signoff/linebuf.toml sa_offset --corner ff --samples 50``:

1. The NMOS latch and its end dummy from L = 0.25 to 0.35 um: 10.39 mV.
2. A study on hand copies of one of those runs, with the kit's per-instance ``mm_ok=0`` on
   every device but one group (24 seeds at ff, extracted netlist edited for the size
   variants): input pair 5.63 mV, NMOS latch 7.20 mV, PMOS latch 2.58 mV, everything else
   1.44 mV of sigma. With every device mismatched, the same 24 seeds gave 11.88 mV at the
   present sizes, 12.55 mV with a 0.5 um NMOS latch, 10.86 mV with the tail halved, and
   10.22 mV with the tail halved and the input pair doubled. The NMOS latch takes over
   before the pair has built its differential; a longer latch is slower and lets the
   systematic part grow, while a weaker tail gives the pair more time.
3. The tail from 1.2 to 0.6 um (two fingers): 9.23 mV at ff, and 7.86, 6.80, 6.89 and
   8.29 mV at tt, ss, sf and fs (``--corner tt,ss,sf,fs --samples 50``).

The wider input pair was not kept: it bought 0.6 mV on the 24 seeds for 2.5 um more column
and more charge kicked onto the bitlines. The cost of the slower SA, at ss on the macro
with the extracted column and the schematic periphery (``access --corner ss``): read access 3.108 ns against 2.999 ns, Q at 90 % 467.5 ps before
SAE falls against 532.7 ps, split at SAE 171.3 mV. ``power`` at tt (same netlists) reads 0.2744 mW
against 0.2713 mW, the longer latch's gate charge outweighing the smaller tail.

Once keepalive's own power was counted the latch went back to L = 0.25 um and then to
3 um, which brings the offset at ff to 11.66 mV (50 samples), so the stretch row is missed
again (see the keep-alive controller on the kit's cells below).

**The output pair was wider than its load.** MQP and MQN were 2/0.13 and 1/0.13 um for the
10 fF on Q, with a 0.4/0.8 um set inversion to drive the 2 um gate. They are now 1.2/0.6 um
behind 0.25/0.5 um, which takes dout from 18.1 to 15.9 uW for 16 bits at tt (split copy of the
power deck). With the smaller SAE driver of the same change, Q crosses mid-rail 17 ps later
after SAE at tt. The access time at ss rose from 3.088 to
3.215 ns (``access`` at ss, extracted column, with the ctrl changes of the same run).

ctrl and the whole macro
========================

ctrl captures CE, WE, A[3:0] and D[15:0] in pulse latches that are transparent for a short
capture pulse after the CLK rise. The pulse is gated by a latch that is armed only while CLK
and the run latch are both low, so a CLK rise during an access, or a runt pulse, never opens a
second capture. The run latch is set straight from CLK and cleared at the end of the
self-timed cycle, and its buffered copy ``busy`` starts every internal delay. ACT, which
enables both predecoders, is the NAND of ``busy`` and ``armed_b`` with one inverter after it.
``armed_b`` rises only as the capture pulse that loads the address latches ends, so the
predecoders never decode the address of the last access. The internal delays start from
``busy`` rather than from ACT, so a cycle whose capture pulse never completes still ends.

SAE is an inverter-chain delay from CLK, as the specification names it. The chain runs from
CLK through the run latch, ten inverters with 0.35 to 0.37 um gates (the wake delay, which
gives the header its time to lift the rail before WLEN), and the replica stage, to the SAE window
gate and its taper. The replica stage is one stage of that chain: two stacks sized as the cell's pass gate
and pull-down (0.15/0.13 over 0.60/0.13) discharge a node loaded by a 2 x 3.6 um MIM from the
end of the wake delay, so its delay follows the cell current at the skewed corners. The
replica output also closes WLEN, so the wordline falls a few gates after SAE rises. SAE stays
high for eight more long-gate inverters and a NAND2, then the precharge returns and, three
long-gate inverters and a NAND2 later, the run latch is cleared. Both NAND2 gates also take
the start of their own chain, so each chain returns one gate after its input does. The
replica pull-downs are gated by ``busy``, so the replica node refills as soon as the cycle
ends.

A write uses the same chain without SAE. While WE is captured high, the second replica stack
is held off by a NOR2 of ``run_b`` and ``we_q``, and a PMOS switch adds a second MIM
(2 x 3 um) to the replica node, which lengthens the wordline window for the far cell to flip. WEP rises from the eighth stage of the wake delay, two stages ahead of WLEN, so
the write driver has pulled the bitline most of the way down when the wordline opens. It
falls seven inverters after the replica fires, so it outlasts the wordline at every corner.

The drivers of the lines across the 16 columns are sized for the extracted column, whose
wiring a column carries is listed below with the gate load and the estimate that
``spice/linebuf.spice`` adds across the columns.

=======  ====================  =====================  =================  ====================
Line     wire a column (fF)    gates a column (um)    linebuf estimate   taper in ctrl
                                                      (fF)               W n / p (um)
=======  ====================  =====================  =================  ====================
SAE      5.0                   1.2 NMOS, 1.2 PMOS     10                 0.8/1.2, 1.8/2.7,
                                                                         6/9
WEP      5.9                   1.35 NMOS, 0.3 PMOS    10                 1.5/2.25, 5/7.5
PCH_B    1.4                   2.0 PMOS               10                 3/4.5 from the
                                                                         0.8/0.6 NAND2
WLEN     (estimate only)       0.6 NMOS, 0.6 PMOS     10                 0.3/0.45, 0.5/0.75,
                                                                         2/3
=======  ====================  =====================  =================  ====================

The long-gate stages of the wake, SAE width and done delays are drawn at the least width
(0.15/0.22 um). The delay of such a stage is its own gate charge over its own current, so it
depends on L and hardly on W, while the charge per cycle falls with W. A stage that drives a
gate outside its chain keeps 0.3/0.45 um, so the edges into the WEP gate (eighth wake stage),
the replica and WLEN gates (tenth wake stage) and the NAND2 gates are unchanged, and the first
SAE width stage keeps its width because it loads the replica output. The narrow wake stages
are 0.37 um long, which gives back the delay that the narrower devices and the lighter
``busy`` line lose.

The rail of a far segment runs past the nearer rows to its header slices, on third or fourth
metal above the array (see the column's layout). In the extraction of the column as drawn
now (``signoff run signoff/column.toml --only drc,lvs,pex``, 2026-12-26) VVDD0 carries
11.9 fF of wire a column, VVDD1 12.4 fF, VVDD2 15.3 fF and VVDD3 15.4 fF, so segment 3
carries about 250 fF across the 16 columns on top of its cells; no two rails couple by more
than 2.0 fF. BL and BLB carry 23.5 and 23.8 fF and SO and SOB 8.3 and 8.5 fF.

With the column simulated from its extraction (capacitance only), ``signoff sim
signoff/linebuf.toml access --corner C`` gives the figures below. The wake margin is the
smallest of the eight accesses, and every one of them is the write or read of word 15, whose
segment rail is the heaviest. The access time is the worse of the two reads of word 15, and
the split and the Q margin the smallest of the four reads. The table was made with the
lean ctrl and the earlier sense amplifier, and the figures in parentheses are those of the
same bench before the energy changes described under energy per cycle. The present design
(lean ctrl, and the resized sense amplifier with its 4/0.35 NMOS latch and 0.6 um tail)
gives the row below in the CI run at commit 8e68bf7 (``.ci/run`` on a clean clone,
2026-12-25, extracted column), with no read error and the other segments' HDR_B at 99.88 %
of VDD or more.

======  ===============  ===============  ===============  ===============  ==========  ===========
Corner  access           wake             split at         Q margin         other       read errors
        (ns)             margin           SAE (mV)         (ps)             HDR_B       (bits)
                         (ps)                                               (% of VDD)
======  ===============  ===============  ===============  ===============  ==========  ===========
tt      2.139 (2.073)    203.3 (166.6)    190.7 (190.6)    482.4 (545.0)    99.89       0
ss      3.215 (3.088)    243.1 (175.5)    157.0 (163.9)    373.1 (420.3)    99.91       0
ff      1.656 (1.612)    182.4 (160.8)    202.9 (199.7)    487.5 (551.0)    99.89       0
sf      2.566 (2.476)    336.8 (291.2)    139.9 (155.5)    393.6 (450.0)    99.92       0
fs      2.765 (2.679)    274.5 (244.0)    189.3 (190.3)    631.9 (720.6)    99.89       0
======  ===============  ===============  ===============  ===============  ==========  ===========

===============  =======  =======  =======  =======  =======
CI run           tt       ss       ff       sf       fs
===============  =======  =======  =======  =======  =======
access (ns)      2.128    3.107    1.669    2.505    2.763
wake (ps)        203.3    243.5    182.3    336.9    274.7
split (mV)       209.5    171.3    221.7    155.1    205.6
Q margin (ps)    484.2    467.5    474.1    443.9    625.6
===============  =======  =======  =======  =======  =======

Every row of the specification and of the project on this bench is met at all five corners.
``signoff sim signoff/linebuf.toml second_edge --corner C`` reads all 64 bits back with no
error at tt and ff. It read them all at the five corners before the energy changes, and ss,
sf and fs were not rerun. ``signoff sim signoff/linebuf.toml write_margin --corner C
--samples N`` gives the ``write_left`` figures below (mean minus 3 sigma, extracted column),
against 30 %. The single-bench rows below were made with the lean ctrl and the earlier
sense amplifier. In the CI run at commit 8e68bf7, with the present design and signoff's 50
samples, write_left reads 50.8 %, 50.7 %, 48.0 %, 42.8 % and 52.0 % at tt, ss, ff, sf and fs,
and second_edge and the pattern read every bit with no error at all five corners.

=============================  ======  ======  ======  ======  ======
write_left, m-3s               tt      ss      ff      sf      fs
=============================  ======  ======  ======  ======  ======
before the energy changes, 10  50.8 %  46.6 %  50.1 %  39.9 %  52.2 %
present ctrl, 20 samples               48.4 %          39.9 %
=============================  ======  ======  ======  ======  ======

Before the energy changes, ``signoff sim signoff/linebuf.toml pattern --corner tt`` read all
512 bits back with no error, every read toggles all 16 bits and the rails are held in retention for 39.85 ns
(extracted column). The pattern was not run at the other corners with that ctrl by itself.

The access time at ss is 3.107 ns in the CI run, inside the 4.0 ns limit but above the 2.0 ns
design target,
because the wake delay now waits for the heavier rail. A write cycle at ss clears the run
latch 4.12 ns after CLK and a read 3.82 ns after it (debugging copy of the ``access`` deck
at ss, extracted column, before the energy changes below, which end the cycle earlier), so
the cycle fits the 5 ns clock of the pattern and second_edge
benches.

The figures below come from ``signoff sim signoff/linebuf.toml access --corner C`` and
``signoff sim signoff/linebuf.toml write --corner C`` on the schematic netlists, with the
earlier ctrl and the column's estimated wire loads. Times count
from the CLK crossing at 50 %. The Q margin is the time from the last Q bit within 10 % of its
rail to SAE falling. The wordline-to-SAE time and the Q margin are the smallest of the four
reads, and the time from SAE rising to the wordline falling is the largest. The other-segment figure is the lowest HDR_B of
a segment that is not accessed, over all eight accesses.

======  =========  ==========  ==========  ========  ===========  ===========  ==========
Corner  access     wake        split at    WL to     Q margin     SAE to WL    other HDR_B
        (ns)       margin      SAE (mV)    SAE (ps)  (ps)         falling      (% of VDD)
                   (ps)                                           (ps)
======  =========  ==========  ==========  ========  ===========  ===========  ==========
tt      1.599      275.1       301.1       115       372          144          99.999
ss      2.423      293.5       279.7       188       295          238          99.999
ff      1.213      240.7       298.1       79        387          96           99.998
sf      1.934      301.3       219.7       131       323          181          99.999
fs      2.087      366.9       315.5       150       479          178          99.998
======  =========  ==========  ==========  ========  ===========  ===========  ==========

Every read returns its word and toggles all 16 Q bits at every corner.

The wordline and WEP windows of a write are listed with the write driver. WEP rises 55 ps
(ff) to 134 ps (ss) before the wordline and falls 51 ps (ff) to 113 ps (ss) after it.

Before these changes the same access run with the resized cell gave 2.681 ns, 371.4 ps of
wake margin and 622.7 mV at SAE at ss, and HDR_B of the previous segment fell to -3.8 % of
VDD.

Energy per cycle
----------------

A copy of the power deck had a zero-volt source in series with the VDD pin of every block of
the macro, of every ctrl instance and of the device groups of dout0, and averaged each over
two writes and two reads (40 to 80 ns) at tt with the extracted column. For the earlier ctrl
the copy gave 333.6 uW for VDD and VDDA together, against 331.7 uW over the 320 ns window of
``signoff sim signoff/linebuf.toml power --corner tt``, so the four cycles stand for the whole
run. The table lists the earlier ctrl and dout beside the present ones.

=================================================  ==========  ==========
Supply (uW, tt, split copy of the power deck)      earlier     present
=================================================  ==========  ==========
ctrl, SAE window gate and taper                    18.3        16.8
ctrl, WEP window gates and taper                   18.5        18.4
ctrl, PCH_B window gate and taper                  16.9        14.9
ctrl, WLEN window gate and taper                   9.3         9.0
ctrl, wake, SAE width, write hold and done delays  18.4        13.4
ctrl, capture clock (G, GB and pulse width)        8.1         8.1
ctrl, replica and write load                       6.7         5.2
ctrl, data and WE latches                          4.9         4.9
ctrl, address latches                              1.6         1.6
ctrl, ACT driver                                   4.4         4.5
ctrl, other gates                                  11.1        10.7
ctrl                                               118.1       107.4
dout, 16 bits                                      18.1        15.9
column, 16                                         168.0       166.7
predec, 2                                          10.4        10.2
wl_driver, 16                                      7.8         7.9
segctl, 4                                          1.4         1.4
VDD and VDDA                                       333.6       319.1
=================================================  ==========  ==========

``signoff sim signoff/linebuf.toml power --corner tt`` gives 0.3173 mW with the present ctrl
and dout and the earlier sense amplifier (0.3317 mW before). With the resized sense amplifier
as well, the same run gives 0.2713 mW, which a clean-clone CI run of 2026-12-24 repeated. With
the 4/0.35 NMOS latch and the 0.6 um tail, the CI run at commit 8e68bf7 gives 0.2744 mW.
That is within the specification's 0.3 mW for the macro's own supplies, but keepalive's own
power is not yet in the figure, and the plan's estimate of 0.05 mW for it is more than the
remaining 0.026 mW.

Most of what remains in ctrl is the charge of the lines it drives. The last stages of SAE
(12.8 uW), WEP (14.0 uW), PCH_B (12.1 uW), WLEN (6.0 uW) and ACT (4.5 uW) charge the extracted
wiring and gates of the table above, and each line switches once in a cycle of its kind. In
dout, the 10 fF on each Q takes 5.8 uW of the 15.9 uW, because each output rises on every other
read, and the input inverters, the set inversion and the output pair's own charge take most of
the rest.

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

**The previous segment woke on every segment-changing access.** ACT was set straight from
CLK and enabled both predecoders 180 to 280 ps before the captured address settled at ss, so
the segment of the last access received a full select. Reading word 0 after word 15 at ss,
HDR_B of segment 3 fell to -0.04 V (``access`` at ss, schematic). ACT is now gated by
``armed_b``, which rises as the capture pulse ends. The address now settles 52.9 ps before
ACT rises at ss and 35.4 ps at ff (``decode``), every segment that is not accessed keeps
HDR_B above 99.99 % of VDD, and the wake margin falls from 371 to 278.9 ps at ss (``access``).

**The replica was tuned for the long pass gate.** With the resized cell (0.15/0.13 pass gate,
0.60/0.13 pull-down) and the old replica stacks (0.15/0.40 over 0.30/0.13), SAE rose 410 ps
after the wordline at ss and found 623 mV on the bitlines, and the input pair's kickback then
pulled the higher line down by 0.41 V with the wordline still open. The stacks are now sized
as the cell and the MIM was cut from 3 x 2.7 um to 2 x 2.4 um. A first trial started the
replica from WLEN instead of the end of the wake delay, as the plan suggests. The SAE window
gate and its taper alone take about 400 ps at ss, against 200 ps from WLEN to the wordline,
so that trial fired SAE 600 ps after the wordline with 890 mV. The replica therefore still
starts at the end of the wake delay.

**SAE fell before Q had settled.** SAE was 615 ps wide at ss and Q reached 90 % of its rail
only 56 ps before SAE fell (``access`` at ss, schematic, resized cell). The SAE width now
comes from seven long-gate inverters instead of five, and Q settles 307 ps before SAE
falls at ss.

**WEP ended before the wordline.** The write window and the wordline both ended seven gates
after the replica fired, and WEP fell 30 to 70 ps before the wordline. The write hold is now
seven inverters instead of three, and WEP falls 51 ps (ff) to 113 ps (ss)
after the wordline (``write``).

**The faster replica cut the write window.** Once the replica was retimed for the read, the
wordline window of a write fell to 380 ps at ss and 152 ps at ff, and the far cell flipped
with 30.8 % of the WEP window left at ss and 27.8 % at ff, before mismatch (``write``,
schematic). A write now switches a second MIM onto the replica node through a PMOS, which a
read never sees. A PMOS passes the full precharge to that MIM, and its own 0.5 um PMOS
refills it between accesses (see below for its later sizes), so a long idle
time cannot leave it low and trip the replica
early by charge sharing.

**The cycle did not recover within a 5 ns clock at ss.** With the cell-sized stacks, the
replica pull-downs held the replica node low against its 0.5 um refill PMOS until the end of
the wake delay fell, 0.9 ns after the cycle ended, and the longer SAE chain then had to
return through all its stages before the run latch could be set again. In the second_edge
run at ss the done signal was still low 5 ns after the previous read, so the runt write
that followed set the run latch and lost it as CLK fell, and word 2 kept its old data
(8 bit errors, ``second_edge`` at ss, schematic). The replica pull-downs are now gated by
``busy``, and the last stage of the SAE width chain and of the done delay is a NAND2 that
also takes the start of its chain, so both return one gate after their input.

**The wordline opened before the extracted rail had woken.** On the extracted column
segment 3 carries about 530 fF of rail wiring against 32 fF in the estimate, and its rail
took 735 ps at ss, 803 ps at fs and 563 ps at ff from HDR_B at 10 % to VVDD at 90 % of VDD.
With six stages of wake delay the wake margin was -262 ps at ss (write of word 15,
``access`` at ss, extracted column). The wake delay that each corner needed was 1.62 (ss),
1.50 (fs) and 1.67 (ff) times the delay of the six stages, so the inverter chain already
followed the header across the corners, hot ones included, and it only had to be longer.
It is now ten stages with 0.35 um gates, which gives the margins of the table above.

**WEP could not drive its extracted load.** WEP carries 5.9 fF of wire in each column, and
the 1.5/2.25 driver left it rising slowly to about 0.9 V within a wordline window of about
0.4 ns. BLB came down only to about 0.4 V and the written cell kept its data
(``second_edge`` at tt, 16 bit errors, extracted column). In the ``access`` run at ss the two
writes failed in the same way, so the reads with SLEEP low returned the old words (32 read
errors). The WEP taper is now 1.5/2.25 and 5/7.5 behind a 0.6/1.8 NOR2, the write MIM was
doubled to 2 x 20 um, and WEP starts from the eighth wake stage. The bitline then falls
before the wordline opens and the far cell of word 15 flips 250 ps after the wordline at
ss, with 54.9 % of the WEP window left before mismatch (debugging copy of ``access`` at ss,
extracted column).

**SAE rose slowly and the latch resolved late.** The 3/4.5 SAE driver took about 250 ps
from 10 to 90 % on the extracted lines, and with 13 fF on SO and SOB the sense amplifier
needed about 750 ps from SAE to Q at ss. Q settled 79 ps before SAE fell (``access`` at ss,
extracted column). The taper is now 0.8/1.2, 2.5/3.75 and 8/12, and the SAE width chain has
eight long-gate stages instead of six. The faster SAE edge crosses 50 % earlier, so the
replica MIM grew from 2 x 2.4 um to 2 x 3.6 um to keep about 160 mV at SAE at ss.

**The doubled write load started empty.** The plate of the kit's MIM sits behind a 55 mOhm
resistor inside its subcircuit, so the deck's initial condition on the write load node does
not hold, and the 0.5 um refill PMOS had not refilled the 2 x 20 um MIM by the write 0.5 ns
into ``benches/write_margin.sp``. The replica then fired early and ``write_left`` came to
25.5 % at ss (mean minus 3 sigma of 10 samples, extracted column). The same slow refill would
meet a write that closely follows another write. The refill PMOS is now 2.0 um.

**Narrow delay stages ran early and moved the replica.** The first energy cut drew every
long-gate stage and the write hold chain at 0.15/0.22 um. WLEN then rose 26 ps earlier at tt,
which would take the 160.8 ps wake margin at ff below 150 ps. The first SAE width and write
hold stages load the replica output, and with them narrowed the replica fired earlier, so the
wordline window fell from 273 to 248 ps on a read and from 449 to 417 ps on a write, and WEP
outlasted WLEN by 29 ps less (split copy of the power deck at tt, extracted column). The narrow
wake stages were lengthened to 0.36 um, every stage that loads the replica output or drives a
gate outside its chain keeps 0.3/0.45 um, and the write hold chain keeps its 0.3/0.45 um stages.

**The line drivers were tapered for speed alone.** The 3/4.5 PCH_B driver was reached through
0.6/0.9 and 1.5/2.25 inverters, which took 4.2 uW at tt, and the SAE and WLEN tapers had a
fan-out of about 3 a stage. PCH_B is now driven straight from a 0.8/0.6 NAND2, which takes
2.8 uW, and PCH_B rises 58 ps sooner after the clock at tt. SAE ends in 6/9 behind 1.8/2.7
instead of 8/12 behind 2.5/3.75, and the middle WLEN stage is 0.5/0.75 instead of 0.8/1.2.
The SAE and WLEN tapers now take 16.8 and 9.0 uW instead of 18.3 and 9.3 uW (split copy of the
power deck at tt). The slower SAE edge and the smaller dout output pair cut the Q margin at ss
from 420.3 to 373.1 ps (``access`` at ss, extracted column).

**The write load cost more than the write needed.** Every write discharged the 2 x 20 um
write MIM together with the read MIM, and refilling it took 2.7 uW at tt. The second replica
stack is now held off during a write, so the write window comes from half the read current.
A first trial with 2 x 8 um, half the old charge for half the current, lengthened the write
wordline window at tt from 458 to 581 ps, because the read MIM and the devices on the replica
node now also discharge through one stack and give most of the old window on their own. With
2 x 3 um the window is 465 ps, the refill PMOS is back at 0.5 um, and the replica and write
load take 5.2 uW with the NOR2 instead of 6.7 uW (split copy of the power deck at tt).
One stack carries more mismatch than two, so ``write_left`` at sf came to 39.9 % with a sigma
of 2.8 %, against 42.0 % and 2.1 % with both stacks and the 2 x 20 um load (``write_margin``
at sf, 20 samples, extracted column). The NOR2 adds a gate to ``run_b`` and the lighter
``busy`` line starts ACT sooner, yet at ss the address still settles 54.0 ps before ACT rises
and the stale select peaks at 15.5 mV, against 53.3 ps and 16.0 mV in the decode table
(``decode`` at ss).

**The lighter busy line took wake margin at ff.** With the 0.5 um write-load refill PMOS,
``busy`` carries 1.5 um less gate and the whole chain starts earlier, ACT and the header
included, but the wake margin at ff fell from 158.1 to 154.4 ps, against 160.8 ps before
the energy changes (``access`` at ff, extracted column). The narrow wake stages were
lengthened from 0.36 to 0.37 um, which gives the margins of the table above.

testbenches of the whole macro
==============================


The benches of the whole macro (pattern, access, leak, power, second_edge and powerup)
share their pin drivers (``benches/pins.spice``, kit inverters on a bench supply of their
own) and their stimulus, typed out as PWL sources by ``scripts/stimulus.py``. Each loads
every Q with 10 fF.

Start state
-----------

``scripts/netlist_top.py`` types the start state of the array (``benches/start_state.ic``)
and a closing control block (``benches/start_check.spice``) that every bench with a start
state includes. The array starts in the inverse of the checkerboard that the pattern, the
access and the power bench write first (even words 0xAAAA, odd words 0x5555), so every
write of their first pass flips its cells. The access bench chooses its priming reads
(word 14 or 13) so that Q holds the inverse of each measured word, and its writes store
the inverse of the word held, so every write flips its cells there too. The second_edge
bench writes the inverse of word 2's start state on the first edge, and the second edge
would write the inverse of word 6's.

The cell nodes are named as in the extracted column (``xdut.xcolumn0.xcell0_q``), because
signoff renames the inner nodes of a drawn block only for an instance placed in the deck
itself. The check block finds the first rise of CLK through 0.5 V and stops the run with an
error unless every cell is split by at least 80 % of its segment rail in the direction of
its start state. A cell node that does not exist fails the check as well, since the split
of that cell then keeps the value of -1 set ahead of it. With the schematic column the
names miss, so these benches run on the extracted column only.

Retention supply
----------------

VRET is fed through 100 ohm from the bench's 0.65 V source, as the output impedance of a
small retention regulator, because each rail going to sleep dumps its charge into the pin.
The ``leak`` bench prints what VRET sinks between SLEEP rising and the retention window,
when all four segments go to sleep at once: 690 uA at the peak and 739 fC at ff, 85 C and
1.32 V (``signoff sim signoff/linebuf.toml leak --corner ff``, schematic column). The
retention rails stay within 0.53 mV of VRET in that run.

Sense timing testbench
----------------------

``benches/sense_timing.sp`` holds ctrl's replica timing against the column it serves, in about
a minute a corner. ctrl is driven from CLK through the pin drivers of ``benches/pins.spice`` and
feeds both predecoders, all 16 wordline drivers and the four segment controls. Column 0 is the
drawn column, which signoff simulates from its extraction, and it drives one dout with 10 fF on
Q. Each of the other 15 columns is stood in for by its segment 3 cells, header slice,
precharge, sense amplifier and write driver, on lumped lines that carry the drawn column's
extracted wire on each net, and the floorplan wire of ``scripts/netlist_top.py`` is added on
every line. PCH_B, SAE, WEP, WLEN, the selects and HDR_B3 therefore carry the loads of the
macro, and VVDD3 wakes 64 cells through 16 header slices. The lumped capacitors come from the
extraction of the column as drawn now (2026-12-26) and must be taken again when the column is
redrawn. Left at the values of an earlier drawing, they once moved the split at tt by 5.3 mV.

Row 15 of column 0 holds 0 and the other 15 rows hold 1, so every off pass gate on BLB pulls
against the read. After an idle edge, word 15 is read twice. The first read wakes segment 3
from retention by its select alone, as a read with SLEEP high does. AWAKE3 rises during that
access, so the second read finds the segment awake. The deck stops with an error unless every
cell of column 0 holds 80 % of its rail at the first edge and segment 3 is in retention, then
awake, at the two reads. Both reads must return 0 on Q, and row 15 must keep its 0. The smaller
BLB - BL at the 50 % rise of SAE is the project row ``sense_timing_split`` (at least 100 mV).
The figures below are from ``signoff sim signoff/linebuf.toml sense_timing --corner C`` at
commit 30ca6f5 (extracted column 0, schematic periphery). The last column is the planted fault
``replica_mim_third``, applied in a copy with ``patch -p1`` and ``make netlists``.

======  ==============  ==========  ==========  ====================
Corner  read from       awake read  WL to SAE   with
        retention (mV)  (mV)        (ps)        replica_mim_third
                                                (mV)
======  ==============  ==========  ==========  ====================
tt      237.3           240.1       151.1       111.8
ss      218.6           226.2       252.5       97.2
ff      236.8           237.6       102.8       107.2
sf      186.9           188.5       183.2       74.8
fs      242.4           246.2       191.3       118.8
======  ==============  ==========  ==========  ====================

The figure agrees with the whole macro. At sf on commit 7aa4c3e, ``sense_timing`` read
162.4 mV, and the access testbench's read of word 15 with SLEEP high read 161.6 mV when rerun
at reltol 1e-4 with a 10 ps step (152.2 mV with its own tolerances).

Wake race testbench
-------------------

``benches/wake_race.sp`` wakes segments where the wake is closest to losing its race with
the wordline. It powers the macro up as the datasheet gives it (VDD and VDDA from 1 to 2 ns,
VRET from 4 to 5 ns through 100 ohm, SLEEP high and CLK low), with no initial condition on
any cell, so the cells that are never written sit near their balance point on the 0.65 V
rail. keepalive is its routed netlist on the kit's standard-cell transistors, so each
segment's expiry falls where the macro puts it. SLEEP falls with the clock running at
100 MHz, and the writes of words 12, 13, 0, 1, 2, 4 and 8 follow, the first 23 ns after VRET
is up; those of words 12, 0, 4 and 8 are each segment's first write. Seven reads of words 0
to 2 let segment 3 sleep, and word 12 is read on the edge on which segment 2's keep-alive
expires. After one more read, word 9 is written and eight reads follow, and word 13 is read
on the edge after segment 2's expiry, from a VVDD3 that VVDD2's fall has coupled down.
``post/wake_race.py`` takes each marked access's time from VVDD at 90 % of VDD to the
wordline at 50 %, from whatever level the sleeping rail stands at, and counts the read bits
that are wrong. The project row ``wake_race`` (at least 0 ps) holds the smallest of the six
at tt, ss and ff with 1.32 V and -40 C, where the decode is fastest against a cold header.

``signoff sim signoff/linebuf.toml wake_race --corner C --at vdd=1.32 --at temp=-40``,
2026-12-26, extracted column, gives the margins below (ps), all with every read right.

==========================================  ======  ======  ======
Access                                      tt      ss      ff
==========================================  ======  ======  ======
first write to segment 3 (word 12)          85.3    335.8   233.4
first write to segment 0 (word 0)           212.1   384.1   263.7
first write to segment 1 (word 4)           138.0   389.0   264.5
first write to segment 2 (word 8)           110.3   327.4   234.2
word 12, on the edge segment 2 expires      244.0   254.7   226.8
word 13, one edge after segment 2 expires   239.2   249.8   225.5
==========================================  ======  ======  ======

At tt the first write to segment 3 is the smallest. Its rail took 391 ps from 75 to 90 % of
VDD, against 179 ps on the later read of word 12, once the segment's cells had been written.

A run takes 40 to 60 minutes. The largest step is 20 ps: in a copy of the first 53 ns at ss
(the first writes to segments 3 and 2) the margins were 335.8 and 349.6 ps at 20 ps, 334.3 and
348.5 ps at 10 ps, and 332.6 and 347.0 ps at 5 ps.

Cost of the pattern testbench
-----------------------------

Each lever was measured at tt on a copy of the deck that signoff wrote at commit 7aa4c3e,
with other simulations sharing the machine, so the CPU times hold to about 5 %. Every copy was
compared with the reference at the 32 strobes, for Q and all 512 cells, and at Q's 50 %
crossings. "Same" means 512 bits, no error and 16 toggles.

==================================  ========  ================  ==========  ================
Lever                               CPU (s)   time points       figures     strobes, Q and
                                              (rejected)                    cells / Q edges
==================================  ========  ================  ==========  ================
reference                           1187      11160 (2231)      same        
maximum step 1 ns                   1152      10211 (2289)      same        0.10/0.04 mV,
                                                                            -4.6 ps
trtol 14                            1029      8424 (1255)       same        0.19/0.88 mV,
                                                                            +33 ps
8 retention cycles, 1 trailing      1230      10799 (2226)      hold        0.06/0.25 mV,
                                                                29.85 ns    3 ps
chgtol 1e-13                        884       6116 (1)          same at tt  0.15/2.3 mV,
                                                                            +29 ps
KLU (built)                         1020      11160 (2231)      identical   bit-exact
==================================  ========  ================  ==========  ================

Saved nodes and the keepalive co-simulation cost nothing measurable. The stimulus has four
breakpoint times a cycle, the ends of the 50 ps CLK ramps, and no variant on them was run. KLU
takes the same steps as the sparse solver and cuts the factor time from 192 to 53 s, so the
deck takes it alone. With KLU at commit 30ca6f5 the pattern reads 512 bits at every corner in
13.8 to 15.8 minutes a corner on a shared machine.

Retention current by supply
---------------------------

The same ``leak`` run gives the macro's currents below, awake with the clock stopped
(active idle) and in retention.

=============================  ===============  ===============
Supply (uA, ff, 85 C, 1.32 V)  active idle      retention
=============================  ===============  ===============
VDD (bitlines, periphery)      1.253            1.271
VDDA (headers, array wells)    0.502            0.029
VRET                           -0.010           0.147
total                          1.755            1.447
=============================  ===============  ===============

The specification's retention ratio counts VDDA and the VRET current it sources: 35.1 %.
The periphery on VDD is not power-gated, so the whole macro keeps 82.5 % of its idle
current in retention. Of the VDD current, the 256 off pass gates on precharged bitlines
take about 0.14 uA (0.53 nA each, ``cell_leak``), against 1.22 uA before the cell was
resized. The project row ``macro_retention_current`` holds the total at ff to 1.6 uA.

Design failures
---------------

**The wake race was lost at 1.32 V and -40 C.** No testbench woke a segment from power-up
with cells never written, or as its neighbour went to sleep: every macro testbench started
from an initial condition, and the access testbench read only after 25 ns of settled
retention. ``wake_race`` on the earlier column at ss, 1.32 V and -40 C gave -236.5 ps on the
first write to segment 3, -69.7 ps to segment 1 and -262.1 ps to segment 2, and -39.3 ps on
the read of word 13 one edge after segment 2's expiry, from VVDD3 at 0.585 V (2026-12-26,
extracted column). There were three causes. VVDD2 and VVDD3 ran side by side on second
metal for some 50 um, and VVDD3 carried 33.2 fF of wire a column, 17.9 fF of it to VDDA and
10.3 fF to VVDD2, so the rail took 520 to 720 ps from 75 to 90 % of VDD on the first writes
at ss.
Segment 2's fall to VRET coupled the sleeping VVDD3 down. And never-written cells near their
balance point draw current through both inverters while the rail climbs. Three levers were
measured at ss on a copy of the first 53 ns of the testbench (the first writes to segments 3
and 2, -238.6 and -238.9 ps):

* header slices 1.5 times wider (0.225 um) in the extracted netlist: -211.1 and -216.4 ps,
  while a wider slice leaks more in retention (a DC run of one device at ff, 85 C: 1.02 nA
  off at 0.30 um against 0.44 nA at 0.15 um);
* a header of two 0.6 um devices in series: a DC run of one device gave 0.70 nA off at ff,
  85 C against 0.44 nA for the slice, and 50.7 uA on at ss, -40 C against 38.6 uA (rail at
  0.9 V), no better a ratio of on to off current than the minimum slice, so it was not
  simulated in the macro;
* the capacitance of VVDD2 and VVDD3 to the fixed rails scaled by 0.4 and their coupling set
  to 1 fF in the extracted netlist: +99.1 and +454.0 ps.

The third was built. VVDD1 to VVDD3 leave second metal at the foot of the array and climb on
third (VVDD1, VVDD2) and fourth metal (VVDD3) to pads at their own rows. In the extraction
VVDD3 carries 15.4 fF and VVDD2 15.3 fF, and no two rails couple by more than 2.0 fF. The
same copy then gave +334.3 and +348.5 ps, and the testbench itself the margins of the table
under the wake race testbench.

**The segment woke at the start of the sense timing testbench.** From ``uic`` the inner
nodes of the segment controls start at 0 V, so HDR_B3 fell for 0.3 ns. VVDD3 rose to 0.80 V and
was still 0.70 V at the first read, 50 mV above VRET. The deck now sets those inner nodes by
``.ic`` to their idle state. The rail then reads 0.62 V at the first read at tt, because the
wordline drivers and predecoders still glitch for about 150 ps after the start, and a lower
rail only makes the read from retention weaker.

**The half-length replica MIM stopped being a bug.** With the column redrawn 1.78 um shorter
and the sense amplifier isolated from the bitlines, the split at SAE at sf grew from 162.4 to
186.9 mV, and with the MIM at half length ``sense_timing_split`` still read 107.4 mV at sf, so
the planted fault was not caught. The fault now draws the MIM 1.2 um long, a third of its
length and near the kit's 1.14 um minimum, which reads 74.8 mV at sf and 97.2 mV at ss.

**chgtol at ten times its default read 96 wrong bits at ff.** With chgtol at 1e-13 the pattern
took 45 % fewer time points and matched the reference at tt within 2.3 mV at every strobe. At
ff it returned all zeros for words 0, 4, 8, 11, 12 and 15 of both passes, while the default
tolerance read all 512 bits. The deck keeps the default chgtol and takes KLU only, and trtol,
which loosens the same truncation check, was left at its default too.

**The write bench stopped before WEP fell.** ``benches/write_margin.sp`` ran to 3.7 ns and
read the cells at 3.65 ns. At ss with the extracted column, WEP falls 3.51 to 3.73 ns into
the run (50 samples), so in the clean-clone sign-off run sample 40 at ss never saw WEP fall
and gave no value. The bench now runs to 5 ns and reads the cells at 4.95 ns, after every
window has closed. ``signoff sim signoff/linebuf.toml write_margin --corner ss --samples
50`` then gives values for all 50 samples, with ``write_left`` at 44.4 % (mean minus 3
sigma) against 30 %.

**The power-up bench did not finish at ss.** With every supply at 0 V and the leakage of
-40 C, the nodes of the macro are held so weakly that ngspice's time step collapsed before
the supplies began to rise: 0.7 ns of the run took more than 6 minutes at ss, while tt, ff,
sf and fs finish the whole 30 ns in about 40 s. ``benches/powerup.sp`` now sets
``rshunt=1e12``, 1 Tohm from every node to ground, whose time constant on a 1 fF node is
1 ms against the 30 ns of the run. The run at ss now takes 48 s, and the four figures at tt
are unchanged to the printed digits (``signoff sim signoff/linebuf.toml powerup --corner
ss,tt``).

**The column benches drove SAE from an old share of the driver.** ``sa_offset.sp`` and
``column_read.sp`` drove SAE through a 0.2/0.3 um inverter, one sixteenth of the first 3/4.5
um SAE driver, while ctrl now ends in 6/9 um. Both now use 0.375/0.5625 um. The faster edge
moves the offset sigma at ff from 10.38 mV (clean-clone CI run of 2026-12-24 23:50 UTC) to 10.86 mV
(``signoff sim signoff/linebuf.toml sa_offset --corner ff --samples 50``), and the bitline
split at the SAE rise to 511.4, 289.8, 710.8, 338.6 and 412.8 mV at tt, ss, ff, sf and fs
(``signoff sim signoff/column.toml column_read``), since SAE crosses 50 % earlier. The
offset at the other corners was not rerun with the new share.

**The offset ramp was narrower than the extracted offset.** ``benches/sa_offset.sp`` swept
the bitline differential over +-30 mV. On the extracted column the offset sigma is about 12
mV, so 14 of 250 samples in the sign-off run had decided before the second SAE pulse and
gave no value, which leaves the widest offsets out of the sigma. The ramp now spans +-60 mV
(about 5 sigma) in 48 steps of 2.5 mV. ``signoff sim signoff/linebuf.toml sa_offset
--corner tt --samples 30`` gives a value for every sample: mean -3.5 mV, sigma 12.0 mV,
from -40.7 to 14.9 mV, against the stretch limit of 10 mV. The schematic column gave 6.1 to
7.3 mV of sigma (above). That run had the input-pair drain resets, which set most of the
difference and were then removed (see "The drain resets set the extracted offset" above).

Supply and temperature crossings
--------------------------------

Each block's shortest testbench was also run where supply and temperature pull against the
process corner: the slow process at 1.32 V and -40 C, the fast process at 1.08 V and 85 C,
and the typical process at 1.08 V and 85 C, with ``signoff sim signoff/linebuf.toml BENCH
--corner C --at vdd=V --at temp=T`` on the extracted column (``column_read`` with
``signoff/column.toml``), 2026-12-24, with the resized sense amplifier and the lean ctrl.
write_left is mean minus 3 sigma of 10 samples and sa_offset the sigma of 20.

=====================  ==============  ===============  ===============  ===============
Row                    Limit           ss 1.32 V -40 C  ff 1.08 V 85 C   tt 1.08 V 85 C
=====================  ==============  ===============  ===============  ===============
read_access            <= 4.0 ns       1.896            2.158            2.661
wake_before_wordline   >= 0 ps         70.8             367.3            382.5
sense_split            >= 100 mV       249.1            188.6            188.5
sense_hold             >= 150 ps       473.8            644.7            725.5
idle_headers           >= 90 %         99.88            99.90            99.89
access_read_errors     0 bits          0                0                0
second_edge_errors     0 bits          0                0                0
write_left             >= 30 %         52.9             47.9             50.3
sa_offset (stretch)    <= 10 mV        7.39             8.48             7.66
bitline_split          >= 100 mV       604.8            507.4            420.7
=====================  ==============  ===============  ===============  ===============

The table was made before the NMOS latch went to 0.35 um and the tail to 0.6 um (see "The
offset at ff missed the stretch limit" under the energy and offset of the extracted column),
and the crossings have not been rerun with that sense amplifier.

The decode bench at the same points gives the address 28.0 ps (ss), 50.4 ps (ff) and
51.3 ps (tt) ahead of ACT, and a stale select below 22.1 mV. The earlier runs of
``cell_leak``, ``snm_read`` and ``snm_hold`` (30 samples) met their rows at the three points,
except the one-cell retention split, which the specification states at ff and 1.32 V. It
reads 52.5 % at ff, 1.08 V and 60.6 % at tt, 1.08 V, 85 C, because the active-idle current
falls with VDD while the current at 0.65 V does not, and it stays on the pending list.

The wake at 1.32 V and -40 C is the closest race of all, because the decode and the wordline
speed up with VDD while the header has to lift the rail further from 0.65 V. It has its own
testbench and row (see the wake race testbench under the testbenches of the whole macro).

After the changes for the power row (the lighter WEP and dout drivers, the bitline isolation
and the lighter precharge and resets), the testbenches of the changed blocks were run again at
the three crossings, 2026-12-25, extracted column: ``sense_timing``, ``sa_offset`` with 20
samples and ``write_margin`` with 10 (``signoff sim signoff/linebuf.toml BENCH --corner C --at
vdd=V --at temp=T``) and ``column_read`` (``signoff/column.toml``).

=====================  ==============  ===============  ===============  ===============
Row                    Limit           ss 1.32 V -40 C  ff 1.08 V 85 C   tt 1.08 V 85 C
=====================  ==============  ===============  ===============  ===============
sense_timing_split     >= 100 mV       265.9            198.4            213.9
sa_offset (stretch)    <= 10 mV        4.96             5.09             4.96
write_left             >= 30 %         51.2             45.9             48.9
bitline_split          >= 100 mV       577.6            485.7            391.3
=====================  ==============  ===============  ===============  ===============

The access, decode, one-cell leakage and SNM testbenches were not rerun at the crossings after
these changes. After the segment rails moved to third and fourth metal (2026-12-26), ``access``
was run at ss, 1.08 V and 85 C, the crossing closest to the access limit: 3.479 ns of read
access, 630.5 ps of wake margin, 200.7 mV of split at SAE, 614.7 ps of sense hold and no read
error (extracted column).

The replica's MIM was run at its cap corner against the opposite MOS corner by copies of the
``access`` deck with the cornerCAP section edited. With the slow MOS corner and the smallest
MIM (cap_bcs, 1.08 V, -40 C) SAE comes earliest: 145.2 mV of split at SAE, 2.969 ns of access,
580.4 ps of sense hold and no read error. With the fast MOS corner and the largest MIM
(cap_wcs, 1.32 V, 85 C) SAE comes latest: 269.7 mV, 1.627 ns, 539.2 ps and no read error.

power of the macro as built
===========================

The power row counts every top-level wire and keepalive as routed. ``scripts/netlist_top.py``
puts the floorplan's wire on every net across the columns: 8 fF on each wordline, 10 fF on
PCH_B, SAE, WEP, WLEN, ACT and each HDR_B, S and R line, and 5 fF on each DW and DWB line.
S, R, ACT, DW and DWB had none before. With those wires and the unplaced keepalive,
``signoff sim signoff/linebuf.toml power --corner tt`` read 0.3066 mW against the
specification's 0.3 mW and the 0.2970 mW of the lighter netlist. With keepalive as first
routed (55.4 uW alone, see the keep-alive controller) it came to about 0.33 mW.

Breakdown
---------

A copy of the power testbench had a zero-volt source in series with the supply of each group
of blocks, of each group of ctrl's gates and of each kind of device in the 16 extracted columns
(gate on PCH_B, on SAE or the sense amplifier's own nets, on WEP or the write driver's nets).
Each is averaged over the testbench's 320 ns window at tt, with the wires above and the
unplaced keepalive (0.3066 mW in all, at commit 7aa4c3e).

==============================================  ==========
Supply and group (uW)                           tt
==============================================  ==========
VDD, columns: precharge (written and read       63.2
lines refilled)
VDD, columns: sense amplifiers                  48.1
VDD, columns: write drivers                     6.3
VDD, ctrl: WEP gates and taper                  18.5
VDD, ctrl: PCH_B gate and driver                14.9
VDD, ctrl: SAE gates and taper                  14.4
VDD, ctrl: run latch, busy and ACT              14.2
VDD, ctrl: data and WE latches, DW and DWB      10.7
VDD, ctrl: capture clock                        10.3
VDD, ctrl: WLEN gates and taper                 9.1
VDD, ctrl: SAE width, write hold, done delays   9.0
VDD, ctrl: replica and write load               5.2
VDD, ctrl: wake delay                           4.3
VDD, ctrl: address latches                      1.3
VDD, dout                                       14.8
VDD, predecoders (S and R lines)                12.3
VDD, wordline drivers                           7.7
VDD, segment control                            1.8
VDDA, headers and cells                         8.9
VRET                                            0 (it sinks)
keepalive, on its own supply                    31.8
total                                           306.6
==============================================  ==========

Per access the precharge refills 0.85 pJ after a write, one line of each column from 0 V, and
about 0.46 pJ after a read. In a read at tt (a copy of the power testbench saving column 0)
the line that the cell discharges is at 1.04 V when SAE rises and falls to 0.56 V before the
precharge returns, and the other line falls from 1.23 to 0.99 V. About 0.4 V of that on the
low line is the cell, which goes on discharging until the wordline closes 170 ps after SAE,
and the rest, on both lines, is the input pair's gate-to-channel charge, drawn from the
floating lines as the tail turns on. The final stages of the line drivers (``xwep2``,
``xpch3``, ``xsae3``, ``xact``) took 14.1, 12.0, 10.5 and 5.9 uW in a copy with each gate on a
source of its own: most of ctrl's power is the charge of the lines that it drives across the
columns, 83 fF for PCH_B, 146 fF for SAE and about 200 fF for WEP.

Levers
------

Each lever was measured in a copy of the power testbench before it was built. The short
copies average over 40 to 80 ns (two writes and two reads), which reads about 2 % above the
whole window but ranks the levers alike. All are at tt on the extracted column.

======================================================  ==========  =======================
Lever                                                   change      state
                                                        (uW)
======================================================  ==========  =======================
keepalive routed with no clock tree, no hold or port    -22 (on     built
buffers (keepalive alone, 55.4 to 33.6 uW)              routed)
wordline closed two gates sooner by a NOR2 on the       -4.9        not built (see below)
replica output (whole window)
WEP taper 3.5/5.25 um behind a 1.2 um NOR2 (short)      -2.4        built
dout output pair 0.9/0.45 um, input inverters           -1.3        built
0.45/0.3 um (short)
bitline isolation switches in the sense amplifier,      -9.0        built
0.6/0.13 um PMOS gated by SAE (short)
precharge 0.6/0.6/0.3 um, sense amplifier resets        -2.1        built
0.25/0.25/0.15 um (short)
shared last-access register in keepalive (alone)        -2.5        not built (hold buffer)
======================================================  ==========  =======================

With every built lever the power row reads 0.2942 mW at tt, keepalive 0.0334 mW of it (CI run
at 2d8b974), met against the specification's 0.3 mW. The project's ``power_budget`` of
0.27 mW is missed by 24 uW after these attempts and stays on the pending list. With the
segment rails on third and fourth metal it reads 0.2935 mW (CI run at 2c7d28a). What remains
is mostly line charge: the write bitlines (about 40 uW of the
precharge's 60.6 uW), ctrl's lines across the columns (the final drivers of WEP, SAE, PCH_B
and ACT) and keepalive's flops and clock gates, which are near the floor of the kit's cells.
Only shorter lines, from a denser cell or a smaller array pitch, would cut the first two. The
datasheet gives the breakdown of the built design.

Design failures
---------------

**The early wordline close left no window on a read from retention.** Closing the wordline
window from the replica output through a NOR2, two gates sooner than through ``rep_b`` and
a NAND3, cut 4.9 uW, and in the power testbench the wordline fell 70 ps after SAE instead of
170 ps with 8 mV more split. But the window then lasts the replica delay less one gate. In
the access testbench's read of word 15 from retention with SLEEP high, the replica fired
about 200 ps after the wake delay ended, the NOR2's slow rising output was cut off, and
WL15 reached only 0.24 V at tt, and the testbench found no rise of WL15 there at any of the
five corners (``signoff sim signoff/linebuf.toml access``, extracted column). The change was reverted, since a window shorter than the old one by two
gates leaves no margin for a fast replica.

layout rule check
=================

``layout/rules.py`` measures two groups of rules from the kit's "SG13G2 Layout Rules"
(Rev. 0.4) on a GDS, beside the sign-off's own DRC. It is run as
``python3 layout/rules.py build/gds/column.gds`` (``make rules``), takes the single top
cell unless ``--top`` names one, and prints one figure a line.

====================================  ===========  ===============================================
Figure                                Rule         What is counted
====================================  ===========  ===============================================
``lu_b_violations``                   LU.b         N+ parts more than 20 um from a substrate tie
``lu_b_worst_um``                     LU.b         largest distance from N+ to a tie (um)
``metal1_wide_space_violations``      M1.e         Metal1 spaces under 0.22 um
``metal1_10um_space_violations``      M1.f         Metal1 spaces under 0.60 um
``metal2_5_wide_space_violations``    Mn.e         Metal2 to Metal5 spaces under 0.24 um
``metal2_5_10um_space_violations``    Mn.f         Metal2 to Metal5 spaces under 0.60 um
``topmetal2_wide_space_violations``   TM2.bR       TopMetal2 spaces under 5.0 um
====================================  ===========  ===============================================

The spacing rules apply beside a line wider than 0.3 um (M1.e), 0.39 um (Mn.e), 10 um
(M1.f, Mn.f) or 5 um (TM2.bR), over a parallel run of more than 1 um, 10 um and 50 um
respectively. Each violation is also printed as a line of text with the rule, the layer, the
space, the run and its place in um. The script exits with a message and a non-zero status
when the GDS is missing or cannot be read, when there is no top cell or several without
``--top``, when the kit's layer map cannot be read or lacks a layer, and when the cell is
empty or has nothing on the layers checked.

Layers and derived areas
------------------------

Layer numbers are read by name from the kit's layer map ``sg13g2.lyp`` under
``$PDK_ROOT/ihp-sg13g2``. The kit can be changed with ``--kit``, since ``$PDK`` can name
another kit on a shared machine. The areas follow the layer definitions of the rules
document, which derives the n+ implant as everything outside pSD and nSD:block, and PWell
as everything outside NWell and PWell:block.

=================  ==========================================================
Area               Derived as
=================  ==========================================================
N+                 Activ under nSD, or under neither pSD nor nSD:block
P+                 Activ under pSD that is not N+
checked N+         N+ outside NWell and PWell:block
substrate tie      P+ outside NWell and PWell:block
wide line          metal that survives shrinking by half the width limit
=================  ==========================================================

LU.b is measured on every part of an N+ area, so a long N+ strip tied at one end fails
where it runs past 20 um, even though the strip as a whole touches the reach of a tie. The
reach is the Minkowski sum of the ties with a 256-sided polygon inscribed in the 20 um
circle. Distances are therefore Euclidean to within about 2 nm, and the error lies on the
side of a violation. The worst distance is found by bisecting on the reach to one database
unit. It is left out when there is no N+ outside a well or no tie at all, so that a row on
it fails rather than passing on nothing. The 1 nm cut that the kit makes along DigiSub
edges and the isolated PWell over nBuLay are not treated apart, because the column uses
neither.

For the spacing rules, a line of exactly the width limit is not wide, because shrinking
by half the limit removes it. Only the sides of a wide part that lie on the metal's outline
are checked, against every metal edge that faces them, including edges of the same shape
(a notch). The parallel run is the length over which the two edges face each other, and it
must exceed the limit by at least one database unit. A space of exactly the limit passes.
TopMetal2 sides inside IND are skipped, as the rule's note asks. Edge pairs that overlap
are merged into one violation.

Tests
-----

``tests/test_rules.py`` draws small layouts with the klayout module and runs the script
on them. For LU.b it covers a clean case with a known worst distance, a far N+, an N+
exactly 20 um from a tie and one 20.05 um away, a diagonal at 19.92 and 20.08 um (which
catches a Manhattan or square reach), a long strip tied at one end and at both ends, two N+
areas at unequal distances drawn in both orders, and the areas that are not N+ or not ties
(N+ in NWell, P+ in NWell, Activ under nSD:block or PWell:block, nSD over pSD). For the
spacing rules it covers the limit space (0.22 um passes and 0.215 um fails beside a 0.31 um
line), a 0.30 um line beside 0.21 um that must pass, a run of exactly 1 um against 1.05 um,
runs that end past the wide line, a short wide part, a line end, a notch, either side of
the wide line, every layer from Metal2 to Metal5 at 0.235 and 0.24 um, the 10 um rules and
TopMetal2 at their limits, and IND. A missing file, garbled and truncated GDS data, an empty
file, no top cell, several top cells, an empty cell, a wrong kit (``nokit``) and a broken
layer map must each fail with no figure printed.

One case is a listed miss (xfail). An N+ corner exactly 20 um from a tie corner on a
diagonal leaves a sliver of about 2 nm outside the inscribed polygon and is counted as a
violation.

No results on the column are given yet. This worktree holds no ``build/gds/column.gds``,
so ``make rules`` fails until ``layout/column.py`` has drawn it.

column layout
=============

The column is drawn by ``layout/column.py``, which places the kit's sg13_lv PCells for every
device of ``spice/column.spice`` and draws its own wires, vias, taps and labels. ``make
layout`` writes ``build/gds/column.gds`` and ``make png`` draws ``doc/column_layout.png``
from it. No W/L of a leaf cell was changed, and every device is drawn with the fingers of
its schematic. The 0.15 um devices are the PCell's dog-bone form.

Floorplan
---------

The 16 bitcells are stacked at a row pitch of 4.21 um, row 0 at the bottom. Below the array
the periphery follows from top to bottom:

* the four header slices, one a row, each with its drain on its own segment track;
* the write driver's pull-down half (MDBL, MDBLB, MFOOT and the WEP inverter's NMOS);
* the VDD n-well with the precharge, the write driver's pull-up half, the two isolation
  switches, the SAE line with the output resets and equalizer in one row under it, and the
  PMOS latch;
* the NMOS latch, the input pair and the tail.

The column pitch is 4.35 um and the column is 108.65 um tall. PCell wells overhang the
edges by 0.16 um, so the drawn box is 4.67 x 108.65 um (507.4 um2, signoff's
column.area_um2, ``signoff run signoff/column.toml``), and 16 abutted columns take 69.6 x
108.65 um. Before the isolation switches the column was 110.43 um tall (515.7 um2). Moving
the output equalizer into the reset row removed a second SAE line and one VDD rail, which
more than paid for the switches' row.

==========  ========================================================================
Layer       Use
==========  ========================================================================
Metal1      device wiring, the cell rails (VVDD, VDDA), WL, HDR_B, PCH_B, WEP, SAE and
            the tie rails, all of them from edge to edge
Metal2      vertical tracks: BL and BLB at the edges, VSS in the middle of the array,
            VDDA beside the bitlines, VVDD0 up to its rows, VVDD1 to VVDD3 from their
            headers to the array's foot and as pads at their own rows; in the periphery
            the local nets
Metal3      VVDD0 to VVDD3 across the column at the headers; VVDD1 and VVDD2 up the
            array from its foot to their rows
Metal4      VVDD3 up the array from its foot to its rows; the SAE drop from the reset
            devices to the tail, and an idle mirror of it on the SOB side
==========  ========================================================================

Every port is labelled on metal in the top cell. WL, HDR_B, PCH_B, SAE, WEP, VDD, VDDA
and VSS run across the column, so the neighbours join. VDD is drawn in four rails and VSS
in three, each across the column, and the configuration declares both as joined by the
level above, where the rails are strapped at the array edge. Three abutted copies of the
column (normal, mirrored, normal) were checked with the kit's ``run_drc.py`` (maximal rule
set, no density) in a throwaway GDS outside the repository, with no error, last on
2026-12-26 with VVDD1 to VVDD3 on third and fourth metal.

Bitcell and bitlines
--------------------

The cell is drawn as a left half and its mirror image, BL at the left edge and BLB at the
right. Only the two cross-coupling lines differ, since two mirrored lines would cross: the
left gate takes QB on the upper line and the right gate takes Q on the lower one. Odd rows
are placed mirrored, so over the column each storage node and each bitline sees both
lines equally often. Every cell has its own substrate tie under the pull-downs and its own
n-well tie on VDDA at the top.

BL and BLB run straight on Metal2 from row 15 to the isolation switches, and IN_BL and
IN_BLB continue in the same tracks to the input pair. Each switch is a turned 0.6/0.13 um
PMOS with the bitline on its upper strip, gated through a poly contact on the SAE line, and
the BLB switch is its mirror image. The precharge, write driver and sense amplifier devices
hang on the lines in mirrored pairs. The WEP track beside BL has an idle copy beside BLB,
since without it BL carried 1.55 fF to WEP against 0.04 fF on BLB. The extracted wire is
23.30 fF on BL, 23.45 fF on BLB, 4.36 fF on IN_BL and 4.33 fF on IN_BLB (``signoff extract
signoff/column.toml column``, 27.35 and 27.14 fF on the lines before the switches).

Matching in the sense amplifier
-------------------------------

The input pair, the NMOS latch and the PMOS latch are each a vertical stack in ABBA order,
all devices turned the same way, with the gates horizontal. MINL, MINR, MNL and MNR are
drawn as two PCells of one 2 um finger each (4u, ng=2 in all) and MPL and MPR as two
PCells of one 0.75 um finger (1.5u, ng=2). The left member of each pair takes its gate
contacts at the left and the right member at the right, and the drain and source tracks
sit over the stack in mirrored places. The drain track of each side (BL_DRAIN, BLB_DRAIN)
is placed on the other side, so each output track runs beside the drain of its own side.
The SAE drop runs on Metal4 at the left, and an idle Metal4 copy of it, tied to SAE at its
top only, runs at the right, so both halves couple to SAE alike. The NMOS latch and the input pair follow each other
in one column of fingers, with a 2/0.25 dummy finger at each of its two outer ends and
every terminal of the dummies on VSS. The dummies are in ``xschem/sense_amp.sch`` as MDUM1
and MDUM2, and the LVS drops them on both sides as shorted devices. The inner members' gate
tracks (IN_BLB, and SOB at the PMOS latch) are drawn as long as the outer members', so IN_BL
and IN_BLB carry the same wire.

Wells and ties
--------------

The array and the header slices sit in VDDA n-well, which reaches down to the last header's
PCell well, 6.52 um below row 0. The
periphery PMOS sit in one VDD n-well that starts 5.34 um further down, beyond the 1.8 um
that NW.b1 asks between wells of different nets. Substrate ties sit in every cell and in
four rails across the periphery, so no N+ area is more than about 9 um from a tie (LU.b
asks 20 um). The kit's deck checks LU.b and passes.

Results
-------

Figures from ``signoff run signoff/column.toml``, which ended in SIGNOFF PASS. The
bitline split is simulated on the extracted layout (capacitance only) with
``benches/column_read.sp``: row 15 holds 0 against 15 rows of 1, the controls come through
one-sixteenth shares of the drivers in ctrl and wl_driver, the outputs carry the input
stage of dout, and SAE rises 350 ps after the wordline crosses 50 % at tt (343.2 ps at tt,
371.8 ps at ss, 326.9 ps at ff from the same fixed edges).

=================  ==============  =======  =======  =======  =======  =======
Check or row       Limit           tt       ss       ff       sf       fs
=================  ==============  =======  =======  =======  =======  =======
DRC, kit deck      0 errors        0
LVS                match           matched
bitline_split      >= 100 mV       539.4    309.8    741.4    356.0    440.5
=================  ==============  =======  =======  =======  =======  =======

The run was made by hand with the isolation switches on 2026-12-25 (SIGNOFF PASS). Before
the switches the CI run at 9607d40 gave 505.7, 285.0, 705.5, 334.9 and 406.2 mV. The split
grew from 497.9 mV (tt) and 304.1 mV (ss) when the input pair went from 8 to 4 um, and again
with the switches, since the bitline carries less of the SA's gate.

Antenna and density rules were not run. The layout fault
``tests/faults/bl_via_missing.patch`` drops the input pair's vias from IN_BL and is caught
by the LVS.

The column's estimated wire capacitors (8 fF on each bitline and 2 fF on each VVDD) were
removed from ``spice/column.spice`` in favour of the extraction, since the LVS refuses
ideal elements.

Design failures
---------------

**The header rows' well ties touched the PMOS implant.** The first header rows placed the
VDDA tie 0.2 um above each header, inside the device's pSD, which left pSD slivers of
0.025 um (pSD.e, pSD.f). The headers moved 0.2 um down, to 0.4 um from the tie.

**A notch between the gate fingers.** The first gate contact of the turned two-finger
devices joined the fingers with a 0.13 um poly bar, leaving 0.04 um notches beside the
contact pad (Gat.b). The bar is now as wide as the pad.

**The VDD well was too close to the last substrate tie.** The tie rail under the WEP
inverter's NMOS sat 0.19 um from the VDD well, against 0.24 um (NW.f). The well and
everything below it were moved 50 nm down.

**The read testbench opened the wrong row.** The first ``column_read.sp`` connected its
wordline to the last port of the column, which is WL0, since the port order runs WL15
to WL0. It read a cell holding 1 and reported -589 mV. The wordline is now on the first
port.

**The first isolation row left pSD notches and a tie too close to the implant.** The pSD
fill stopped 0.15 um under the reset row, above the PCells' own implant edges, which lie
0.225 and 0.275 um under their active. That left notches under 0.31 um (pSD.b), and the
rail's tie sat 0.025 um from the equalizer's implant, where pSD.d1 asks 0.03 um. The fill now
reaches the lowest PCell edge and the rail is 0.06 um lower.

**Abutted columns left an n-well notch under the last header.** The segment 3 header's PCell
well reaches 0.16 um below the drawn VDDA well over x = 2.64 to 4.13 um, so two columns
mirrored at the BLB edge left a 0.44 um gap against the 0.62 um of NW.b. A single column
passes, so only the three-copy check found it, and the notch was there before the switches
too. The drawn well now reaches the bottom of the PCell's well.

**The ABBA stacks gave IN_BL more wire than IN_BLB.** The outer members take their gates at
the stack ends, so the IN_BL track ran 1.14 um further down, and the SO gate track 1.14 um
further up beside it: 4.36 fF on IN_BL against 4.05 fF on IN_BLB, and 2.23 fF to SO against
2.04 fF to SOB. On a floating input such a difference counts about four times as much as on
a bitline. The inner tracks are now drawn as long, giving 4.36 and 4.33 fF, and the offset
without mismatch moved from -0.91/-2.89/-3.53 to +1.61/-0.40/+1.53 mV (tt/ss/ff).

**Via pads on narrow source and drain pads.** A 0.29 um Metal1 pad on a 0.16 um device
pad came to 0.086 um2, under M1.d. The pads of vias to a track are now 0.29 x 0.32 um,
long along the pad.

read-failure model
==================

``model/read_failure.py`` holds the equations and ``model/bench.py`` the testbench, one
command bench (``model``) that lists the column and every block of a read. At each corner it
makes its own simulations from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the column is
the extracted one and ctrl, the decoders, segment control and dout are schematic.

================  =============================================================  ==========
Deck              What it gives the model                                        Analysis
================  =============================================================  ==========
``read.sp``       one read of word 15 from retention with SLEEP high: the time   tran
                  from WL15 at 50 % to SAE at 50 %, the wordline's 10-90 %
                  rise, the mean VVDD3 over that window, and the split of all
                  16 columns at SAE
``column.sp``     read current against line voltage (VDD to VDD - 0.6 V) and     dc, ac,
                  wordline voltage, for a stored 0 and a stored 1, with row 15's  noise
                  segment on the rail of the read; the line capacitance at
                  VDD - 0.1 V by AC at 10 MHz; the differential noise of the
                  floating lines under the precharge by .noise (sparse solver)
``sample_N.sp``   20 samples on the mismatch twin of the corner's MOS section,    dc, tran
                  seeds 1001 to 1020: row 15's read current at VDD - 0.1 V, and
                  the offset by six bisected SAE decisions over +-40 mV at a
                  common mode of VDD - 0.1 V, the lines held through 5 kOhm
================  =============================================================  ==========

The split follows from C dV/dt = -I(V, V_WL(t)) with the wordline a ramp of the read's own
rise time, integrated from the foot of the ramp to SAE. The spread terms are the offset's
sigma, the split times the read current's relative sigma, and the rms noise of the lines,
added in quadrature. The offset's mean is kept apart, since it takes margin from one data
value and gives it to the other. The kT/C term is an estimate from .noise of the precharged
lines, because ngspice's devices are silent in transient.

CI run at 9607d40 (extracted column):

======  ========  =======  ======  ========  =======  ======  =====  ======  =====  ========
Corner  WL to     rise     C_BL    I_read    model    column  error  offset  cell   p_fail
        SAE (ps)  (ps)     (fF)    (uA)      (mV)     (mV)    (%)    (mV)    (mV)   (array)
======  ========  =======  ======  ========  =======  ======  =====  ======  =====  ========
tt      144.1     90.9     35.3    65.2      212.9    204.6   4.9    6.49    9.04   3.5e-76
ss      241.8     120.6    35.5    37.1      201.2    192.0   5.7    5.73    10.23  4.5e-62
ff      96.8      75.5     35.2    92.9      208.2    201.6   4.1    7.44    11.16  1.6e-49
sf      175.1     97.1     35.4    43.3      168.9    162.7   4.7    5.88    9.69   2.0e-46
fs      181.0     115.9    35.4    52.3      214.4    205.2   5.3    6.97    9.60   3.1e-68
======  ========  =======  ======  ========  =======  ======  =====  ======  =====  ========

The model reads 4 to 6 % above the transistors at every corner. It leaves out the BL-BLB
coupling (0.55 fF of wire), which pulls the steady line down with the discharging one and
would account for about 1.6 % of that. The offsets of the model's 20 bisected samples are lower than the 50
samples of ``sa_offset`` (6.49 against 10.04 mV at tt, 5.88 against 8.99 mV at sf); the seeds,
the count and the way the input is applied differ, and the cause was not isolated.
The kT/C term is 0.58 to 0.72 mV. Of the 35.3 fF on BL at tt, 27.4 fF are the extracted wire
capacitors and the rest the devices' junctions and the SA's gate. A testbench run takes about
3 minutes a corner on one core, half of it for the whole-macro read.

With the replica MIM at half its length (the planted fault of that time, ``replica_mim_half``,
a hand run on a copy at sf, before the bitline isolation) the read's split fell to 85.8 mV and
the model's to 89.6 mV, an error of 5.3 %, so the model follows a replica that fires early.
The planted fault is now ``replica_mim_third`` (see the sense timing testbench).

Design failures
---------------

**A constant-current model missed by 31 %.** The first model took the read current with the
wordline high and integrated it over the time from WL at 50 % to SAE, which gave 268 mV at tt
against 204 mV. Only 144 ps separate the two edges at tt while the wordline takes 91 ps to
rise, so the current is far below its final value for much of the window. The model now
integrates over the wordline's ramp with the current tabled against both voltages, which
brought the error to 4.8 %.

**A mismatched cell settled on its metastable point.** An operating point with the
wordline high found a solution with both storage nodes near 0.55 V in the second sample, which
read 2.9 uA. Sweeping the wordline up from 0 V from a ``.nodeset`` state was not enough: in
the first CI run one sample at tt and one at fs still ended with a split of -19 and -85 mV.
The read current now comes from a 1 ns transient whose operating point holds the cell at its
``.ic`` state, and the testbench fails when the cell's split is under 80 % of its rail.

**The whole-macro read ran without keepalive's logic.** The top level names the
co-simulation as ``$ROOT/build/rtl/keepalive_cosim.vvp``, which signoff resolves only in the
decks it writes. In the testbench's own deck d_cosim warned of mismatched input counts and
ran with no logic, and in the first CI run the testbench at ss gave no value, its read
unfinished.
The testbench now writes a copy of the top level with the path resolved.

**The bisection lost its bounds after each transient.** A vector made by ``let`` belongs to
the plot of its analysis, so the search limits vanished once the first ``tran`` ran. They are
now shell variables set with ``set``.

keep-alive controller on the kit's cells
========================================

``make synth`` maps ``rtl/keepalive.sv`` onto sg13g2_stdcell with yosys (``rtl/keepalive.ys``,
typical Liberty). Each counter's enable becomes the kit's clock gate sg13g2_lgcp_1 through the
``clockgate`` pass, so a counter that holds its value takes no clock edge. ``make route``, under
``all``, places and routes that netlist with the stock OpenROAD flow (``flow/keepalive.sh``)
into ``build/flow`` and types the flow's final Verilog on the kit's transistor netlists
(``scripts/keepalive_spice.py`` with yosys ``write_spice``). Each net's total capacitance
from the flow's SPEF is added as a capacitor to ground, and the power testbench simulates
this netlist, ``build/netlist/keepalive.spice``, in place of the co-simulation. The final
Verilog holds no fill cell, and the flow places no tap or decap cell.

The clock reaches the four clock gates unbuffered, and each gate drives its own four flops,
so the flow is told to build no clock tree (``flow/cts.tcl``). The routed block has 100
cells (16 flops, 4 clock gates, 77 gates and 3 buffers that split SLEEP's fanout of 20),
1575 um2 at 37 % utilization and 230 fF of wiring, with no clock, hold or port buffer.

Timing
------

AWAKE[s] feeds the asynchronous NOR of segctl and must rise before the select S[s] of the
access falls, which ends the self-timed cycle. At ss, S falls 4.666 ns after CLK at the
earliest (a copy of ``benches/access.sp`` at ss with S0 to S3 saved, extracted column, at
commit 7aa4c3e), so ``flow/constraint.sdc`` bounds CLK to AWAKE by 4.166 ns. SLEEP is
asynchronous and bounded from the pin by the same figure, with no removal check. CE and
A[3:2] count from the mean clock arrival at the registers. ``flow/sta.tcl`` times each corner
in a session of its own: slow with the SPEF's capacitance times 1.12, fast times 0.88, and
typical at the extracted value.

======================================  =======  =======  =======  =======
Figure (routed, 5 % derate)             slow     typical  fast     bound
======================================  =======  =======  =======  =======
CLK to AWAKE (ns)                       1.358    0.852    0.560    4.166
SLEEP to AWAKE (ns)                     0.776    0.486    0.315    4.166
hold asked of CE and A[3:2] (ns)        0.25     0.16     0.11
======================================  =======  =======  =======  =======

Slow is the Liberty at 1.08 V and 125 C, typical 1.2 V and 25 C, fast 1.32 V and -40 C. The
hold of CE and A[3:2] at the macro pins is the mean clock arrival at keepalive's registers.
``make route`` writes the three CLK to AWAKE figures to ``build/netlist/keepalive_delay.spice``,
and the co-simulation's output delay takes the slow figure at 1.08 V (ss, sf, fs), the typical
one at 1.2 V and the fast one at 1.32 V, since a deck sees only its supply and temperature. A
missing file stops the run.

Verification
------------

==================  ===========================================================  ==========
Testbench           What it does                                                 Result
==================  ===========================================================  ==========
keepalive_bench     ``tb/keepalive_tb.sv`` against a reference model of its own:  0 failures
                    directed cases (one access in the exact expiry cycle of each
                    segment among them), then 20,000 cycles of seeded random
                    stimulus (seed 2027), on the RTL and on the synthesised
                    netlist with the kit's Verilog (zero delay)
keepalive_reset     ``tb/keepalive_reset.sv``: every input unknown, SLEEP raised,  0 unknown
                    then 2000 seeded cycles; every output bit checked after each
                    SLEEP edge, on every change and after every clock edge
keepalive_flow      stock flow, then the three timing sessions above              0
                                                                                 violations
==================  ===========================================================  ==========

The testbench counts the accesses that land in the exact cycle a segment would expire and
fails at zero. ``signoff sim signoff/linebuf.toml keepalive_bench`` gives 309 such accesses
(77, 82, 75 and 75 by segment), and ``keepalive_flow`` a worst setup slack of 2.608 ns (slow,
the SLEEP path) and a worst hold slack of 0.059 ns (fast). The gate-level runs are zero
delay, so they check function and reset only, and the flow's rows check timing. The planted
fault ``keepalive_reload_off_by_one`` reloads HOLD - 1. A hand run of the testbench on a
patched copy gave 2171 failures on each view, and the directed expiry case failed for all four
segments.

Power
-----

Hand runs of keepalive alone on the power testbench's stimulus at tt, on the kit's
transistors with the clock gates and flops on sources of their own:

===========================================================  =======  ======  =====  =====
Netlist                                                      total    clock   flops  rest
                                                             (uW)     gates
===========================================================  =======  ======  =====  =====
synthesis netlist, unplaced                                  31.6
routed, 15 clock, 8 hold and 10 port buffers, 307 fF         55.4     8.8     16.6   29.9
routed, no clock tree, mean-arrival budgets, no port
buffers, hold margin 0 (built)                               33.6     11.2    17.0   5.4
shared last-access register and 3-bit tail counters
(15 flops, 5 gates), not built                               31.1     12.0    14.1   4.9
===========================================================  =======  ======  =====  =====

A denser placement (density 0.8) gave 260 fF of wiring against 242 fF and was not simulated.
At 55 % utilization the power grid did not fit the core (PDN-0185).

Design failures
---------------

**The start check read the start-up transient.** In the first power run with keepalive on
transistors, the check of the array's start state stopped with a 73 % split. With ``uic``,
keepalive's clock pins lifted CLK to 0.66 V at the first saved point, so the search for the
first CLK rise stopped at once, inside the start-up transient. At the real first edge the
array held 100.2 %. ``scripts/netlist_top.py`` now makes the check wait for CLK to be low
before it takes the first rise.

**The flow's copies did not match the kit.** The Liberty under the flow's ihp-sg13g2
platform is an older revision than the kit's (footprint names and pin capacitance ranges
differ), so ``flow/config.mk`` and the timing script read the kit's Liberty. A clean detailed
route leaves an empty ``5_route_drc.rpt``, so ``flow/figures.py`` also requires the count to
equal the router's own in ``5_2_route.json``. A warning from the timing script does not stop
openroad, so the script fails on any warning line and on nets without parasitics.

**keepalive's own power took the macro over 0.3 mW.** On the kit's transistors the first
netlist, with every flop clocked on every cycle, drew 47.2 uW and the power row read
0.3228 mW at tt. The kit's clock gate on each counter (yosys ``clockgate``) brought keepalive
to 31.7 uW on its unplaced netlist and the row to 0.3063 mW, and the sense amplifier's NMOS
latch went from 4/0.35 to 3/0.25 um for the rest (0.2970 mW, the offset at ff 11.66 mV).

**The routed block drew twice its synthesised power.** The flow built a clock tree of 15
buffers, three of them ahead of every clock gate, added 8 hold buffers for a minimum input
delay of 0 against the propagated clock, and buffered every port: 55.4 uW against 31.6 uW
(hand runs above). The clock tree is now the four clock gates alone, the port budgets count
from the mean clock arrival, and no port is buffered.

**The flow still added hold buffers.** With budgets from the mean clock arrival the flow
still inserted 7 hold buffers, because the worst hold slack, 0.065 ns, was under its
0.1 ns HOLD_SLACK_MARGIN. The margin is now 0, and ``flow/sta.tcl`` finds 0.059 ns at fast
with no hold buffer.

**A one-bit bus lost its index.** ``write_spice`` named a one-bit bus ``held`` while the SPEF
named it ``held[0]``, so typing a routed candidate stopped on a net with no capacitance. Every
bus is now split into NAME_INDEX nets before ``write_spice``, and the SPEF names are mapped the
same way.

**A shared register of the last access needed a hold buffer.** Replacing the 4-bit counters
by a shared last-access register and 3-bit tail counters drew 31.1 uW against 33.6 uW routed.
That register takes CE and A[3:2] through a single gate, and with 33 ps of spread between the
gated clocks its hold slack at fast was -0.043, -0.024 and -0.006 ns in three codings, so the
flow added one to three hold buffers. The counters stay, since their reload multiplexer gives
0.059 ns with no buffer.

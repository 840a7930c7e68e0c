Design review
=============

The findings below were raised on the plan before any circuit existed, each a concrete case
worked through the plan by hand; a second reading of the plan and the specification added the
case at the end of the table. Each case is covered by a run, whose result is given
from ``signoff run signoff/linebuf.toml`` of 2026-12-24 on the schematic netlists, at the
typical corner unless the row says otherwise. Rows marked "pending" are on
signoff/pending with their reason.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Run and result
   * - With the select decoded from the captured address, the segment of the last access keeps
       its header on after SLEEP rises and the clock stops (retention ratio near 51 %).
     - serious
     - The predecoders are enabled by the self-timed ACT, so a select lasts only for its access
       and keepalive alone holds a segment between accesses.
     - ``leak`` testbench, clock stopped right after an access with SLEEP high: project row
       ``retention_rails`` (all four rails within 50 mV of VRET): met, worst 0.24 mV at ff.
   * - Header sources shared VDD with the periphery, so the cell-supply current could not be
       measured on its own.
     - serious
     - A separate array pin VDDA feeds the headers and the array n-wells.
     - ``leak`` prints the VDD, VDDA and VRET currents apart, awake and in retention: at ff
       VDDA 0.342 uA active; VDDA 0.029 uA and VRET 0.068 uA in retention; VDD 2.34 uA.
   * - After the writes Q may already hold word 0, so a read that never changes Q passes.
     - serious
     - A priming read of word 1 before SLEEP.
     - ``pattern`` counts the Q bits that toggle on each compared read: project row
       ``read_toggles`` (16 bits on every read): met, 16 at every corner.
   * - The retention PMOS may leave a rail well above VRET when the access starts, which flatters
       the wake time.
     - serious
     - A segment counts as held in retention only with VVDD within 50 mV of VRET and HDR_B high
       at the CLK edge. Input capture is edge-triggered.
     - ``access`` post script stops with an error unless every marked access starts so: all
       eight accesses passed the check at every corner.
   * - A bare NAND2 predecoder gives active-low outputs.
     - moderate
     - predec outputs are active high (NAND and inverter).
     - ``pattern`` at tt: row ``function_tt``, met, 512 bits.
   * - The co-simulated keepalive raises AWAKE at the clock edge and hides a slow select path.
     - serious
     - The output bridge has a 300 ps delay, and access and wake take the worse of SLEEP high and
       low.
     - ``access`` runs every measured access with SLEEP high and with SLEEP low: at tt the
       smallest margin is 372.3 ps with SLEEP high and 384.2 ps with SLEEP low.
   * - An inverter chain from CLK is fast at sf while the cell is slow, leaving about 70 mV at
       SAE.
     - serious
     - SAE comes from a replica bitline tapped after WLEN, with cell-sized stacks discharging a
       bitline-like load.
     - ``access`` prints the smallest bitline differential at SAE at every corner: project row
       ``sense_split``: met, smallest 300.9 mV at sf.
   * - A symmetric operating point leaves cells and latches at mid-rail.
     - serious
     - .ic start states for the array, a reset phase through the first accesses, and a
       power-up testbench.
     - ``powerup`` testbench: project rows ``powerup_wordlines``, ``powerup_precharge``,
       ``powerup_headers`` and ``powerup_sense``: met at every corner (wordlines and PCH_B
       under 0.02 mV, headers 99.99 %, StrongARM outputs 100 %).
   * - A runt CLK rise while a wordline is open restarts the cycle on another row.
     - serious
     - The capture clock is gated by a latch that arms only while CLK and ACT are both low.
     - ``second_edge`` testbench, second rise 0.8 ns after the first into a write and a read:
       project rows ``second_edge_errors`` and ``second_edge_bits``: met, 64 bits and no error
       at every corner.
   * - The header sized at ss, -40 C misses the wake race at fs and ff hot.
     - serious
     - The header and the wake delay are set at ff and fs, 85 C, with 150 ps of margin.
     - ``access`` wake margin at every corner: row ``wake_before_wordline``, met, smallest
       336.3 ps at ff.
   * - The retention split assumed a DIBL saving that this kit lacks.
     - serious
     - The split is taken from a one-cell leakage run at ff, 85 C, and the NMOS share is cut
       with a longer L.
     - ``cell_leak`` one-cell breakdown at ff, 85 C, 1.32 V against 0.65 V: project row
       ``cell_retention_split``, met, 37.6 %; and ``leak``: row ``retention_ratio``, met, 28.2 %.
   * - Read SNM was measured at a cell rail that a waking read never has.
     - serious
     - The read SNM testbench also prints the figure with the cell rail at 90 % of 1.08 V.
     - ``snm_read``: project row ``read_snm_waking``, met, smallest 124.6 mV at fs.
   * - The power row left out keepalive, which draws no current while co-simulated.
     - serious
     - The power testbench simulates keepalive's synthesised netlist on the kit's standard-cell
       transistors, on a supply of its own that the total counts.
     - ``power`` at tt: keepalive's share printed as ``power_keepalive_mw``; the figures and the
       attempts to bring the total under 0.3 mW are in the design notes.
   * - Five corners of a 45-minute pattern bench exceed CI's budget.
     - serious
     - A budget in core-minutes, with the pattern bench as the critical path at 20
       core-minutes a corner and planted faults on short benches.
     - ``pattern`` time at tt, 15.5 minutes on one core, and CI's wall time, in the README.
   * - The wake margin is measured only for word 15 after word 14, where the segment bits do
       not change and S[3] needs no inverted bit. Reading word 0 after word 15 makes both
       segment bits fall and pass the predecoder inverters before S[0] rises.
     - serious
     - The access testbench also wakes segment 0 with word 0 right after word 15, for a read
       and a write with SLEEP high and low, and the smallest margin counts.
     - ``access`` prints each access's margin and the smallest as ``wake_margin_ps``. The
       case held: the read of word 0 has 190 ps less margin than the read of word 15 at tt
       (388.9 against 575.9 ps), and it is the smallest of all eight at ff, 336.3 ps. The
       row is met.

Review of the first landed macro
--------------------------------

The landed macro was read device by device and its access bench rerun with inner nodes
saved. The cases below were taken into the second stage. Their results come from ``signoff
sim signoff/linebuf.toml BENCH --corner C`` on the extracted column with the schematic
periphery, unless the row says otherwise, on 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Run and result
   * - ACT enabled both predecoders 180 to 280 ps before the captured address settled at ss,
       so the segment of the previous access got a full select (HDR_B0 at -0.04 V).
     - serious
     - ACT is gated by the end of the capture pulse, so the address settles first.
     - ``access``: project row ``idle_headers``, every other segment's HDR_B above 99.88 % of
       VDD at all five corners (-3.8 % at ss before the fix). ``decode`` drives ctrl from CLK:
       the address settles 35.6 (ff) to 59.3 ps (sf) before ACT (schematic).
   * - The 0.15/0.40 pass gate leaked 4.78 nA a cell from its bitline at ff, 85 C, awake or in
       retention.
     - serious
     - Pass gate 0.15/0.13, pull-down 0.60/0.13, sized with the bitline leakage counted.
     - ``leak`` at ff (schematic column): VDD in retention 1.27 uA against 2.34 uA, total
       1.447 uA by supply in the project row ``macro_retention_current``; retention_ratio
       35.1 %. The trade is in the bitcell notes.
   * - Q reached 90 % only 39 to 62 ps before SAE fell at ss, and the SA was benched through
       5 kOhm from ideal sources.
     - serious
     - Longer SAE width chain and stronger SAE driver; ``sense_amp.sp`` reads a real cell on
       floating bitlines.
     - ``access``: project row ``sense_hold``, smallest 420.3 ps (ss) at the five corners
       (56.1 ps before).
   * - WEP ended 30 to 70 ps before the wordline, and ``write.sp`` used one fixed window.
     - moderate
     - WEP outlasts the wordline; ``write.sp`` and ``write_margin.sp`` take their windows
       from ctrl.
     - ``write_margin`` under mismatch: project row ``write_left``, mean minus 3 sigma of 10
       samples 39.9 % (sf) to 52.2 % (fs) while designing; the row runs 50 samples at every
       corner in ``signoff run``. ``write_trip`` prints the static trip.
   * - No write of the pattern, access or power bench flipped a cell.
     - moderate
     - The array starts in the inverse checkerboard, and the access writes store the inverse
       of the word held.
     - ``pattern`` at tt: 512 bits, no error.
   * - VRET was an ideal two-way source.
     - moderate
     - VRET is fed through 100 ohm in every macro bench.
     - ``leak`` at ff (schematic column): VRET sinks 690 uA at the peak and 739 fC when all four
       segments go to sleep; rails within 0.53 mV of VRET.
   * - The measurement tests let most one-line slips through, and ``read_errors`` could not
       print a non-zero count.
     - moderate
     - Picked worsts in both orders, segment mapping off words 0 and 15, split at the SAE rise,
       HDR_B in the retention hold, NaN inputs, wrong bits counted; powerup reads all 16 SA
       outputs.
     - ``make test``: 132 passed, 1 listed miss (a diagonal exactly 20 um from a tie in the
       rule check).
   * - The start state named cells as in the schematic, which the extracted column lacks.
     - serious
     - ``scripts/netlist_top.py`` writes the extracted names and a check that stops every macro
       bench whose cells do not hold their state at the first clock edge.
     - ``second_edge`` at tt: start split 100.3 % of the rail; a missing node fails the run.
   * - A clean clone had no GDS, so a layout fault could not be drawn.
     - serious
     - ``make layout`` under ``all``; the fault in ``signoff/column.toml`` with its build.
     - ``signoff run signoff/column.toml``: SIGNOFF PASS, DRC zero, LVS matched, the missing
       bitline via caught by LVS.
   * - The extracted column is heavier than the estimates (28.7 fF a bitline, up to 530 fF of
       wire on the rail of segment 3), so the wake margin fell to -262 ps and the writes failed
       at ss.
     - serious
     - A longer wake delay, a stronger WEP driver and a longer write window in ctrl.
     - ``access``: wake margin 160.8 (ff) to 291.2 ps (sf), read access 3.088 ns at ss;
       ``second_edge``: no error at five corners.
   * - The model's spread terms would be zero (finding 23).
     - serious
     - The model testbench loads the mismatch twin of the corner's MOS section with seeds 1001
       to 1020 of its own, bisects the offset in six decisions, prints each sigma, and fails on
       a zero spread.
     - ``model`` at tt: offset 7.41 mV, cell 11.07 mV, kT/C 0.66 mV; ``tests/test_read_failure.py``
       fails a zero or missing spread.
   * - The model never sees ctrl's SAE (finding 24).
     - serious
     - The wordline-to-SAE time and the transistors' split come from one read of word 15 from
       retention of the whole macro in the model testbench; the line capacitance comes from an
       AC run of the column.
     - ``model`` at tt: 4.8 % from the transistors; with the planted ``replica_mim_half`` of that time at sf
       the read's split fell to 85.8 mV and the model's to 89.6 mV.
   * - The synthesised keepalive netlist had no build step (finding 26).
     - serious
     - ``make synth``, under ``all``, runs yosys and ``scripts/keepalive_spice.py``.
     - A clean clone's ``make test`` builds ``build/netlist/keepalive.v`` and ``.spice``, which
       ``keepalive_bench``, ``keepalive_flow`` and ``power`` read.

Findings of the first whole sign-off run
----------------------------------------

The first ``signoff run signoff/linebuf.toml`` on a clean clone with the extracted column
ended in SIGNOFF FAIL. The cases below were mended, and their results come from ``signoff
sim signoff/linebuf.toml BENCH --corner C`` on the extracted column on 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Run that shows it fixed
   * - Power 0.332 mW at tt against 0.3 mW. The 16 sense amplifiers took about 103 fJ a read
       each, and ctrl 118 uW.
     - serious
     - Sense amplifier without drain resets and with 4/0.25 pairs, outputs laid beside their
       own drains; narrow long-gate delay stages, shorter tapers and a smaller write load in
       ctrl; a smaller dout output pair.
     - ``power`` at tt: 0.271 mW (keepalive's own power not yet counted, on the pending list);
       ``access`` at five corners: every row met, 2.999 ns at ss (3.107 ns in the CI run at
       8e68bf7, after the offset change below).
   * - The extracted SA offset was 12.0 mV sigma against 7.1 mV on the schematic.
     - moderate
     - The drain resets, whose mismatch the tail injected into the drains, were removed.
     - ``sa_offset`` at tt, 30 samples: 9.4 mV; 7.4 to 8.5 mV at the three crossings.
   * - ``write_margin`` stopped before WEP fell at ss, so one sample gave no value.
     - moderate
     - The bench runs to 5 ns and reads the cells after every window has closed.
     - ``write_margin`` at ss, 50 samples: every sample valued, 44.4 %.
   * - The stretch row ``sa_offset`` read 10.86 mV at ff once the column benches drove SAE
       from one sixteenth of ctrl's present driver.
     - minor
     - NMOS latch 4/0.35 and tail 0.6/0.13, after a study of each device group's share.
     - ``sa_offset`` at five corners, 50 samples, extracted column: 9.23 mV at ff, 6.80 to
       8.29 mV elsewhere; ``access`` at ss 3.108 ns; ``power`` at tt 0.2744 mW.
   * - ``powerup`` at ss had not finished after 20 minutes.
     - moderate
     - 1 Tohm from every node to ground, so the unpowered nodes stay defined.
     - ``powerup`` at ss and tt: 48 s, the tt figures unchanged.
   * - ``sa_offset`` swept only +-30 mV, so 14 of 250 samples gave no value.
     - moderate
     - The ramp spans +-60 mV in 2.5 mV steps.
     - ``sa_offset`` at tt, 30 samples: every sample valued.
   * - The crossings had been run for the cell and the column only.
     - moderate
     - Every block's shortest bench at the three crossings, and the replica MIM against the
       opposite MOS corner.
     - Table in the design notes: every row met; the wake margin at ss, 1.32 V, -40 C is
       70.8 ps, the smallest of all runs.
   * - Power 0.3228 mW at tt once keepalive was simulated on the kit's standard cells, 47.2 uW
       of it keepalive.
     - serious
     - The kit's clock gate on each keepalive counter (yosys ``clockgate``), and the sense
       amplifier's NMOS latch at 3/0.25 um.
     - ``power`` at tt in the CI run at 9607d40: 0.2970 mW, keepalive 0.0318 mW; the stretch
       row ``sa_offset`` now reads 11.66 mV at ff (pending).
   * - The model testbench's whole-macro read ran without keepalive's logic, and a mismatched
       sample could settle on the cell's metastable point.
     - moderate
     - The testbench resolves the co-simulation's path in its own copy of the top level, and
       takes each sample's read current from a transient held at the cell's ``.ic`` state.
     - ``model`` at five corners in the CI run at 9607d40: every run valued, error 4.1 to 5.7 %.

Findings of the review of the landed column, model and keepalive
----------------------------------------------------------------

These cases came from a reading of the netlists of the landed design at 0332861 and a rerun of
its figures. The results below come from ``signoff sim signoff/linebuf.toml BENCH --corner C``
on the extracted column, 2026-12-25, unless the row names the CI run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Run that shows it fixed
   * - The power testbench counted keepalive's unplaced synthesis netlist. The routed block had
       130 cells (15 clock buffers, 8 hold buffers, 10 port buffers) and 307 fF of wiring
       (finding 29).
     - serious
     - ``make route``, under ``all``, places and routes keepalive and types the flow's final
       Verilog with each net's SPEF capacitance, and the power testbench simulates it. The flow
       builds no clock tree, adds no hold or port buffer, and the block has 100 cells and
       230 fF of wiring.
     - keepalive alone on the power stimulus at tt: 55.4 uW as first routed, 33.6 uW now;
       ``power`` at tt in the CI run at 2d8b974 prints keepalive's share, 0.0334 mW.
   * - S[3:0], R[3:0], ACT and the 32 DW and DWB lines carried no wire (finding 30).
     - serious
     - ``scripts/netlist_top.py`` puts 10 fF on each S, R and ACT line and 5 fF on each DW and
       DWB line.
     - ``power`` at tt: 0.3066 mW with the wires and the unplaced keepalive, against 0.2970 mW
       without them.
   * - keepalive's constraints timed a SLEEP feed-through against invented port budgets and
       left CLK to AWAKE, which must beat the fall of S, untimed (finding 31).
     - serious
     - ``flow/constraint.sdc`` bounds CLK to AWAKE by 4.166 ns, the earliest fall of S at ss
       (4.666 ns) less 0.5 ns, bounds SLEEP to AWAKE from the pin as an asynchronous path,
       and counts the port budgets from the mean clock arrival. ``flow/sta.tcl`` times slow
       with the capacitance times 1.12 and fast times 0.88.
     - ``keepalive_flow``: CLK to AWAKE 1.358 ns slow, 0.852 ns typical, 0.560 ns fast;
       setup slack 2.608 ns, hold slack 0.059 ns, no violation.
   * - The co-simulated AWAKE arrived 300 ps after CLK at every corner, 2 to 5 times sooner
       than the routed block's (finding 32).
     - moderate
     - The co-simulation's output delay is the routed block's CLK to AWAKE from its timing,
       written by ``make route``: slow at 1.08 V, typical at 1.2 V, fast at 1.32 V.
     - ``access`` in the CI run at 2d8b974: wake margin 172.4, 196.3, 159.9, 294.2 and
       221.8 ps at tt, ss, ff, sf and fs, every row met.
   * - The 'tool:' reason of the pending row ``rules_bench`` was broader than the tool, which
       refuses a command bench with no cell only in a configuration of kind analog
       (finding 38).
     - process
     - The LU.b and wide-line spacing figures are rows of ``signoff/linebuf.toml`` through the
       command bench ``rules`` with no corner, and the pending row is gone.
     - ``signoff sim signoff/linebuf.toml rules``: every spacing count 0, LU.b worst
       7.10 um.
   * - CI took 52 minutes, 16 of them the access testbench rerun at five corners for the
       replica fault (finding 39).
     - moderate
     - The replica fault, now the MIM at a third of its length, is aimed at ``sense_timing``,
       a testbench of ctrl, decode and segment control with the drawn column 0 and the other
       columns' share of every line, about one minute a corner, by its own row
       ``sense_timing_split``. The pattern testbench factors its matrix with KLU.
     - ``sense_timing`` at five corners: 186.9 to 242.4 mV against 100 mV, 74.8 mV at sf with
       ``replica_mim_third``; ``pattern`` with KLU at five corners: 512 bits, 13.8 to 15.8
       minutes a corner on a shared machine. The CI run at 2d8b974 took 37 min 24 s, faults
       3.5 minutes of it: the power testbench (16.5 minutes) started 14 minutes in, behind the
       pattern's five corners, so the 30-minute aim is still missed.
   * - Figures in the documents were older than their runs (finding 41).
     - low
     - The README, the datasheet and these notes take their figures from the closing CI run
       and name it, and every older figure says which run it comes from.
     - The results tables of the README and ``results/``.
   * - keepalive's testbench hit an access in the exact expiry cycle only by chance
       (finding 42).
     - low
     - A directed access in the expiry cycle of each segment, and a count of such accesses
       that fails the testbench at zero.
     - ``keepalive_bench``: 309 expiry-cycle accesses (77, 82, 75 and 75 by segment), row
       ``keepalive_expiry_coverage``.
   * - The power budget of the plan did not close on its listed levers (finding 46).
     - serious
     - The binding 0.3 mW first, then 0.27 mW as the project row ``power_budget``. A breakdown
       by block and supply, and every lever measured in a copy of the power testbench before
       it was built (table in the design notes).
     - ``power`` at tt in the CI run at 2d8b974: 0.2942 mW with bitline isolation in the sense
       amplifier, lighter precharge, reset, WEP and dout drivers and the routed keepalive.
       ``power_budget`` is missed and pending with that figure.
   * - The power margin was spent twice, on the array's lines and on the sense amplifier's
       offset (finding 50).
     - serious
     - ``power_budget`` is a gate once met and stays pending with its best figure until then.
       The bitline isolation halved the sense amplifier's offset without a wider latch.
     - ``sa_offset``, 50 samples, CI run at 2d8b974: 6.16 to 6.55 mV at the five corners
       (11.66 mV at ff in the CI run at 9607d40).
   * - The RC scaling cannot live in the SDC, and a deck sees only its supply and temperature
       (finding 52).
     - moderate
     - The scaling is in ``flow/sta.tcl``, which writes a scaled SPEF for each corner, and the
       co-simulation's delay is chosen by supply.
     - ``keepalive_flow``: three timing sessions, each with its own SPEF.
   * - The datasheet gave no input hold rule, and named the power figure's traffic wrongly.
     - low
     - Inputs must not change while CLK is high; the traffic is each word written and read
       back in turn.
     - No run; ``doc/datasheet.md`` only.
   * - A segment's first write after power-up, and a read as its neighbour sleeps, lost the
       wake race at 1.32 V, -40 C.
     - moderate
     - VVDD1 to VVDD3 climb the array on upper metal.
     - ``wake_race``: 85.3, 249.8, 225.5 ps (tt, ss, ff).

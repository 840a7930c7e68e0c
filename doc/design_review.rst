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
     - Its own power is measured from its synthesised netlist on the kit's standard cells and
       added.
     - pending: keepalive is not synthesised yet.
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

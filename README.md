# linebuf

linebuf is a 16-word by 16-bit single-port SRAM line-buffer hard macro on IHP SG13G2 for an
always-on vision sensor. Its array is split into four segments of four rows, each on a virtual
supply (VVDD) that a PMOS header ties to the array supply while the segment is awake and a small
retention PMOS holds at 0.65 V between frames. An access decodes the top two address bits first
and wakes its segment while the row decode and the wordline driver run, so a read from a segment
held in retention completes within the same cycle. A keep-alive controller holds a segment awake
for eight cycles after its last access. Only sg13_lv devices are used, over 1.08 to 1.32 V and
-40 to 85 C.

## Block diagram

```
 CLK CE WE A[3:0] D[15:0]                        SLEEP, CLK, CE, A[3:2]
          |                                               |
 +--------v--------------------+                  +-------v-------+
 | ctrl: pulse-latch capture,  |                  | keepalive     |
 | lockout, ACT, PCH_B, WLEN,  |                  | (SystemVerilog|
 | replica-timed SAE, WEP,     |                  |  on stdcells) |
 | DW/DWB[15:0]                |                  +-------+-------+
 +-----+----------------+------+                          | AWAKE[3:0]
       | a_q[3:2], ACT  | a_q[1:0], ACT                   |
 +-----v----+     +-----v----+   S[3:0]           +-------v-------+ HDR_B[s]
 | predec S |-+   | predec R |  +---------------->| segctl x4     |---------+
 +----------+ |   +----------+  |                 | SEL or AWAKE, |  VVDD[s]|
              |        | R[3:0] |                 | retention PMOS|<--------+-- VRET
              +--------+--------+                 +---------------+
                       v
 +-----------------------------+ WL[15:0] +-------------------------------+
 | wl_driver x16: NAND3(S, R,  |--------->| column x16: 16 bitcell,       |
 | WLEN) and inverter          |          | 4 hdr_slice, precharge,       |
 +-----------------------------+          | sense_amp, write_driver       |
                                          +---------------+---------------+
                                                          | SO/SOB[15:0]
                                                  +-------v-------+
                                                  | dout x16      |--> Q[15:0]
                                                  +---------------+
```

## Results

<!-- results: typed by scripts/results_table.py -->
Figures from `.ci/run (make test, signoff run signoff/column.toml, signoff run signoff/linebuf.toml)` at commit 2c7d28a on 2026-12-26 09:00 to 10:13 UTC, as committed in
results/. The Netlist column gives signoff's word for each row's netlist, and adds
"column extracted" where the row's testbench holds the drawn column, which signoff then
simulates from its extraction while the other blocks stay schematic.

The specification's rows (signoff/linebuf.toml):

| Row | Limit | tt | ss | ff | sf | fs | Netlist |
|---|---|---|---|---|---|---|---|
| function_tt | >= 512 bits | 512 |  |  |  |  | schematic (column extracted) |
| function_corners | >= 512 bits | 512 | 512 | 512 | 512 | 512 | schematic (column extracted) |
| pattern_errors | <= 0 bits | 0 | 0 | 0 | 0 | 0 | schematic (column extracted) |
| read_access | <= 4 ns | 2.172 | 3.206 | 1.691 | 2.569 | 2.825 | schematic (column extracted) |
| wake_before_wordline | >= 0 ps | 402.2 | 469.5 | 362.1 | 487.2 | 522.9 | schematic (column extracted) |
| read_snm | >= 100 mV | 210.1 | 230.3 | 180.5 | 238.4 | 175.5 | schematic |
| hold_snm | >= 80 mV | 216.1 | 218.4 | 216.2 | 264.1 | 181.3 | schematic |
| retention_ratio | <= 45 % |  |  | 35.23 |  |  | schematic (column extracted) |
| power | <= 0.3 mW | 0.2935 |  |  |  |  | schematic (column extracted) |
| model_agreement | <= 15 % | 9.288 | 8.353 | 9.555 | 8.629 | 9.467 | schematic (column extracted) |
| sa_offset (stretch) | <= 10 mV | 6.165 | 6.273 | 6.597 | 6.281 | 6.403 | schematic (column extracted) |
| read_fail_probability (stretch) | <= 1e-06 | 1.152e-93 | 5.464e-60 | 4.237e-109 | 8.663e-59 | 1.129e-86 | schematic (column extracted) |
| keepalive_bench | <= 0 | 0 |  |  |  |  | configured |
| keepalive_reset | <= 0 | 0 |  |  |  |  | configured |
| keepalive_route | <= 0 | 0 |  |  |  |  | configured |
| keepalive_setup | >= 0 ns | 2.608 |  |  |  |  | configured |
| keepalive_hold | >= 0 ns | 0.0587 |  |  |  |  | configured |

The project's own rows (signoff/linebuf.toml):

| Row | Limit | tt | ss | ff | sf | fs | Netlist |
|---|---|---|---|---|---|---|---|
| retention_hold | >= 20 ns | 41.69 | 37.4 | 43.74 | 42.54 | 41.14 | schematic (column extracted) |
| read_toggles | >= 16 bits | 16 | 16 | 16 | 16 | 16 | schematic (column extracted) |
| access_read_errors | <= 0 bits | 0 | 0 | 0 | 0 | 0 | schematic (column extracted) |
| sense_split | >= 100 mV | 226.1 | 191.7 | 236.3 | 167.3 | 213.5 | schematic (column extracted) |
| cell_retention_split | <= 45 % |  |  | 41.62 |  |  | schematic |
| wake_race | >= 0 ps | 85.3 | 249.8 | 225.5 |  |  | schematic (column extracted) |
| retention_rails | <= 50 mV | 0.01285 | 0.5001 | 0.5281 | 0.0001862 | 0.4159 | schematic (column extracted) |
| read_snm_waking | >= 100 mV | 142.1 | 149.9 | 121.2 | 166.3 | 113.9 | schematic |
| powerup_wordlines | <= 100 mV | 4.035e-05 | 0.0003811 | 0.006738 | 0.005687 | 0.0003233 | schematic (column extracted) |
| powerup_precharge | <= 100 mV | 0.0001111 | 1.007e-05 | 0.004486 | 0.0002837 | 0.0002647 | schematic (column extracted) |
| powerup_headers | >= 80 % | 100 | 100 | 99.99 | 100 | 100 | schematic (column extracted) |
| powerup_sense | >= 80 % | 100 | 100 | 100 | 100 | 99.99 | schematic (column extracted) |
| second_edge_errors | <= 0 bits | 0 | 0 | 0 | 0 | 0 | schematic (column extracted) |
| second_edge_bits | >= 64 bits | 64 | 64 | 64 | 64 | 64 | schematic (column extracted) |
| idle_headers | >= 90 % | 99.87 | 99.88 | 99.88 | 99.9 | 99.87 | schematic (column extracted) |
| sense_hold | >= 150 ps | 441.9 | 364.6 | 457.2 | 376.1 | 550 | schematic (column extracted) |
| macro_retention_current | <= 1.6 uA |  |  | 1.431 |  |  | schematic (column extracted) |
| sense_timing_split | >= 100 mV | 238.6 | 224.8 | 236.1 | 187.3 | 244.6 | schematic (column extracted) |
| power_budget | <= 0.27 mW | 0.2935 |  |  |  |  | schematic (column extracted) |
| write_left | >= 30 % | 50.65 | 51.54 | 46.79 | 44.49 | 51.8 | schematic (column extracted) |
| write_trip | >= 50 mV | 159.3 | 97.34 | 231.7 | 85.4 | 182.5 | schematic |
| lu_b | <= 0 | 0 |  |  |  |  | configured |
| lu_b_worst | <= 20 um | 7.1 |  |  |  |  | configured |
| metal1_wide_space | <= 0 | 0 |  |  |  |  | configured |
| metal1_10um_space | <= 0 | 0 |  |  |  |  | configured |
| metal2_5_wide_space | <= 0 | 0 |  |  |  |  | configured |
| metal2_5_10um_space | <= 0 | 0 |  |  |  |  | configured |
| topmetal2_wide_space | <= 0 | 0 |  |  |  |  | configured |
| keepalive_expiry_coverage | >= 1 | 309 |  |  |  |  | configured |

The project's own rows (signoff/column.toml):

| Row | Limit | tt | ss | ff | sf | fs | Netlist |
|---|---|---|---|---|---|---|---|
| bitline_split | >= 100 mV | 536.1 | 307.9 | 737.1 | 353.8 | 437.9 | layout (column extracted) |
<!-- end of results -->

The column is drawn by `layout/column.py` and signed off on its own by `signoff run
signoff/column.toml` (DRC zero in the kit's deck, LVS matched, extraction of capacitance only,
and its read row at five corners). Every bench of the macro that holds the column simulates
that extraction, while ctrl, the decoders, segment control and dout stay schematic. Corners as
the lock gives them: tt 1.20 V 27 C; ss 1.08 V -40 C; ff 1.32 V 85 C; sf 1.08 V -40 C; fs
1.08 V 85 C. SNM rows are mean minus 3 sigma of 100 mismatch samples, sa_offset the sigma of
50, write_left and write_trip mean minus 3 sigma of 50.

keepalive is co-simulated in Icarus in every transistor testbench but two, with AWAKE delayed
by the routed block's own CLK to AWAKE from its timing analysis (slow at 1.08 V, typical at
1.2 V, fast at 1.32 V). The power and wake race testbenches simulate the routed block instead,
the flow's final netlist on the kit's standard-cell transistors with each net's extracted
capacitance, the power testbench on a supply of its own that the power row counts. `make
route`, under `all`, builds it. The wake race testbench powers the macro up with no initial
state and holds, at 1.32 V and -40 C, the wake of each segment's first write and of reads of
segment 3 as segment 2 goes to sleep (row wake_race). The read-failure model (`model/`) is
one testbench that makes its own runs of the extracted column and of the whole macro at each
corner. keepalive's
own testbench, its reset test and the stock OpenROAD flow are the rows keepalive_bench,
keepalive_reset, keepalive_route, keepalive_setup and keepalive_hold. Three planted faults in
`signoff/linebuf.toml` (the replica MIM at a third of its length, caught by the short
sense_timing testbench of ctrl and one column, a header slice at twice its width, and
keepalive reloading one short) and the layout fault in `signoff/column.toml` must each be caught
by the sign-off. The datasheet is `doc/datasheet.md`.

## Running it

Two commands on a fresh machine with the tools below, each building what it needs from
source:

```
make pattern   # the whole macro writes, retains and reads the pattern at the typical corner
make test      # builds everything, the column's GDS included, and runs the project's tests
```

`make datasheet` reruns the model and SNM testbenches at tt and redraws the datasheet's curves
in `doc/`.

In the CI run quoted above, the pattern took 17.4 to 20.0 minutes a corner (tt 20.0, ff 19.6,
sf 18.5, ss 17.4, fs 17.4, from its run folders' times), with the five corners and the other
testbenches sharing 8 cores. The pattern testbench factors its matrix with KLU, which takes
the same steps as the default solver in less time. The wake race testbench took 38.4 to 39.2
minutes a corner at tt, ss and ff.

`.ci/run` installs what it uses, runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending` and its own wall time. On a clean clone at commit
2c7d28a, with an empty HOME, it ran for 72 min 53 s on 8 cores and ended with exit code 0,
SIGNOFF PASS for the column and SIGNOFF OPEN for linebuf, whose one failing row, the project's
power_budget (0.2935 mW against 0.27 mW), is listed in `signoff/pending`. Of that, linebuf's
rows took 67 minutes and its three planted faults 3.6 minutes. The run is well over its
30-minute aim: signoff started the wake race testbench's three corners, 39 minutes each, only
28 minutes in, once the pattern, the power testbench and the others had left cores free, and
nothing else was left to run beside them. The rows model_agreement and read_fail_probability
are the read-failure model's figures against the extracted column, and they take the split on
the bitlines, while the isolated sense amplifier sees about half of it (pending,
`sense_input_split`).

The project needs `signoff`, the sign-off command installed on the machine: it runs the
testbenches at every corner and holds each figure to the specification's limits. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending`, which CI prints. It also needs ngspice 45 with the XSPICE code models and
Icarus Verilog's libvvp for the keepalive co-simulation, xschem, Icarus Verilog, yosys with
read_slang, OpenROAD-flow-scripts under `FLOW_HOME`, the IHP SG13G2 PDK under `PDK_ROOT`,
KLayout, and Python 3 with its venv module. `make` installs numpy, pytest, the klayout module
and matplotlib at the versions in `requirements.txt` into `build/venv`, where the post
scripts, the model and the tests run.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, hand-written xschem schematics, and the gate symbols that ctrl uses |
| `spice/` | the column and the top level (linebuf, and linebuf_core without keepalive), typed out by `scripts/netlist_top.py` |
| `rtl/` | keepalive, its co-simulation wrapper and its yosys script |
| `tb/` | keepalive's self-checking testbench, its reset test and the script that runs both |
| `flow/` | the stock OpenROAD flow for keepalive, its constraints and the script that reads its reports |
| `model/` | the read-failure model and its testbench |
| `benches/` | ngspice testbenches; `benches/stimulus/` is typed out by `scripts/stimulus.py` |
| `post/` | measurement scripts that read what the testbenches write |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `layout/` | the column's KLayout script, its PNG script and the project's own rule check (LU.b, wide-line spacing) |
| `results/` | values.csv of the sign-off run that the README quotes, with its commit, date and command |
| `doc/` | the datasheet and its PNGs (`scripts/datasheet_plots.py`), design notes, the design review table |

The column is simulated from its extraction, so it carries no estimated wire loads. The level
above carries them as plain capacitors: 8 fF on each wordline, 10 fF on each control line
(PCH_B, SAE, WEP, WLEN, ACT, each HDR_B, S and R line) and 5 fF on each DW and DWB line across
the columns. Junction areas and perimeters are left
at zero in every schematic, so the kit's MOS subcircuits compute them from the width and the
number of fingers.

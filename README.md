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
 | replica-timed SAE, WEP,     |                  |  co-simulated)|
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

Figures from `signoff run signoff/linebuf.toml -j 7` on 2026-12-24 (powerup_wordlines from
CI's run of the same day, since that row's unit was declared between the two), every one simulated on the
schematic netlists (no layout is drawn or extracted yet, and the read-failure model is not
written). Corners as the lock gives them: tt 1.20 V 27 C; ss 1.08 V -40 C; ff 1.32 V 85 C;
sf 1.08 V -40 C; fs 1.08 V 85 C. SNM rows are mean minus 3 sigma of 100 mismatch samples,
sa_offset the sigma of 50.

| Row | Limit | tt | ss | ff | sf | fs | Run | Source |
|---|---|---|---|---|---|---|---|---|
| function_tt | >= 512 bits | 512 | | | | | pattern | schematic |
| function_corners | >= 512 bits | 512 | 512 | 512 | 512 | 512 | pattern | schematic |
| pattern_errors | <= 0 bits | 0 | 0 | 0 | 0 | 0 | pattern | schematic |
| read_access | <= 4.0 ns | 1.783 | 2.684 | 1.362 | 2.129 | 2.313 | access | schematic; the lock asks for the extracted column (pending) |
| wake_before_wordline | >= 0 ps | 372.3 | 439.0 | 336.3 | 422.9 | 494.0 | access | schematic |
| read_snm | >= 100 mV | 210.5 | 213.3 | 202.9 | 224.2 | 192.5 | snm_read | schematic |
| hold_snm | >= 80 mV | 224.4 | 226.6 | 222.8 | 259.8 | 189.3 | snm_hold | schematic |
| retention_ratio | <= 45 % | | | 28.19 | | | leak | schematic |
| power | <= 0.3 mW | 0.2236 | | | | | power | schematic; keepalive's own power not in it yet (pending) |
| model_agreement | <= 15 % | not measured | | | | | none yet | model not written (pending) |
| sa_offset (stretch) | <= 10 mV | 6.99 | 6.96 | 8.13 | 6.82 | 7.00 | sa_offset | column schematic; the lock asks for the extracted column |
| read_fail_probability (stretch) | <= 1e-6 | not measured | | | | | none yet | model not written (pending) |
| keepalive_bench | <= 0 | not measured | | | | | none yet | pending |
| keepalive_reset | <= 0 | not measured | | | | | none yet | pending |
| keepalive_route | <= 0 | not measured | | | | | none yet | pending |
| keepalive_setup | >= 0 ns | not measured | | | | | none yet | pending |
| keepalive_hold | >= 0 ns | not measured | | | | | none yet | pending |

The project's own rows from the design review, same run, schematic:

| Row | Limit | tt | ss | ff | sf | fs | Run |
|---|---|---|---|---|---|---|---|
| retention_hold | >= 20 ns | 46.72 | 44.58 | 47.53 | 47.01 | 46.21 | pattern |
| read_toggles | >= 16 bits | 16 | 16 | 16 | 16 | 16 | pattern |
| access_read_errors | <= 0 bits | 0 | 0 | 0 | 0 | 0 | access |
| sense_split | >= 100 mV | 375.9 | 358.4 | 372.9 | 300.9 | 374.4 | access |
| cell_retention_split | <= 45 % | | | 37.62 | | | cell_leak |
| retention_rails | <= 50 mV | 0.006 | 0.0002 | 0.242 | 0.0003 | 0.202 | leak |
| read_snm_waking | >= 100 mV | 136.3 | 129.1 | 137.6 | 147.0 | 124.6 | snm_read |
| powerup_wordlines | <= 100 mV | 0.0002 | 0.0004 | 0.0067 | -0.016 | 0.0004 | powerup |
| powerup_precharge | <= 100 mV | 0.0001 | 0.00002 | 0.004 | 0.0001 | 0.0003 | powerup |
| powerup_headers | >= 80 % | 99.998 | 100.0 | 99.993 | 100.0 | 99.997 | powerup |
| powerup_sense | >= 80 % | 100 | 100 | 100 | 100 | 100 | powerup |
| second_edge_errors | <= 0 bits | 0 | 0 | 0 | 0 | 0 | second_edge |
| second_edge_bits | >= 64 bits | 64 | 64 | 64 | 64 | 64 | second_edge |

The wake margin is the smallest of eight accesses from retention: word 15 after word 14 and
word 0 after word 15, each as a read and a write, with SLEEP high and low. Word 0 after word
15 is the smaller of the two reads at every corner (388.9 against 575.9 ps at tt, 336.3
against 474.3 ps at ff), since both segment bits must fall before S[0] rises.

The pattern bench took 15.5 minutes of wall time at tt in that run, on one core while six
other benches shared the machine's eight. CI (`.ci/run` on a clean clone of
main at commit df37065, eight cores, signoff's own parallelism) took 21 min 40 s and ended in
SIGNOFF OPEN, with the same figures as the table.

## Running it

Two commands on a fresh machine with the tools below, each building what it needs from
source:

```
make pattern   # the whole macro writes, retains and reads the pattern at the typical corner
make test      # installs numpy and pytest, builds everything and runs the project's tests
```

`.ci/run` installs what it uses, runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending` and its own wall time.

The project needs `signoff`, the sign-off command installed on the machine: it runs the
testbenches at every corner and holds each figure to the specification's limits. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending`, which CI prints. It also needs ngspice 45 with the XSPICE code models and
Icarus Verilog's libvvp for the keepalive co-simulation, xschem, Icarus Verilog, the IHP SG13G2
PDK under `PDK_ROOT`, and Python 3 with numpy and pytest.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, hand-written xschem schematics, and the gate symbols that ctrl uses |
| `spice/` | the column and the top level, typed out by `scripts/netlist_top.py` |
| `rtl/` | keepalive and its co-simulation wrapper |
| `benches/` | ngspice testbenches; `benches/stimulus/` is typed out by `scripts/stimulus.py` |
| `post/` | measurement scripts that read what the testbenches write |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review table |

Schematic levels carry estimated wire loads as plain capacitors: 8 fF on each bitline and each
wordline, 2 fF of VVDD per column and segment, and 10 fF on each control line across the columns.
Junction areas and perimeters are left at zero in every schematic, so the kit's MOS subcircuits
compute them from the width and the number of fingers.

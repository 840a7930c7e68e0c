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

RESULTS_TABLE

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

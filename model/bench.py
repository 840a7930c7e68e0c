"""The read-failure model's testbench: its simulations at one corner, the model, and its figures.

Runs under signoff as a command bench. Every simulation is written here, includes signoff's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST (the extracted column and the schematic periphery), and
runs in $SIGNOFF_DIR:
  read.sp        one read of word 15 from retention of the whole macro: wordline-to-SAE time
                 and the transistors' split on all 16 columns
  column.sp      the extracted column at nominal models: read current against line voltage for
                 either data value, line capacitance by AC, and kT/C noise by .noise
  sample_N.sp    the column on the mismatch twin of the corner's MOS models with a seed of its
                 own: the amplifier's offset by bisection and one cell's read current by a
                 short transient
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "post"))
sys.path.insert(0, str(ROOT / "scripts"))

import read_failure as model  # noqa: E402
from netlist_top import start_word  # noqa: E402
from waves import WaveError, Waves, read_columns  # noqa: E402

SAMPLES = 20
FIRST_SEED = 1001
DECISIONS = 6
SEARCH_MV = 40
ROW = 15
ACCESS_EDGE = 25e-9
SWEEP_DEPTH = 0.6
LINE_STEP = 0.005
WORDLINE_STEPS = 24


# SO - SOB at the end of a decision's transient
DECISION = "v(so)[length(v(so)) - 1] - v(sob)[length(v(sob)) - 1]"

READ_SIGNALS = ["clk", "wl", "sae", "rail", "hdr_b", "q0"] + [f"{side}{bit}" for bit in range(16) for side in ("bl", "blb")]


class BenchError(RuntimeError):
    pass


# simulation

def run(folder, deck, text):
    path = folder / deck
    path.write_text(text)
    log = folder / (path.stem + ".log")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log.open("w"), stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    for line in output.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE):
            raise BenchError(f"{deck}: {line.strip()}")
    return output


def printed(output, name, deck):
    """A value that the deck printed as `name = number`, exactly once."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{deck}: {name} printed {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{deck}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{deck}: {name} = {found[0]}")
    return value


def mismatch_header(header, process, seed):
    """signoff's header with the MOS sections swapped for their mismatch twins and a seed of
    the bench's own."""
    text, swapped = re.subn(rf"(cornerMOS[lh]v\.lib\s+mos_{process})\s*$", r"\1_mismatch", header, flags=re.MULTILINE)
    if swapped != 2:
        raise BenchError(f"the header names {swapped} MOS sections of mos_{process}, two expected")
    text, seeded = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if seeded != 1:
        raise BenchError("the header sets no seed to replace")
    return text


def line_capacitance(netlist, line):
    """Sum of the extracted wire capacitors on one port of the column, in F."""
    inside, total, count = False, 0.0, 0
    for number, raw in enumerate(netlist.splitlines(), 1):
        fields = raw.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "column"
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if inside and fields[0][0] in "cC":
            if len(fields) < 4:
                raise BenchError(f"netlist line {number}: capacitor without a value: {raw.strip()}")
            if line in fields[1:3]:
                total += spice_number(fields[3], number)
                count += 1
    if not count:
        raise BenchError(f"the column's netlist has no capacitor on {line}")
    return total


def spice_number(text, number=0):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.strip())
    if not match:
        raise BenchError(f"netlist line {number}: {text} is not a value")
    return float(match.group(1)) * scale.get((match.group(2) or "").lower(), 1.0)


# decks

def includes(header, netlist):
    return f".include {header}\n.include {netlist}\n"


def cell_state(instance, column, vdd, card=".nodeset"):
    """Every cell of one column as the macro's start state, at the awake rail."""
    lines = []
    for row in range(16):
        high = start_word(row) >> column & 1
        q, qb = (vdd, 0) if high else (0, vdd)
        lines.append(f"{card} v({instance}.xcell{row}_q)={q} v({instance}.xcell{row}_qb)={qb}")
    return "\n".join(lines)


def column_ports(instance, bl, blb, wl, pch_b, sae, so, sob):
    """Row 15's segment on the rail source `rail` with its headers off, the other three awake."""
    wordlines = " ".join(wl if row == ROW else "0" for row in reversed(range(16)))
    rails = f"rail {instance}_vvdd2 {instance}_vvdd1 {instance}_vvdd0"
    return (f"x{instance} {wordlines} VDD 0 0 0 {rails} {pch_b} {sae} 0 0 0 {so} {sob} {bl} {blb} VDD VDDA 0 column\n"
            f"x{instance}_out {so} {sob} {instance}_q VDD 0 dout\n"
            f"c{instance}_q {instance}_q 0 10f\n")


def output_state(vdd):
    """Q holds the inverse of word 15, so every output bit toggles on the read, with the sense
    amplifier's outputs precharged and the output latch's set and reset inputs idle."""
    word = start_word(ROW)
    lines = []
    for bit in range(16):
        q = 0 if word >> bit & 1 else vdd
        latch = f"xdut.xdout{bit}"
        lines.append(f".ic v(Q{bit})={q} v({latch}.QB)={vdd - q} v(xdut.SO{bit})={vdd} v(xdut.SOB{bit})={vdd}"
                     f" v({latch}.SET)=0 v({latch}.RESET)=0 v({latch}.SET_B)={vdd}")
    return "\n".join(lines) + "\n"


def macro_level(folder):
    """The top level with the co-simulation's path resolved, which signoff does only for the
    decks that it writes itself."""
    text = (ROOT / "spice" / "linebuf.spice").read_text()
    if "$ROOT/" not in text:
        raise BenchError("spice/linebuf.spice names no co-simulation under $ROOT")
    path = folder / "linebuf.spice"
    path.write_text(text.replace("$ROOT/", f"{ROOT}/"))
    return path


def read_deck(header, netlist, macro, vdd, vret):
    columns = " ".join(f"v(xdut.BL{bit}) v(xdut.BLB{bit})" for bit in range(16))
    signals = f"v(CLK) v(xdut.WL{ROW}) v(xdut.SAE) v(xdut.VVDD3) v(xdut.HDR_B3) v(Q0) {columns}"
    return f"""linebuf model: one read of word 15 from retention, whole macro
{includes(header, netlist)}.include {macro}
.include {ROOT}/benches/pins.spice
.include {ROOT}/benches/start_state.ic
.param vdd={vdd} vret={vret}
.option reltol=1e-3

vdd VDD 0 {{vdd}}
vdda VDDA 0 {{vdd}}
vret VRET_SOURCE 0 {{vret}}
rvret VRET_SOURCE VRET 100
vbench VBENCH 0 {{vdd}}

.include {ROOT}/benches/stimulus/model_read.spice
xpins clk_in ce_in we_in a3_in a2_in a1_in a0_in d15_in d14_in d13_in d12_in d11_in d10_in
+ d9_in d8_in d7_in d6_in d5_in d4_in d3_in d2_in d1_in d0_in sleep_in
+ CLK CE WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SLEEP VBENCH 0 macro_pins

xdut CLK CE WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 SLEEP VDD VDDA VRET 0 linebuf
""" + "".join(f"cq{bit} Q{bit} 0 10f\n" for bit in range(16)) + output_state(vdd) + f"""
.control
save {signals}
* the keepalive bridges would cut trtol to 1, and the time step with it
set xtrtol=7
tran 20p 32n uic
wrdata read.txt {signals}
.endc
.end
"""


def column_deck(header, netlist, vdd, rail):
    """Two columns hold row 15 low (BL discharges) and high (BLB discharges); the discharging
    lines share one swept source, each through an ammeter. A third column floats its lines
    under the precharge for .noise."""
    step = LINE_STEP
    return f"""linebuf model: read current, line capacitance and kT/C noise of the extracted column
{includes(header, netlist)}.param vdd={vdd}
* .noise needs the sparse solver
.option sparse

vdd VDD 0 {{vdd}}
vdda VDDA 0 {{vdd}}
vrail rail 0 {rail}
vwl wl 0 {{vdd}}
vpch pch_b 0 {{vdd}}
vline line 0 {{vdd}}
vhold hold 0 {{vdd}}
vlow line bl_low 0
vhigh line blb_high 0
vpch_noise pch_noise 0 0 ac 1

{column_ports("low", "bl_low", "hold", "wl", "pch_b", "0", "low_so", "low_sob")}
{column_ports("high", "hold", "blb_high", "wl", "pch_b", "0", "high_so", "high_sob")}
{column_ports("noise", "bl_noise", "blb_noise", "0", "pch_noise", "0", "noise_so", "noise_sob")}
{cell_state("xlow", 1, vdd)}
{cell_state("xhigh", 0, vdd)}
{cell_state("xnoise", 1, vdd)}

.control
dc vline {vdd} {vdd - SWEEP_DEPTH + step / 2} -{step} vwl 0 {vdd * (1 + 0.5 / WORDLINE_STEPS)} {vdd / WORDLINE_STEPS}
let worst_split = vecmin(v(xlow.xcell{ROW}_qb) - v(xlow.xcell{ROW}_q))
let worst_split_high = vecmin(v(xhigh.xcell{ROW}_q) - v(xhigh.xcell{ROW}_qb))
echo "cell_split_low = $&worst_split"
echo "cell_split_high = $&worst_split_high"
let current_low = i(vlow)
let current_high = i(vhigh)
wrdata current.txt current_low current_high

alter vwl dc=0
alter vline dc={vdd - 0.1}
alter vline ac=1
ac lin 1 10meg 10meg
let cap_low = abs(imag(i(vlow))) / (2 * pi * 1e7)
let cap_high = abs(imag(i(vhigh))) / (2 * pi * 1e7)
echo "cap_low = $&cap_low"
echo "cap_high = $&cap_high"

noise v(bl_noise, blb_noise) vpch_noise dec 20 1k 1t
setplot noise2
echo "noise_total = $&onoise_total"
.endc
.end
"""


def sample_deck(header, netlist, vdd, rail):
    """One mismatched column: the amplifier's offset by bisection over +-40 mV at the
    specification's common mode of VDD - 0.1 V, each decision one SAE pulse with the lines held
    through 5 kOhm, then row 15's read current into BL held at VDD - 0.1 V."""
    common = vdd - 0.1
    limit = SEARCH_MV * 1e-3
    return f"""linebuf model: one mismatch sample of the extracted column
{includes(header, netlist)}.param vdd={vdd}

vdd VDD 0 {{vdd}}
vdda VDDA 0 {{vdd}}
vrail rail 0 {rail}
vwl wl 0 {{vdd}}
vpch pch_b 0 {{vdd}}
vbl bl_source 0 {common}
vblb blb_source 0 {common}
rbl bl_source bl 1
rblb blb_source blb 1
vsae_in sae_in 0 pulse({vdd} 0 0.5n 50p 50p 1n 10n)
xsaen sae sae_in 0 0 sg13_lv_nmos w=0.375u l=0.13u ng=1 m=1
xsaep sae sae_in VDD VDD sg13_lv_pmos w=0.5625u l=0.13u ng=1 m=1
csae sae 0 0.6f

{column_ports("sample", "bl", "blb", "wl", "pch_b", "sae", "so", "sob")}
{cell_state("xsample", 1, rail, ".ic")}

.control
alter vwl dc=0
alter rbl = 5k
alter rblb = 5k

* vectors live in the plot of their analysis, so the search keeps its state in variables
set lower = -{limit}
set upper = {limit}

* both ends of the search must decide, and opposite ways
alter vbl dc = {common} + $lower / 2
alter vblb dc = {common} - $lower / 2
tran 10p 1.5n
let decided = {DECISION}
echo "decided_low = $&decided"
alter vbl dc = {common} + $upper / 2
alter vblb dc = {common} - $upper / 2
tran 10p 1.5n
let decided = {DECISION}
echo "decided_high = $&decided"
set reference = "$&decided"

repeat {DECISIONS}
  let middle = ($lower + $upper) / 2
  set middle = "$&middle"
  alter vbl dc = {common} + $middle / 2
  alter vblb dc = {common} - $middle / 2
  tran 10p 1.5n
  let decided = ({DECISION}) * $reference
  if decided > 0
    set upper = "$middle"
  else
    set lower = "$middle"
  end
end
let offset = ($lower + $upper) / 2
echo "offset = $&offset"

* the read current from a transient whose operating point holds the cell at its .ic state,
* since an operating point with the wordline high can settle on a mismatched cell's metastable
* point
alter vwl dc={vdd}
alter rbl = 1
alter rblb = 1
alter vbl dc = {common}
alter vblb dc = {common}
tran 10p 1n
let last = length(i(vbl)) - 1
let read_current = -i(vbl)[last]
let cell_split = v(xsample.xcell{ROW}_qb)[last] - v(xsample.xcell{ROW}_q)[last]
echo "read_current = $&read_current"
echo "cell_split = $&cell_split"
.endc
.end
"""


# measures

def read_measure(folder, vdd, vret):
    waves = Waves(folder / "read.txt", READ_SIGNALS)
    edge = waves.first_crossing("clk", vdd / 2, True, ACCESS_EDGE - 1e-9)
    if abs(waves.at("rail", edge) - vret) > 0.05 or waves.at("hdr_b", edge) < 0.9 * vdd:
        raise BenchError("segment 3 is not held in retention when the read starts")
    wordline = waves.first_crossing("wl", vdd / 2, True, edge)
    sense = waves.first_crossing("sae", vdd / 2, True, wordline)
    rise = (waves.first_crossing("wl", 0.9 * vdd, True, edge)
            - waves.first_crossing("wl", 0.1 * vdd, True, edge))

    word = start_word(ROW)
    splits = []
    for bit in range(16):
        line, complement = waves.at(f"bl{bit}", sense), waves.at(f"blb{bit}", sense)
        # a stored 1 pulls BLB down
        splits.append(line - complement if word >> bit & 1 else complement - line)
    window = (waves.time >= wordline) & (waves.time <= sense)
    return {"sense_time": sense - wordline, "rise_time": rise, "splits": splits,
            "rail": float(np.mean(waves["rail"][window]))}


def current_table(folder, vdd):
    """The nested sweep as tables of wordline by line voltage, the line swept inside."""
    lines = int(round(SWEEP_DEPTH / LINE_STEP))
    data = read_columns(folder / "current.txt", 4, least=2)
    if len(data) != lines * (WORDLINE_STEPS + 1):
        raise BenchError(f"current.txt has {len(data)} points, {lines * (WORDLINE_STEPS + 1)} expected")
    line_voltage = data[:lines, 0]
    if np.any(np.abs(data[:, 0].reshape(-1, lines) - line_voltage) > 1e-6):
        raise BenchError("current.txt does not repeat its line sweep at every wordline step")
    wordline_voltage = vdd * np.arange(WORDLINE_STEPS + 1) / WORDLINE_STEPS
    shape = (WORDLINE_STEPS + 1, lines)
    return line_voltage, wordline_voltage, data[:, 1].reshape(shape), data[:, 3].reshape(shape)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vret = float(os.environ["SIGNOFF_VRET"])
        process = os.environ["SIGNOFF_PROCESS"]
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set: run under signoff") from None
    header = Path(header_path).read_text()
    netlist = Path(netlist_path).read_text()

    # the whole macro's read
    run(folder, "read.sp", read_deck(header_path, netlist_path, macro_level(folder), vdd, vret))
    read = read_measure(folder, vdd, vret)

    # nominal column
    output = run(folder, "column.sp", column_deck(header_path, netlist_path, vdd, read["rail"]))
    for name in ("cell_split_low", "cell_split_high"):
        if printed(output, name, "column.sp") < 0.8 * vdd:
            raise BenchError(f"column.sp: row {ROW}'s cell loses its state under the read current sweep")
    voltage, wordline, current_low, current_high = current_table(folder, vdd)
    cap_low = printed(output, "cap_low", "column.sp")
    cap_high = printed(output, "cap_high", "column.sp")
    # ngspice integrates the output noise to an rms voltage
    noise = printed(output, "noise_total", "column.sp")

    # mismatch samples
    currents, offsets = [], []
    for index in range(SAMPLES):
        seed = FIRST_SEED + index
        sample_header = folder / f"header_{seed}.spice"
        sample_header.write_text(mismatch_header(header, process, seed))
        deck = f"sample_{seed}.sp"
        output = run(folder, deck, sample_deck(sample_header, netlist_path, vdd, read["rail"]))
        if printed(output, "decided_low", deck) * printed(output, "decided_high", deck) >= 0:
            raise BenchError(f"{deck}: the offset lies outside +-{SEARCH_MV} mV")
        if printed(output, "cell_split", deck) < 0.8 * read["rail"]:
            raise BenchError(f"{deck}: row {ROW}'s cell has not held its state under the read")
        currents.append(printed(output, "read_current", deck))
        offsets.append(printed(output, "offset", deck))
    currents, offsets = np.array(currents), np.array(offsets)

    # the model
    timing = (vdd, read["rise_time"], read["sense_time"])
    split_low = model.bitline_split(voltage, wordline, current_low, cap_low, *timing)
    split_high = model.bitline_split(voltage, wordline, current_high, cap_high, *timing)
    word = start_word(ROW)
    predicted = [split_high if word >> bit & 1 else split_low for bit in range(16)]
    errors = [model.split_error_pct(p, t) for p, t in zip(predicted, read["splits"])]

    offset_mean = float(np.mean(offsets))
    offset_sigma = float(np.std(offsets, ddof=1))
    current_spread = float(np.std(currents, ddof=1) / np.mean(currents))
    cell_sigma = min(split_low, split_high) * current_spread
    sigma = model.total_sigma(offset_sigma, cell_sigma, noise)
    bit = model.bit_failure(split_low, split_high, offset_mean, sigma)

    figures = {
        "dv_error_pct": max(errors),
        "p_fail": model.array_failure(bit),
        "p_fail_bit": bit,
        "dv_model_mv": 1e3 * min(split_low, split_high),
        "dv_model_low_mv": 1e3 * split_low,
        "dv_model_high_mv": 1e3 * split_high,
        "dv_transistors_mv": 1e3 * min(read["splits"]),
        "wordline_to_sae_ps": 1e12 * read["sense_time"],
        "rail_during_read_v": read["rail"],
        "cbl_ff": 1e15 * cap_low,
        "cblb_ff": 1e15 * cap_high,
        "cbl_wire_ff": 1e15 * line_capacitance(netlist, "BL"),
        "wordline_rise_ps": 1e12 * read["rise_time"],
        "read_current_ua": 1e6 * float(current_low[-1, 0]),
        "offset_mean_mv": 1e3 * offset_mean,
        "offset_sigma_mv": 1e3 * offset_sigma,
        "cell_current_sigma_pct": 100 * current_spread,
        "cell_sigma_mv": 1e3 * cell_sigma,
        "ktc_sigma_mv": 1e3 * noise,
        "sigma_total_mv": 1e3 * sigma,
        "split_over_sigma": min(split_low, split_high) / sigma,
        "samples": SAMPLES,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError, model.ModelError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)

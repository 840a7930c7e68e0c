import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "keepalive_spice.py"
sys.path.insert(0, str(ROOT / "scripts"))

import keepalive_spice  # noqa: E402

SMALL = (CASES / "keepalive_spice_small.v").read_text()


def run(netlist, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(output)], capture_output=True, text=True)


@pytest.fixture(scope="module")
def kit():
    return keepalive_spice.read_cells(keepalive_spice.CELLS), keepalive_spice.read_directions(keepalive_spice.LIBERTY)


def test_small_netlist(tmp_path):
    output = tmp_path / "small.spice"
    result = run(CASES / "keepalive_spice_small.v", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "keepalive_spice_small.spice").read_text()


@pytest.mark.parametrize("case, message", [
    ("keepalive_spice_unknown_cell.v", "sg13g2_nocell_1"),
    ("keepalive_spice_garbled.v", "expected )"),
])
def test_bad_file(tmp_path, case, message):
    output = tmp_path / "out.spice"
    result = run(CASES / case, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_file(tmp_path):
    result = run(tmp_path / "none.v", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "none.v" in result.stderr


@pytest.mark.parametrize("old, new, message", [
    (".A(d[1])", ".Z(d[1])", "pin Z of _2_ is not a signal pin"),
    (".B(1'b1)", ".B()", "input B of _2_ is unconnected"),
    ("    .RESET_B(reset_b)\n", "", "input RESET_B of _4_ is unconnected"),
    (".A(_0_)", ".A(_9_)", "unknown net _9_"),
    (".A(d[1])", ".A(d[2])", "outside"),
    (".A(d[1])", ".A(d[1'b1])", "expected an index"),
    ("endmodule\n", "", "end of file before endmodule"),
    ("  assign q[0] = d[0];\n", "", "nothing drives it"),
    ("  assign low = 1'b0;\n", "  assign low = 1'b0;\n  assign _0_ = d[0];\n", "2 drivers"),
    ("assign low = 1'b0", "assign low = 1'bx", "not a plain 0 or 1"),
    ("assign low = 1'b0", "assign low = ~d[0]", "cannot read"),
    ("assign low = 1'b0", "assign low = 1'b2", "cannot read the constant"),
    ("  assign low = 1'b0;\n", "  assign low = 1'b0;\n  assign d[0] = reset_b;\n", "2 drivers: port"),
    ("endmodule", "endmodule\nmodule other(a);\n  input a;\nendmodule", "one flat module"),
])
def test_bad_netlist(kit, old, new, message):
    assert old in SMALL
    with pytest.raises(keepalive_spice.NetlistError, match=re.escape(message)):
        keepalive_spice.convert(SMALL.replace(old, new), *kit)


def test_names_that_meet_in_spice(kit):
    text = SMALL.replace("\\state.next ", "n0")
    assert text.count("n0") == 3
    with pytest.raises(keepalive_spice.NetlistError, match="both become n0"):
        keepalive_spice.convert(text, *kit)


def test_keepalive_keeps_every_cell(kit):
    verilog = (ROOT / "build" / "netlist" / "keepalive.v").read_text()
    cells = re.findall(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\(", verilog, re.M)
    spice = keepalive_spice.convert(verilog, *kit).splitlines()
    assert spice[1] == ".subckt keepalive clk sleep ce seg1 seg0 awake3 awake2 awake1 awake0 VDD VSS"
    instances = [line.split() for line in spice if line.startswith("x")]
    assert sorted(line[-1] for line in instances) == sorted(cell for cell, _ in cells)
    assert sum(line[-1] == "sg13g2_dfrbpq_1" for line in instances) == 16
    assert all(line[-3:-1] == ["VDD", "VSS"] for line in instances)

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "keepalive_spice.py"
sys.path.insert(0, str(ROOT / "scripts"))

import keepalive_spice  # noqa: E402

NETLIST = CASES / "keepalive_spice_small.v"
SPEF = CASES / "keepalive_spice_small.spef"
PORTS = "clk reset seg_1 seg_0 awake_1 awake_0"


def run(netlist, spef, output, ports=PORTS):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(spef), str(output), "--top", "small",
                           "--ports", ports], capture_output=True, text=True)


def changed(tmp_path, name, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# known answers

def test_small_netlist(tmp_path):
    output = tmp_path / "small.spice"
    result = run(NETLIST, SPEF, output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "keepalive_spice_small.spice").read_text()


def test_capacitance_in_farads():
    capacitance = keepalive_spice.read_spef(SPEF.read_text())
    assert capacitance["held_0"] == pytest.approx(3.1e-15)
    assert capacitance["segment_0_.access"] == pytest.approx(1.2e-15)
    assert capacitance["_000_"] == pytest.approx(0.25e-15)
    assert capacitance["awake_1"] == 0


def test_capacitance_unit_is_read():
    capacitance = keepalive_spice.read_spef(SPEF.read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert capacitance["held_0"] == pytest.approx(3.1e-18)


@pytest.mark.parametrize("spef, node", [
    ("clk", "clk"),
    ("held[0]", "held_0"),
    ("_000_[3]", "_000__3"),
    (r"segment\[0\]\.access", "segment_0_.access"),
    (r"segment\[2\]\.count[1]", "segment_2_.count_1"),
])
def test_spef_names(spef, node):
    assert keepalive_spice.spef_name(spef) == node


# extracted parasitics that do not match the netlist

@pytest.mark.parametrize("old, new, message", [
    ("*D_NET *5 0.0005\n", "", "no extracted capacitance for reset"),
    ("*9 awake[1]\n", "*9 awake[1]\n*10 ghost\n", None),
    ("*D_NET *9 0\n", "*D_NET *9 0\n*D_NET ghost 0.001\n", "extracted nets that the netlist does not hold: ghost"),
    ("*D_NET *5 0.0005", "*D_NET *5 0.0005 0.0001", "unread net line"),
    ("*D_NET *5 0.0005", "*D_NET *5 half", "unread net line"),
    ("*D_NET *5 0.0005", "*D_NET *5 -0.0005", "has a capacitance of -0.0005"),
    ("*D_NET *5 0.0005", "*D_NET *42 0.0005", "not in the name map"),
    ("*C_UNIT 1 PF\n", "", "gives no capacitance unit"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 PH", "gives no capacitance unit"),
    ("*3 segment\\[0\\]\\.access\n", "*3 segment\\[0\\]\\.access\n*3x\n", "unread name map line"),
])
def test_bad_spef(tmp_path, old, new, message):
    spef = changed(tmp_path, "bad.spef", SPEF, old, new)
    if message is None:
        # a name map entry that no net uses is harmless
        assert run(NETLIST, spef, tmp_path / "out.spice").returncode == 0
        return
    result = run(NETLIST, spef, tmp_path / "out.spice")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out.spice").exists()


# netlists that cannot be typed

@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_inv_1 _003_", "sg13g2_nocell_1 _003_", "sg13g2_nocell_1"),
    (" .Y(_000_));", " .Y(_000_);", "yosys"),
    ("    .B(seg[0]),\n", "", "leaves a pin open"),
    (" sg13g2_nand2_1 _004_ (.A(held[0]),\n    .B(seg[1]),\n    .Y(awake[1]));\n",
     " assign awake[1] = seg[1];\n", "joins two nets"),
])
def test_bad_netlist(tmp_path, old, new, message):
    netlist = changed(tmp_path, "bad.v", NETLIST, old, new)
    result = run(netlist, SPEF, tmp_path / "out.spice")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("ports", ["clk reset seg_1 seg_0 awake_1", "clk reset seg_1 seg_0 awake_1 awake_0 spare"])
def test_ports_must_match(tmp_path, ports):
    result = run(NETLIST, SPEF, tmp_path / "out.spice", ports)
    assert result.returncode != 0
    assert "has the ports" in result.stderr


def test_ports_in_the_given_order(tmp_path):
    output = tmp_path / "out.spice"
    assert run(NETLIST, SPEF, output, "awake_0 awake_1 seg_0 seg_1 reset clk").returncode == 0
    assert ".subckt small awake_0 awake_1 seg_0 seg_1 reset clk VDD VSS" in output.read_text().splitlines()


@pytest.mark.parametrize("missing", ["netlist", "spef"])
def test_missing_file(tmp_path, missing):
    netlist = tmp_path / "none.v" if missing == "netlist" else NETLIST
    spef = tmp_path / "none.spef" if missing == "spef" else SPEF
    result = run(netlist, spef, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "none." in result.stderr


def test_kit_cell_without_supplies_at_the_end(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n.subckt sg13g2_odd_1 VDD Y A VSS\n.ends\n")
    with pytest.raises(keepalive_spice.NetlistError, match="sg13g2_odd_1"):
        keepalive_spice.read_cells(kit)

#!/usr/bin/env python3
"""Type the routed keepalive as a SPICE subcircuit of the kit's standard-cell transistor
netlists, with each net's extracted capacitance as a capacitor to ground."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
CELLS = KIT / "spice/sg13g2_stdcell.spice"
TCL = Path(__file__).resolve().with_suffix(".tcl")
SUPPLIES = ("VDD", "VSS")
UNITS = {"": 1.0, "K": 1e3, "M": 1e-3, "U": 1e-6, "N": 1e-9, "P": 1e-12, "F": 1e-15}

# characters that yosys' write_spice turns into an underscore
MANGLED = re.compile(r"[$\\\[\]()<>=]")


class NetlistError(Exception):
    pass


def read_cells(path):
    """Pin order of every .subckt of the kit's netlist."""
    cells = {}
    for line in Path(path).read_text().replace("\n+", " ").splitlines():
        if line.lower().startswith(".subckt"):
            words = [word for word in line.split()[1:] if "=" not in word]
            cells[words[0]] = words[1:]
    if not cells:
        raise NetlistError(f"{path} holds no .subckt line")
    for cell, pins in cells.items():
        if pins[-2:] != list(SUPPLIES):
            raise NetlistError(f"{cell} of {path} does not end its pins with {' '.join(SUPPLIES)}")
    return cells


def stubs(cells):
    """Black boxes in the kit's pin order, so that write_spice connects each pin in its place."""
    return "".join(f"(* blackbox *) module {cell} ({', '.join(pins)});\n  inout {', '.join(pins)};\nendmodule\n"
                   for cell, pins in cells.items())


def yosys(verilog, cells, top):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "stubs.v").write_text(stubs(cells))
        environment = dict(os.environ, STUBS=str(folder / "stubs.v"), NETLIST=str(verilog),
                           TOP=top, OUTPUT=str(folder / "netlist.spice"), CELL_LIST=str(folder / "cells.txt"))
        result = subprocess.run(["yosys", "-q", "-c", str(TCL)], env=environment, capture_output=True, text=True)
        if result.returncode != 0:
            lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
            raise NetlistError("yosys: " + " / ".join(lines[-3:]))
        return (folder / "netlist.spice").read_text()


def spef_name(text):
    """A SPEF net name as the subcircuit names its node: a bus bit becomes NAME_INDEX."""
    bus = re.fullmatch(r"(.*[^\\])\[(\d+)\]", text)
    base, index = (bus.group(1), bus.group(2)) if bus else (text, None)
    base = MANGLED.sub("_", re.sub(r"\\(.)", r"\1", base))
    return base if index is None else f"{base}_{index}"


def read_spef(text, source="the SPEF"):
    """Total capacitance of every net in farads, by the node name of write_spice."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if not unit or unit.group(2).upper()[:-1] not in UNITS or not unit.group(2).upper().endswith("F"):
        raise NetlistError(f"{source} gives no capacitance unit")
    scale = float(unit.group(1)) * UNITS[unit.group(2).upper()[:-1]]

    names = {}
    block = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b", text, re.MULTILINE | re.DOTALL)
    for line in (block.group(1) if block else "").splitlines():
        if line.strip():
            words = line.split()
            if len(words) != 2 or not re.fullmatch(r"\*\d+", words[0]):
                raise NetlistError(f"{source}: unread name map line {line!r}")
            names[words[0]] = words[1]

    capacitance = {}
    for line in re.findall(r"^\*D_NET\b.*$", text, re.MULTILINE):
        words = line.split()
        if len(words) != 3:
            raise NetlistError(f"{source}: unread net line {line!r}")
        try:
            value = float(words[2]) * scale
        except ValueError:
            raise NetlistError(f"{source}: unread net line {line!r}") from None
        if not math.isfinite(value) or value < 0:
            raise NetlistError(f"{source}: net {words[1]} has a capacitance of {words[2]}")
        if words[1].startswith("*") and words[1] not in names:
            raise NetlistError(f"{source}: net {words[1]} is not in the name map")
        node = spef_name(names.get(words[1], words[1]))
        if node in capacitance:
            raise NetlistError(f"{source}: two nets become {node}")
        capacitance[node] = value
    if not capacitance:
        raise NetlistError(f"{source} holds no net")
    return capacitance


def femto(value):
    return f"{value * 1e15:.4g}f"


def convert(netlist, capacitance, ports, cells, source="the netlist"):
    """The subcircuit of write_spice with its ports in the given order and one capacitor a net."""
    lines = [line for line in netlist.splitlines() if line.strip() and not line.startswith("*")]
    headers = [index for index, line in enumerate(lines) if line.upper().startswith(".SUBCKT")]
    if len(headers) != 1 or not lines[-1].upper().startswith(".ENDS"):
        raise NetlistError(f"write_spice gave {len(headers)} subcircuits, not one")
    name, *given = lines[headers[0]].split()[1:]
    if sorted(given) != sorted(ports + list(SUPPLIES)):
        raise NetlistError(f"{source} has the ports {' '.join(given)}, not {' '.join(ports)}")

    nodes = set(given)
    body = lines[headers[0] + 1:-1]
    for line in body:
        words = line.split()
        if words[0][0].upper() != "X":
            raise NetlistError(f"{source}: {line!r} joins two nets, where every net is expected to have its own driver")
        if words[-1] not in cells or len(words) - 2 != len(cells[words[-1]]):
            raise NetlistError(f"{source}: {line!r} does not match the kit's {words[-1]}")
        if words[-3:-1] != list(SUPPLIES):
            raise NetlistError(f"{source}: {line!r} is not on {' '.join(SUPPLIES)}")
        if any(node.startswith("_NC") for node in words[1:-1]):
            raise NetlistError(f"{source}: {line!r} leaves a pin open")
        nodes.update(words[1:-3])
    nodes -= set(SUPPLIES)

    missing = sorted(nodes - set(capacitance))
    if missing:
        raise NetlistError(f"no extracted capacitance for {', '.join(missing[:5])}")
    unknown = sorted(set(capacitance) - nodes)
    if unknown:
        raise NetlistError(f"extracted nets that the netlist does not hold: {', '.join(unknown[:5])}")

    loaded = [node for node in sorted(nodes) if capacitance[node] > 0]
    wires = [f"cwire{index} {node} VSS {femto(capacitance[node])}" for index, node in enumerate(loaded, 1)]
    return "\n".join([f".subckt {name} {' '.join(ports + list(SUPPLIES))}", "", "* cells", *body,
                      "", "* extracted wiring, coupling included, to ground", *wires, ".ends", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="the flow's final Verilog")
    parser.add_argument("spef", type=Path, help="the flow's extracted parasitics")
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", default="keepalive")
    parser.add_argument("--ports", required=True, help="the subcircuit's signal pins in order, bus bits as NAME_INDEX")
    parser.add_argument("--cells", type=Path, default=CELLS)
    arguments = parser.parse_args()
    try:
        cells = read_cells(arguments.cells)
        capacitance = read_spef(arguments.spef.read_text(), arguments.spef.name)
        netlist = yosys(arguments.netlist, cells, arguments.top)
        text = convert(netlist, capacitance, arguments.ports.split(), cells, arguments.netlist.name)
    except (NetlistError, OSError) as error:
        sys.exit(f"keepalive_spice: {error}")

    # the final Verilog holds no fill cell (the flow's only filler, sg13g2_fill_1 and _2, are
    # empty subcircuits in the kit), and the flow places no tap or decap cell
    header = [f"* generated by scripts/keepalive_spice.py from {arguments.netlist.name} and {arguments.spef.name};"
              " edit the RTL or the flow, not this file",
              "* fill cells are left out: they hold no device"]
    arguments.output.write_text("\n".join(header) + "\n" + text)


if __name__ == "__main__":
    main()

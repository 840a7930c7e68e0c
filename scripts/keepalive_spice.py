#!/usr/bin/env python3
"""Type out a yosys gate netlist on sg13g2_stdcell as a SPICE subcircuit of the kit's
standard-cell transistor netlists."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
CELLS = KIT / "spice/sg13g2_stdcell.spice"
LIBERTY = KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SUPPLIES = ("VDD", "VSS")

# constants are driven by the kit's tie cells, as a placed netlist has them, so that no gate is
# wired straight to a rail. An assign between two ports goes through a buffer, because a
# subcircuit cannot join two of its pins without an element.
TIES = {0: ("sg13g2_tielo", "L_LO", "logic_low"), 1: ("sg13g2_tiehi", "L_HI", "logic_high")}
BUFFER = ("sg13g2_buf_1", "A", "X")

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=#])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


def read_cells(path):
    """Pin order of every .subckt line of the kit's netlist."""
    cells, lines = {}, Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()[1:]
        for following in lines[index + 1:]:
            if not following.startswith("+"):
                break
            words += following[1:].split()
        cells[words[0]] = [word for word in words[1:] if "=" not in word]
    if not cells:
        raise NetlistError(f"{path} holds no .subckt line")
    return cells


def read_directions(path):
    """Direction of every pin of every cell of a Liberty file."""
    directions, cell, pin = {}, None, None
    pattern = re.compile(r'\b(cell|pin)\s*\(\s*"?([\w$]+)"?\s*\)|\bdirection\s*:\s*"?(\w+)"?')
    for match in pattern.finditer(Path(path).read_text()):
        if match.group(1) == "cell":
            cell, pin = match.group(2), None
            directions[cell] = {}
        elif match.group(1) == "pin":
            pin = match.group(2)
        elif cell and pin:
            directions[cell][pin] = match.group(3)
    if not directions:
        raise NetlistError(f"{path} holds no Liberty cell")
    return directions


def tokens(text):
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)|//[^\n]*", lambda match: re.sub(r"[^\n]", " ", match.group()), text, flags=re.S)
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        kind, value = match.lastgroup, match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        if kind != "space":
            found.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return found


class Module:
    def __init__(self, text):
        self.tokens, self.position = tokens(text), 0
        self.ports, self.ranges, self.kinds = [], {}, {}
        self.assigns, self.instances = [], []
        self.parse()

    # tokens
    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else ("end", "", 0)

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end" or (value and token[1] != value) or (kind and token[0] != kind):
            where = f"line {token[2]}" if token[2] else "end of file"
            raise NetlistError(f"{where}: expected {value or kind}, found {token[1] or 'nothing'!r}")
        self.position += 1
        return token[1]

    def integer(self):
        line = self.peek()[2]
        value = self.take(kind="number")
        if not value.isdigit():
            raise NetlistError(f"line {line}: expected an index, found {value}")
        return int(value)

    # module
    def parse(self):
        self.take("module")
        self.name = self.take(kind="name")
        self.take("(")
        while self.peek()[1] != ")":
            self.ports.append(self.take(kind="name"))
            if self.peek()[1] != ")":
                self.take(",")
        self.take(")")
        self.take(";")
        while self.peek()[1] != "endmodule":
            word = self.peek()[1]
            if self.peek()[0] == "end":
                raise NetlistError("end of file before endmodule")
            if word in ("input", "output", "wire"):
                self.declaration()
            elif word == "assign":
                self.assignment()
            elif self.peek()[0] == "name" and word not in ("inout", "reg", "module"):
                self.instance()
            else:
                raise NetlistError(f"line {self.peek()[2]}: cannot read {word!r}")
        self.take("endmodule")
        if self.peek()[0] != "end":
            raise NetlistError(f"line {self.peek()[2]}: text after endmodule, where one flat module is expected")
        for port in self.ports:
            if self.kinds.get(port) not in ("input", "output"):
                raise NetlistError(f"port {port} is not declared input or output")

    def declaration(self):
        kind = self.take()
        bounds = None
        if self.peek()[1] == "[":
            self.take("[")
            msb = self.integer()
            self.take(":")
            lsb = self.integer()
            self.take("]")
            bounds = (msb, lsb)
        while True:
            name = self.take(kind="name")
            if name in self.ranges and self.ranges[name] != bounds:
                raise NetlistError(f"{name} is declared twice with different widths")
            if kind != "wire":
                if name not in self.ports:
                    raise NetlistError(f"{kind} {name} is not in the port list")
                self.kinds[name] = kind
            self.kinds.setdefault(name, kind)
            self.ranges[name] = bounds
            if self.peek()[1] != ",":
                break
            self.take(",")
        self.take(";")

    def assignment(self):
        self.take("assign")
        line = self.peek()[2]
        left = self.expression()
        self.take("=")
        right = self.expression()
        self.take(";")
        if len(left) != len(right):
            raise NetlistError(f"line {line}: assign of {len(right)} bits to {len(left)}")
        if any(bit[0] == "const" for bit in left):
            raise NetlistError(f"line {line}: assign to a constant")
        self.assigns += zip(left, right)

    def instance(self):
        cell = self.take(kind="name")
        if self.peek()[1] == "#":
            raise NetlistError(f"line {self.peek()[2]}: parameters on {cell} are not supported")
        name = self.take(kind="name")
        line = self.peek()[2]
        self.take("(")
        pins = {}
        while self.peek()[1] != ")":
            if self.peek()[1] != ".":
                raise NetlistError(f"line {self.peek()[2]}: {name} must connect its pins by name")
            self.take(".")
            pin = self.take(kind="name")
            if pin in pins:
                raise NetlistError(f"line {line}: pin {pin} of {name} is connected twice")
            self.take("(")
            pins[pin] = self.expression() if self.peek()[1] != ")" else []
            self.take(")")
            if self.peek()[1] != ")":
                self.take(",")
        self.take(")")
        self.take(";")
        self.instances.append((cell, name, pins, line))

    # expressions, as lists of bits, most significant first
    def expression(self):
        if self.peek()[1] != "{":
            return self.primary()
        self.take("{")
        bits = self.expression()
        while self.peek()[1] == ",":
            self.take(",")
            bits += self.expression()
        self.take("}")
        return bits

    def primary(self):
        kind, value, line = self.peek()
        if kind == "number":
            self.take()
            return constant(value, line)
        name = self.take(kind="name")
        if name not in self.ranges:
            raise NetlistError(f"line {line}: unknown net {name}")
        bounds = self.ranges[name]
        if self.peek()[1] != "[":
            if bounds is None:
                return [("net", name, None)]
            return [("net", name, index) for index in span(*bounds)]
        if bounds is None:
            raise NetlistError(f"line {line}: {name} is not a bus")
        self.take("[")
        first = last = self.integer()
        if self.peek()[1] == ":":
            self.take(":")
            last = self.integer()
        self.take("]")
        inside = span(*bounds)
        if first not in inside or last not in inside:
            raise NetlistError(f"line {line}: {name}[{first}:{last}] is outside [{bounds[0]}:{bounds[1]}]")
        return [("net", name, index) for index in span(first, last)]


def span(first, last):
    return list(range(first, last - 1, -1) if first >= last else range(first, last + 1))


def constant(text, line):
    text = text.replace(" ", "").replace("_", "")
    if "'" not in text:
        raise NetlistError(f"line {line}: unsized constant {text}")
    width, digits = text.split("'")
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[digits.lstrip("sS")[0].lower()]
    digits = digits.lstrip("sS")[1:]
    if not width or re.search(r"[xXzZ?]", digits):
        raise NetlistError(f"line {line}: constant {text} is unsized or not a plain 0 or 1")
    try:
        value = int(digits, base)
    except ValueError:
        raise NetlistError(f"line {line}: cannot read the constant {text}") from None
    return [("const", value >> shift & 1, None) for shift in reversed(range(int(width)))]


def spice_name(name, index=None):
    text = re.sub(r"[^A-Za-z0-9]+", "_", name).strip("_")
    if index is not None:
        text += str(index)
    if not text or text[0].isdigit():
        text = "n" + text
    return text


class Nets:
    """Nets joined by assign statements, each with its drivers and loads."""

    def __init__(self):
        self.parent, self.order = {}, {}

    def find(self, bit):
        self.order.setdefault(bit, len(self.order))
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def groups(self):
        found = {}
        for bit in sorted(self.order, key=self.order.get):
            found.setdefault(self.find(bit), []).append(bit)
        return found


def convert(text, cells, directions, source="the netlist"):
    module = Module(text)
    if not re.fullmatch(r"[A-Za-z_]\w*", module.name):
        raise NetlistError(f"module name {module.name} is no SPICE subcircuit name")
    nets = Nets()
    for left, right in module.assigns:
        nets.join(left, right)

    drivers, loads = {}, {}

    def attach(table, bit, what):
        table.setdefault(nets.find(bit), []).append(what)

    port_bits = []
    for port in module.ports:
        bounds = module.ranges[port]
        for index in span(*bounds) if bounds else [None]:
            bit = ("net", port, index)
            port_bits.append(bit)
            attach(drivers if module.kinds[port] == "input" else loads, bit, f"port {spice_name(port, index)}")

    placed = []
    for cell, name, pins, line in module.instances:
        if cell not in cells:
            raise NetlistError(f"line {line}: cell {cell} of {name} is not in the kit's standard-cell netlist")
        if cell not in directions:
            raise NetlistError(f"line {line}: cell {cell} of {name} is not in the Liberty file")
        order = cells[cell]
        if not all(supply in order for supply in SUPPLIES):
            raise NetlistError(f"line {line}: cell {cell} has no VDD and VSS pins")
        for pin in pins:
            if pin not in order or pin in SUPPLIES:
                raise NetlistError(f"line {line}: pin {pin} of {name} is not a signal pin of {cell}")
        bits = {}
        for pin in order:
            if pin in SUPPLIES:
                continue
            direction = directions[cell].get(pin)
            if direction not in ("input", "output"):
                raise NetlistError(f"line {line}: pin {pin} of {cell} has no input or output direction")
            connected = pins.get(pin, [])
            if not connected and direction == "input":
                raise NetlistError(f"line {line}: input {pin} of {name} is unconnected")
            if len(connected) > 1:
                raise NetlistError(f"line {line}: pin {pin} of {name} takes {len(connected)} bits")
            if connected:
                bits[pin] = connected[0]
                attach(drivers if direction == "output" else loads, connected[0], f"{name}.{pin}")
        placed.append((cell, name, bits))

    # constants drive their nets
    for root, members in nets.groups().items():
        for value in sorted({bit[1] for bit in members if bit[0] == "const"}):
            drivers.setdefault(root, []).append(f"constant {value}")

    # one driver a net
    groups = nets.groups()
    for root, members in groups.items():
        label = ", ".join(str(spice_name(bit[1], bit[2])) if bit[0] == "net" else f"constant {bit[1]}" for bit in members[:3])
        if len(drivers.get(root, [])) > 1:
            raise NetlistError(f"net {label} has {len(drivers[root])} drivers: {', '.join(drivers[root])}")
        if root in loads and root not in drivers:
            raise NetlistError(f"net {label} is read by {', '.join(loads[root])} but nothing drives it")

    # names
    names, buffered, ties = {}, [], []
    ports = {bit: position for position, bit in enumerate(port_bits)}
    for root, members in groups.items():
        inputs = [bit for bit in members if bit in ports and module.kinds[bit[1]] == "input"]
        outputs = sorted((bit for bit in members if bit in ports and module.kinds[bit[1]] == "output"), key=ports.get)
        values = {bit[1] for bit in members if bit[0] == "const"}
        if inputs:
            net = spice_name(inputs[0][1], inputs[0][2])
        elif outputs:
            net = spice_name(outputs[0][1], outputs[0][2])
            outputs = outputs[1:]
        elif values:
            net = TIES[min(values)][2]
        else:
            first = min((bit for bit in members if bit[0] == "net"), key=nets.order.get)
            net = spice_name(first[1], first[2])
        names[root] = net
        buffered += [(net, spice_name(bit[1], bit[2])) for bit in outputs]
        if values:
            ties.append((min(values), net))

    opens = {(name, pin): spice_name(f"open_{name}_{pin}") for cell, name, bits in placed
             for pin in cells[cell] if pin not in SUPPLIES and pin not in bits}
    taken = {supply.lower(): "a supply" for supply in SUPPLIES} | {"0": "ground", "gnd": "ground"}
    for net, what in [(net, "a net") for net in names.values()] + [(port, "a port") for _, port in buffered] \
            + [(net, "an open pin") for net in opens.values()]:
        if net.lower() in taken:
            raise NetlistError(f"{what} and {taken[net.lower()]} both become {net} in SPICE")
        taken[net.lower()] = what

    pins = [spice_name(bit[1], bit[2]) for bit in port_bits] + list(SUPPLIES)
    lines = [f"* generated by scripts/keepalive_spice.py from {source}; edit the script or its input, not this file",
             f".subckt {module.name} {' '.join(pins)}"]

    used = set()

    def instance(name, cell, connections):
        instance_name = "x" + re.sub(r"[^A-Za-z0-9]+", "_", name).strip("_")
        if instance_name == "x" or instance_name.lower() in used:
            raise NetlistError(f"instance {name} has no name of its own in SPICE")
        used.add(instance_name.lower())
        if cell not in cells:
            raise NetlistError(f"cell {cell} is not in the kit's standard-cell netlist")
        connections = connections | {supply: supply for supply in SUPPLIES}
        missing = [pin for pin in cells[cell] if pin not in connections]
        if missing:
            raise NetlistError(f"pin {', '.join(missing)} of {name} has no net")
        nodes = [connections[pin] for pin in cells[cell]]
        lines.append(f"{instance_name} {' '.join(nodes)} {cell}")

    if ties or buffered:
        lines += ["", "* ties and port buffers"]
    for value, net in ties:
        cell, pin, _ = TIES[value]
        instance(f"tie_{net}", cell, {pin: net})
    for net, port in buffered:
        cell, pin_in, pin_out = BUFFER
        instance(f"buffer_{port}", cell, {pin_in: net, pin_out: port})

    lines += ["", "* cells"]
    for cell, name, bits in placed:
        connections = {pin: names[nets.find(bit)] for pin, bit in bits.items()}
        connections |= {pin: net for (owner, pin), net in opens.items() if owner == name}
        instance(name, cell, connections)
    return "\n".join(lines + [".ends", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--cells", type=Path, default=CELLS)
    parser.add_argument("--liberty", type=Path, default=LIBERTY)
    arguments = parser.parse_args()
    try:
        text = convert(arguments.netlist.read_text(), read_cells(arguments.cells),
                       read_directions(arguments.liberty), arguments.netlist.name)
    except (NetlistError, OSError) as error:
        sys.exit(f"keepalive_spice: {arguments.netlist}: {error}")
    arguments.output.write_text(text)


if __name__ == "__main__":
    main()

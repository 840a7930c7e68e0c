import os
import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("column")

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
          "m1.pin": (8, 2), "m2.pin": (10, 2), "m3.pin": (30, 2),
          "m1.text": (8, 25), "m2.text": (10, 25), "m3.text": (30, 25)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

CELL_WIDTH = 4.35
CENTER = CELL_WIDTH / 2


# drawing helpers

class Pen:
    """Draws into a cell through a transformation, so a half cell can be drawn once and mirrored."""

    def __init__(self, cell, trans=pya.DTrans()):
        self.cell, self.trans = cell, trans

    def mirrored(self):
        return Pen(self.cell, self.trans * pya.DTrans(pya.DTrans.M90, pya.DVector(2 * CENTER, 0)))

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(layer[name]).insert(self.trans * pya.DBox(x1, y1, x2, y2))

    def device(self, kind, x, y, rotate=False, **params):
        """Places a kit PCell with its origin at (x, y) and returns its terminals in this pen's frame."""
        variant = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
        place = pya.DTrans(pya.DTrans.R90 if rotate else pya.DTrans.R0, pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), self.trans * place))
        order = (lambda b: b.center().y) if rotate else (lambda b: b.center().x)
        metal, poly = ({place * shape.dbbox() for shape in variant.shapes(layer[name]).each()} for name in ("m1", "poly"))
        return sorted(metal, key=order), sorted(poly, key=order)

    def tap(self, kind, x1, y1, x2, y2):
        """Substrate (p) or well (n) tie with a row of contacts; its first metal is left to the caller."""
        self.box("activ", x1, y1, x2, y2)
        if kind == "p":
            self.box("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        count = int((x2 - x1 - 0.14 + 0.18) / 0.34)
        start = (x1 + x2) / 2 - (count * 0.34 - 0.18) / 2
        for index in range(count):
            self.box("cont", start + index * 0.34, (y1 + y2) / 2 - 0.08, start + index * 0.34 + 0.16, (y1 + y2) / 2 + 0.08)

    def contact(self, x, y):
        """Poly contact with its poly and first-metal pads."""
        self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("m1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)

    def via(self, x, y, low=1, high=2, pad=0.31):
        """Via stack from metal low to metal high, with square pads."""
        for level in range(low, high):
            self.box(f"via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for level in range(low, high + 1):
            self.box(f"m{level}", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def label(name, metal, x1, y1, x2, y2):
    box = pen.trans * pya.DBox(x1, y1, x2, y2)
    top.shapes(layer[f"{metal}.pin"]).insert(box)
    top.shapes(layer[f"{metal}.text"]).insert(pya.DText(name, pya.DTrans(box.center() - pya.DPoint())))


# bitcell

ROW_PITCH = 4.21
ROWS, SEGMENTS = 16, 4


def bitcell_half(pen, level):
    # pass gate and pull-down
    metal, poly = pen.device("nmos", 0.15, 1.1, w="0.15u", l="0.13u", ng=1)
    source, drain = metal
    gate = poly[0]
    pen.via(source.center().x, 1.25)
    pen.box("poly", gate.left, 0.18, gate.right, gate.bottom + 0.01)
    pen.contact(gate.center().x, 0.18)
    metal, poly = pen.device("nmos", 1.23, 1.1, w="0.6u", l="0.13u", ng=1)
    storage, ground = metal
    pen.box("m1", drain.left, 1.12, storage.right, 1.38)

    # pull-up
    metal, poly_up = pen.device("pmos", 1.20, 2.74, w="0.15u", l="0.13u", ng=1)
    storage_up, supply = metal
    pen.box("poly", poly[0].left, poly[0].top - 0.01, poly[0].right, poly_up[0].bottom + 0.01)
    pen.box("m1", storage_up.left, storage.bottom, storage.right, storage_up.top)

    # cross-coupling at two heights, the one part of the cell that is not mirrored
    pen.contact(1.78, level)
    pen.box("poly", poly[0].left, level - 0.15, 1.78, level + 0.15)
    pen.box("m1", 1.65, level - 0.13, CELL_WIDTH - storage_up.left, level + 0.13)

    # rails and the array supply track
    pen.box("m1", ground.left, 0.47, CENTER, ground.top)
    pen.box("m1", supply.left, supply.bottom, CENTER, 3.49)
    pen.via(0.80, 3.82, pad=0.2)


bitcell = layout.create_cell("bitcell")
cell_pen = Pen(bitcell)
bitcell_half(cell_pen, 2.45)
bitcell_half(cell_pen.mirrored(), 2.01)
cell_pen.tap("p", CENTER - 0.4, 0.45, CENTER + 0.4, 0.75)
cell_pen.tap("n", CENTER - 0.5, 3.67, CENTER + 0.5, 3.97)
cell_pen.box("m1", 0, 0.08, CELL_WIDTH, 0.28)
cell_pen.box("m1", 0, 3.20, CELL_WIDTH, 3.49)
cell_pen.box("m1", 0, 3.69, CELL_WIDTH, 3.95)
cell_pen.box("nwell", 0, 2.43, CELL_WIDTH, ROW_PITCH)
cell_pen.via(CENTER, 0.95, pad=0.2)


# periphery helpers

pen = Pen(top)
tracks = {}


def track(net, x, y, width=0.2, along_x=False):
    """Via from first metal onto a vertical second-metal track, which is drawn later over all its vias."""
    pen.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    half_x, half_y = (0.16, 0.145) if along_x else (0.145, 0.16)
    pen.box("m1", x - half_x, y - half_y, x + half_x, y + half_y)
    tracks.setdefault((net, x, width), []).append((pen.trans * pya.DPoint(x, y)).y)


def gate_contact(gate, y):
    """Extends a gate finger up or down to a poly contact at height y."""
    pen.box("poly", gate.left, min(y, gate.bottom + 0.01), gate.right, max(y, gate.top - 0.01))
    pen.contact(gate.center().x, y)


def rail(net, kind, y, tap_x=CENTER):
    """First-metal rail across the column on a one-micron tie; y is the tie's bottom edge."""
    pen.tap(kind, tap_x - 0.5, y, tap_x + 0.5, y + 0.3)
    pen.box("m1", 0, y + 0.02, CELL_WIDTH, y + 0.28)
    label(net, "m1", 0.05, y + 0.04, 0.25, y + 0.26)


def line(net, y, x1=0, x2=CELL_WIDTH, width=0.2):
    pen.box("m1", x1, y - width / 2, x2, y + width / 2)
    if net:
        label(net, "m1", x1 + 0.05, y - width / 2 + 0.02, x1 + 0.25, y + width / 2 - 0.02)


# array

for row in range(ROWS):
    y = row * ROW_PITCH
    flip = pya.DTrans(pya.DTrans.M90, pya.DVector(CELL_WIDTH, y)) if row % 2 else pya.DTrans(pya.DVector(0, y))
    top.insert(pya.DCellInstArray(bitcell.cell_index(), flip))
    label(f"WL{row}", "m1", 0.02, y + 0.10, 0.12, y + 0.26)

ARRAY_TOP = ROWS * ROW_PITCH
VVDD_X = [1.25, 1.70, CELL_WIDTH - 1.70, CELL_WIDTH - 1.25]
# Segments 1 to 3 climb past the lower rows on third metal (1 and 2) and fourth metal (3), clear
# of the second-metal tracks, so that no rail couples over 2 fF to another and each header
# lifts only 12 to 15 fF of wire a column from VRET.
VVDD_METAL = [2, 3, 3, 4]
VVDD_JOIN = -0.35


def via_stack(x, y, high):
    """Vias from first metal up to metal high on one spot, with pads of the least area between."""
    pen.box("m1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
    for level in range(1, high):
        pen.box(f"via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(2, high):
        pen.box(f"m{level}", x - 0.1, y - 0.37, x + 0.1, y + 0.37)


for row in range(ROWS):
    segment = row // 4
    y = row * ROW_PITCH + 3.345
    if VVDD_METAL[segment] == 2:
        track(f"VVDD{segment}", VVDD_X[segment], y, along_x=True)
    else:
        via_stack(VVDD_X[segment], y, VVDD_METAL[segment])
for segment in (1, 2, 3):
    x, metal = VVDD_X[segment], VVDD_METAL[segment]
    tracks.setdefault((f"VVDD{segment}", x, 0.2), []).append(VVDD_JOIN)
    for level in range(2, metal):
        pen.box(f"via{level}", x - 0.095, VVDD_JOIN - 0.095, x + 0.095, VVDD_JOIN + 0.095)
        if level > 2:
            pen.box(f"m{level}", x - 0.1, VVDD_JOIN - 0.37, x + 0.1, VVDD_JOIN + 0.37)
    top_row = 4 * segment + 3
    pen.box(f"m{metal}", x - 0.1, VVDD_JOIN - 0.145, x + 0.1, top_row * ROW_PITCH + 3.345 + 0.37)


# segment headers, drain on the segment's own track

header_base = [-0.56 - 1.65 * segment for segment in range(SEGMENTS)]
for segment, base in enumerate(header_base):
    rail("VDDA" if segment == 0 else "", "n", base)
    for x in (0.80, CELL_WIDTH - 0.80):
        track("VDDA", x, base + 0.15, along_x=True)
    x = VVDD_X[segment]
    source_left = segment % 2 == 0
    metal, poly = pen.device("pmos", x - (0.72 if source_left else 0.15), base - 0.70, w="0.15u", l="0.13u", ng=1)
    source = metal[0] if source_left else metal[1]
    pen.box("m1", source.left, source.bottom, source.right, base + 0.1)
    track(f"VVDD{segment}", x, base - 0.55)
    pen.box("via2", x - 0.095, base - 0.645, x + 0.095, base - 0.455)
    pen.box("m3", 0, base - 0.695, CELL_WIDTH, base - 0.405)
    label(f"VVDD{segment}", "m3", 0.05, base - 0.675, 0.25, base - 0.425)
    gate_contact(poly[0], base - 1.02)
    line(f"HDR_B{segment}", base - 1.02)
# the well reaches down to the last header's own well, which would otherwise leave a notch
# between abutted columns
pen.box("nwell", 0, header_base[-1] - 1.01, CELL_WIDTH, 0)

# supply and bitline tracks run to the top row
tracks[("VDDA", 0.80, 0.2)].append(ARRAY_TOP - 0.2)
tracks[("VDDA", CELL_WIDTH - 0.80, 0.2)].append(ARRAY_TOP - 0.2)
tracks.setdefault(("VSS", CENTER, 0.2), []).append(ARRAY_TOP - 0.2)
for x, net in ((0.30, "BL"), (CELL_WIDTH - 0.30, "BLB")):
    tracks.setdefault((net, x, 0.3), []).append(ARRAY_TOP - 0.2)


# write driver, pull-down side

rail("VSS", "p", -7.15)
track("VSS", CENTER, -7.0, along_x=True)

foot_line = -7.9
for side, net in ((pen, "DWB"), (pen.mirrored(), "DW")):
    metal, poly = side.device("nmos", 0.15, -8.30, w="0.8u", l="0.13u", ng=1)
    x = poly[0].center().x
    side.box("poly", poly[0].left, -8.63, poly[0].right, poly[0].bottom + 0.01)
    side.contact(x, -8.63)
    side.box("m1", x - 0.16, -8.78, x + 0.16, -8.48)
    x = x if side is pen else CELL_WIDTH - x
    label(net, "m1", x - 0.1, -8.72, x + 0.1, -8.54)
pen.box("m1", 0.73, foot_line - 0.1, CELL_WIDTH - 0.73, foot_line + 0.1)
track("BL", 0.30, foot_line, 0.3)
track("BLB", CELL_WIDTH - 0.30, foot_line, 0.3)

metal, poly = pen.device("nmos", CENTER - 0.15, -10.0, w="1.2u", l="0.13u", ng=1)
pen.box("m1", CENTER - 0.08, foot_line, CENTER + 0.08, -8.8)
track("VSS", 2.685, -9.4)
track("VSS", 2.685, -7.0, along_x=True)
gate_contact(poly[0], -10.33)
line("WEP", -10.33)
track("WEP", 0.80, -10.33, along_x=True)

# an idle copy of the WEP track beside the other bitline, so both bitlines couple to it alike
track("WEP", CELL_WIDTH - 0.80, -10.33, along_x=True)
tracks[("WEP", CELL_WIDTH - 0.80, 0.2)].append(-17.95)

metal, poly = pen.device("nmos", 1.04, -10.97, w="0.15u", l="0.13u", ng=1)
gate_contact(poly[0], -10.33)
pen.box("m1", metal[0].left, -11.2, metal[0].right, metal[0].top)
track("WEP_B", 1.76, -10.82)
rail("", "p", -11.46, tap_x=3.0)
track("VSS", 2.685, -11.31, along_x=True)


# precharge and write driver, pull-up side

# the well and everything below sit 50 nm lower, for the well's space to the tie above
pen = Pen(top, pya.DTrans(pya.DVector(0, -0.05)))
WELL_TOP = -11.65
rail("VDD", "n", -12.21)

for side in (pen, pen.mirrored()):
    metal, poly = side.device("pmos", 0.15, -13.1, w="0.6u", l="0.13u", ng=1)
    side.box("m1", metal[1].left, metal[1].top - 0.01, metal[1].right, -12.19)
    side.box("poly", poly[0].left, -14.33, poly[0].right, poly[0].bottom + 0.01)
    side.contact(poly[0].center().x, -14.33)
track("BL", 0.30, -12.8, 0.3)
track("BLB", CELL_WIDTH - 0.30, -12.8, 0.3)

metal, poly = pen.device("pmos", CENTER - 0.405, -14.0, w="0.3u", l="0.13u", ng=1)
pen.box("m1", 0.30, -13.88, metal[0].right, -13.72)
pen.box("m1", metal[1].left, -13.88, CELL_WIDTH - 0.30, -13.72)
track("BL", 0.30, -13.8, 0.3)
track("BLB", CELL_WIDTH - 0.30, -13.8, 0.3)
pen.box("psd", 0, -13.8, CELL_WIDTH, -12.8)
gate_contact(poly[0], -14.33)
line("PCH_B", -14.33)

cross_line = -14.96
for side in (pen, pen.mirrored()):
    side.device("pmos", 0.15, -15.11, w="0.15u", l="0.13u", ng=1)
pen.box("m1", 0.79, cross_line - 0.08, CELL_WIDTH - 0.79, cross_line + 0.08)
track("BL", 0.30, cross_line, 0.3)
track("BLB", CELL_WIDTH - 0.30, cross_line, 0.3)

# each cross gate reaches the far bitline on its own line, one below the other
near, far = 0.585, CELL_WIDTH - 0.585
pen.box("poly", near - 0.065, -15.47, near + 0.065, -15.15)
pen.contact(near, -15.47)
pen.box("m1", near, -15.57, CELL_WIDTH - 0.30, -15.37)
track("BLB", CELL_WIDTH - 0.30, -15.47, 0.3)
pen.box("poly", far - 0.065, -15.95, far + 0.065, -15.15)
pen.contact(far, -15.95)
pen.box("m1", 0.30, -16.05, far, -15.85)
track("BL", 0.30, -15.95, 0.3)

enable, enable_poly = pen.device("pmos", 2.44, -16.9, w="0.4u", l="0.13u", ng=1)
inverter, inverter_poly = pen.device("pmos", 1.1, -16.8, w="0.3u", l="0.13u", ng=1)
track("CROSS", 2.59, cross_line, along_x=True)
track("CROSS", 2.59, -16.7)
track("VDD", 3.10, -16.7)
track("VDD", 1.25, -16.65)
track("WEP_B", 1.76, -16.65)
pen.box("psd", inverter[0].left, -17.15, enable[1].right, -16.2)
gate_contact(enable_poly[0], -17.40)
pen.box("m1", 1.76, -17.50, enable_poly[0].center().x, -17.30)
track("WEP_B", 1.76, -17.40)
gate_contact(inverter_poly[0], -17.90)
pen.box("m1", 0.80, -18.0, inverter_poly[0].center().x, -17.80)
track("WEP", 0.80, -17.90)

rail("VDD", "n", -18.55)
track("VDD", 3.10, -18.40, along_x=True)
track("VDD", 1.25, -18.40, along_x=True)


# bitline isolation above the SAE line, sense amplifier resets below it

SAE_X = 0.93
BL_DRAIN_X, SO_X = 1.40, 1.90
SAE_LINE = -19.73
ISOLATION_Y = -19.48
RESET_Y = SAE_LINE - 0.63
LATCH_RAIL = RESET_Y - 0.61


def both(net, x, y, mirror_net):
    track(net, x, y)
    track(mirror_net, CELL_WIDTH - x, y)


def sae_stack(side, y):
    """Drop from the SAE line on fourth metal to a first-metal line at y."""
    side.box("m1", SAE_X - 0.145, y - 0.13, SAE_X + 0.145, y + 0.13)
    for level in (1, 2, 3):
        side.box(f"via{level}", SAE_X - 0.095, y - 0.095, SAE_X + 0.095, y + 0.095)
    for metal in ("m2", "m3"):
        side.box(metal, SAE_X - 0.15, y - 0.24, SAE_X + 0.15, y + 0.24)


def strip_via(side, net, x, y):
    """Via from a turned device's strip onto a bitline track, with a pad no taller than the via needs."""
    side.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    side.box("m1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    tracks.setdefault((net, x if side is pen else CELL_WIDTH - x, 0.3), []).append((side.trans * pya.DPoint(x, y)).y)


line("SAE", SAE_LINE)
sae_stack(pen, SAE_LINE)
sae_stack(pen.mirrored(), SAE_LINE)

# each bitline track ends at its switch, and the gate line of its pair member goes on below in its place
for side, outer, inner in ((pen, "BL", "IN_BL"), (pen.mirrored(), "BLB", "IN_BLB")):
    metal, poly = side.device("pmos", 0.88, ISOLATION_Y, rotate=True, w="0.6u", l="0.13u", ng=1)
    lower, upper = metal
    strip_via(side, outer, 0.30, upper.center().y)
    strip_via(side, inner, 0.30, lower.center().y)
    gate = poly[0]
    side.box("poly", gate.right - 0.01, gate.bottom, 1.265, gate.top)
    side.box("poly", 1.135, SAE_LINE, 1.265, gate.top)
    side.contact(1.20, SAE_LINE)

for side in (pen, pen.mirrored()):
    metal, poly = side.device("pmos", 0.25, RESET_Y, w="0.25u", l="0.13u", ng=1)
    supply, output = metal
    side.box("poly", poly[0].left, poly[0].top - 0.01, poly[0].right, SAE_LINE)
    side.contact(poly[0].center().x, SAE_LINE)
    side.box("m1", supply.left, LATCH_RAIL + 0.1, supply.right, supply.top)
    side.box("m1", output.left, RESET_Y + 0.05, SO_X + 0.07, RESET_Y + 0.25)
metal, poly = pen.device("pmos", CENTER - 0.435, RESET_Y, w="0.15u", l="0.13u", ng=1)
both("SO", SO_X, RESET_Y + 0.15, "SOB")
gate_contact(poly[0], SAE_LINE)
pen.box("psd", 0, RESET_Y - 0.275, CELL_WIDTH, ISOLATION_Y + 0.81)
rail("VDD", "n", LATCH_RAIL)


# sense amplifier pairs: turned devices stacked as ABBA, left pair member gated from the left

def finger_stack(kind, width, length, fingers, y, roles, gate_x):
    """Places turned devices downward from y; roles give each device's strip nets and gate net, and the gate side."""
    pitch = length + 0.38  # one gate and one contacted strip
    for strips, gate_net, left in roles:
        metal, poly = pen.device(kind, CENTER + width / 2, y - pitch * fingers - 0.30, rotate=True,
                                 w=f"{width * fingers}u", l=f"{length}u", ng=fingers)
        for strip, (net, *places) in zip(metal, strips):
            for x in places:
                track(net, x, strip.center().y, along_x=True)
            if len(places) > 1:
                pen.box("m1", min(places) - 0.16, strip.center().y - 0.145, max(places) + 0.16, strip.center().y + 0.145)
        x = gate_x if left else CELL_WIDTH - gate_x
        for finger in poly:
            pen.box("poly", min(x, finger.left), finger.bottom, max(x, finger.right), finger.top)
        pen.box("poly", x - 0.15, poly[0].bottom, x + 0.15, poly[-1].top)
        middle = (poly[0].bottom + poly[-1].top) / 2
        pen.contact(x, middle)
        yield metal, poly, x, middle
        y -= pitch * fingers + 0.30 + 0.21


SOB_X = CELL_WIDTH - SO_X
BLB_DRAIN_X = CELL_WIDTH - BL_DRAIN_X

DRAIN_FINGERS = 1
# the NMOS latch's gate and drain are most of the SO load, so its size sets the energy of a read
LATCH_N_LENGTH = 0.25
LATCH_N_WIDTH = 1.5
# a weaker tail lets the input pair integrate longer before the latch takes over
TAIL_WIDTH = 0.6

# pull-up latch, sources to side bars
bars = []
y = LATCH_RAIL - 0.45
for metal, poly, x, middle in finger_stack("pmos", 0.75, 0.25, 1, y, [
        ((("VDD",), ("SOB", SOB_X)), "SO", True), ((("VDD",), ("SO", SO_X)), "SOB", False),
        ((("VDD",), ("SO", SO_X)), "SOB", False), ((("VDD",), ("SOB", SOB_X)), "SO", True)], 0.95):
    left = x < CENTER
    source = metal[0]
    bar = 1.30 if left else CELL_WIDTH - 1.46
    pen.box("m1", min(bar, source.left), source.bottom, max(bar + 0.16, source.right), source.top)
    bars.append((bar, source.bottom))
    gate_track = 0.80 if left else CELL_WIDTH - 0.80
    pen.box("m1", min(gate_track, x), middle - 0.13, max(gate_track, x), middle + 0.13)
    track("SO" if left else "SOB", gate_track, middle)
for bar in (1.30, CELL_WIDTH - 1.46):
    pen.box("m1", bar, min(bottom for x, bottom in bars if x == bar), bar + 0.16, LATCH_RAIL + 0.25)
LATCH_P_BOTTOM = min(bottom for x, bottom in bars) - 0.07
pen.box("nwell", 0, LATCH_P_BOTTOM - 0.31, CELL_WIDTH, WELL_TOP)
label("SO", "m2", SO_X - 0.08, LATCH_RAIL - 0.85, SO_X + 0.08, LATCH_RAIL - 0.45)
label("SOB", "m2", SOB_X - 0.08, LATCH_RAIL - 0.85, SOB_X + 0.08, LATCH_RAIL - 0.45)


def dummy(y, length=0.25):
    """Turned end dummy, as long as the pair it ends, with every terminal on a ground bar at the right."""
    metal, poly = pen.device("nmos", CENTER + 1.0, y, rotate=True, w="2u", l=f"{length}u", ng=1)
    bar = CELL_WIDTH - 0.98
    pen.box("m1", metal[0].right - 0.01, metal[0].bottom, bar, metal[-1].top)
    pen.box("poly", poly[0].right - 0.01, poly[0].bottom, bar + 0.08, poly[0].top)
    pen.contact(bar + 0.08, poly[0].center().y)
    return metal, bar


# pull-down latch and input pair, with end dummies tied to ground
rail("VSS", "p", LATCH_P_BOTTOM - 0.97)
ground_rail = LATCH_P_BOTTOM - 0.97
metal, bar = dummy(ground_rail - 1.31, LATCH_N_LENGTH)
pen.box("m1", bar, metal[0].bottom, bar + 0.16, ground_rail + 0.1)
y = ground_rail - 1.31 - 0.21
# each drain track is placed on the far side, so an output track runs beside the drain of its
# own side, whose coupling helps the decision, rather than beside the other drain
latch = [((("BL_DRAIN", BLB_DRAIN_X), ("SOB", SOB_X), ("BL_DRAIN", BLB_DRAIN_X)), "SO", True),
         ((("BLB_DRAIN", BL_DRAIN_X), ("SO", SO_X), ("BLB_DRAIN", BL_DRAIN_X)), "SOB", False)]
for metal, poly, x, middle in finger_stack("nmos", LATCH_N_WIDTH, LATCH_N_LENGTH, DRAIN_FINGERS, y, [latch[0], latch[1], latch[1], latch[0]], 0.865):
    gate_track = 0.80 if x < CENTER else CELL_WIDTH - 0.80
    pen.box("m1", min(gate_track, x), middle - 0.13, max(gate_track, x), middle + 0.13)
    track("SO" if x < CENTER else "SOB", gate_track, middle)
    y = metal[0].bottom - 0.07

joint = y - 0.45
pen.box("m1", 0.80, joint - 0.08, SO_X, joint + 0.08)
pen.box("m1", SOB_X, joint - 0.08, CELL_WIDTH - 0.80, joint + 0.08)
for x, net in ((0.80, "SO"), (SO_X, "SO"), (SOB_X, "SOB"), (CELL_WIDTH - 0.80, "SOB")):
    track(net, x, joint)

y = joint - 0.45
pair = [((("TAIL", SO_X, SOB_X), ("BL_DRAIN", BLB_DRAIN_X), ("TAIL", SO_X, SOB_X)), "BL", True),
        ((("TAIL", SO_X, SOB_X), ("BLB_DRAIN", BL_DRAIN_X), ("TAIL", SO_X, SOB_X)), "BLB", False)]
for metal, poly, x, middle in finger_stack("nmos", 2.0, 0.25, DRAIN_FINGERS, y, [pair[0], pair[1], pair[1], pair[0]], 0.865):
    gate_line = 0.30 if x < CENTER else CELL_WIDTH - 0.30
    pen.box("m1", min(gate_line, x), middle - 0.13, max(gate_line, x), middle + 0.13)
    track("IN_BL" if x < CENTER else "IN_BLB", gate_line, middle, 0.3)
    y = metal[0].bottom - 0.07
metal, bar = dummy(y - 0.21 - 0.93)
dummy_bottom = metal[0].bottom - 0.07
dummy_bar_top = metal[-1].top


# tail: both fingers joined above the device, contact off to the left for SAE
tail_line = dummy_bottom - 0.41
tail_top = tail_line - 0.5
metal, poly = pen.device("nmos", CENTER - 0.66, tail_top - TAIL_WIDTH / 2, w=f"{TAIL_WIDTH}u", l="0.13u", ng=2)
for x in (SO_X, SOB_X):
    track("TAIL", x, tail_line)
pen.box("m1", SO_X - 0.16, tail_line - 0.16, SOB_X + 0.16, tail_line + 0.16)
pen.box("m1", CENTER - 0.08, tail_top, CENTER + 0.08, tail_line)
bar_y = tail_top + 0.25
for finger in poly:
    pen.box("poly", finger.left, finger.top - 0.01, finger.right, bar_y + 0.1)
pen.box("poly", 1.3, bar_y - 0.1, poly[-1].right, bar_y + 0.1)
pen.contact(1.3, bar_y)
pen.box("m1", SAE_X, bar_y - 0.13, 1.3, bar_y + 0.13)
sae_stack(pen, bar_y)
pen.box("m4", SAE_X - 0.1, bar_y - 0.145, SAE_X + 0.1, SAE_LINE + 0.145)

# an idle mirror of the SAE drop, so SO, SOB, BL and BLB couple to SAE alike
pen.mirrored().box("m4", SAE_X - 0.1, bar_y - 0.145, SAE_X + 0.1, SAE_LINE + 0.145)
bottom_rail = tail_top - 1.3
for source in (metal[0], metal[2]):
    pen.box("m1", source.left, bottom_rail + 0.1, source.right, source.bottom + 0.01)
pen.box("m1", bar, bottom_rail + 0.1, bar + 0.16, dummy_bar_top)
rail("VSS", "p", bottom_rail)


# tracks and the ports that only they carry

# the outer member of each stack is gated at the stack's ends, and the inner member's gate track
# is drawn as long, so the isolated inputs carry the same wire
for left, right, x, width in (("IN_BL", "IN_BLB", 0.30, 0.3), ("SO", "SOB", 0.80, 0.2)):
    ends = tracks[(left, x, width)] + tracks[(right, CELL_WIDTH - x, width)]
    for key in ((left, x, width), (right, CELL_WIDTH - x, width)):
        tracks[key] += [min(ends), max(ends)]

for (net, x, width), points in tracks.items():
    Pen(top).box("m2", x - width / 2, min(points) - 0.145, x + width / 2, max(points) + 0.145)
label("BL", "m2", 0.20, ARRAY_TOP - 1.0, 0.40, ARRAY_TOP - 0.5)
label("BLB", "m2", CELL_WIDTH - 0.40, ARRAY_TOP - 1.0, CELL_WIDTH - 0.20, ARRAY_TOP - 0.5)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/column.gds")

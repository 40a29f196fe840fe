# ============================================================================
# core.py: drawn core of giraz, input capacitors to clamp
# ============================================================================

import os
import pya

OUT = os.environ.get("CORE_GDS", "build/gds/core.gds")

# ----------------------------------------------------------------------------
# Device sizes (um), as in circuits/core.spice, stage*.spice and clamp.spice
# ----------------------------------------------------------------------------
# w is the total width of one device over its ng fingers. The stage 1 pair
# and footer are split into halves about x = 0, so their ng must be even.
# The pairs of stages 2 and 3 are drawn as two halves of w / 2 per device,
# in ng / 2 fingers each or one finger where ng is 1.

CAP  = 25.82                                 # C_IN and C_CL, square side
CAP3 = 18.26                                 # C_3, square side

MOS = {
    #  device               w       l       ng
    "stage1.pair":       (20.0,   0.5,     4),
    "stage1.tail":       (34.0,   2.0,    17),
    "stage1.footer":     (16.0,   0.13,    4),
    "stage1.switch":     ( 1.0,   0.13,    1),
    "stage1.dummy":      ( 0.5,   0.13,    1),
    "stage2.pair":       ( 9.0,   1.0,     2),
    "stage2.tail":       ( 4.0,   2.0,     2),
    "stage2.footer":     ( 2.0,   0.13,    1),
    "stage3.pair":       ( 4.0,   0.5,     1),
    "stage3.tail":       ( 6.0,   2.0,     3),
    "stage3.footer":     ( 3.0,   0.13,    1),
    "stage3.bleed":      (36.0,   1.0,     6),
    "stage3.switch":     ( 1.0,   0.13,    1),
    "stage3.dummy":      ( 0.5,   0.13,    1),
    "clamp.switch":      ( 2.0,   0.13,    1),
    "clamp.dummy":       ( 1.0,   0.13,    1),
}

RES = {
    #  resistor             w       l
    "stage1.load":       (1.0,   37.0),
    "stage2.load":       (0.5,   75.9),
    "stage2.degen":      (0.5,   36.3),
    "stage3.load":       (0.5,   84.7),
    "stage3.degen":      (0.5,   42.0),
}

# ----------------------------------------------------------------------------
# Layers and spacing
# ----------------------------------------------------------------------------

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
TEXT = {"Metal2": (10, 25), "Metal3": (30, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

WIRE    = 0.30                               # Metal2 to Metal4 signal width
PITCH   = 0.60                               # track pitch in a row
UNIT    = 0.80                               # space between units of a row
ROW     = 0.80                               # space between rows
SPACE   = 0.90                               # between resistor bodies
EXIT    = 1.20                               # exit track pitch over the resistors
MIDDLE  = 5.00                               # between the P and N capacitors
X0      = 26.00                              # innermost Metal3 column
COLUMN  = 0.80                               # column pitch

# Nets that never overlap in height share a column, and a supply column
# stands between any two drain columns. The AZ1 clocks run outermost, beside
# D3 and away from D2, because a kick on D2 as the stage 3 switches open would
# be stored on C_3.
SLOT = {"S1": 0, "S2": 0, "T1": 1, "T2": 1, "T3": 1, "S3": 2, "NB": 3, "PD_B": 4,
        "D1": 5, "VSS": 6, "D2": 7, "VDD": 8, "D3": 9, "AZ1": 10, "AZ1_B": 11}

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("core")


# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

def snap(v):
    return round(v / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    top.shapes(ly.layer(*LAYER[layer])).insert(
        pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def hwire(layer, x0, x1, y, width=WIRE):
    box(layer, min(x0, x1) - 0.2, y - width / 2, max(x0, x1) + 0.2, y + width / 2)


def vwire(layer, x, y0, y1, width=WIRE):
    box(layer, x - width / 2, min(y0, y1) - 0.2, x + width / 2, max(y0, y1) + 0.2)


def via(x, y, lower, upper):
    """Via stack; the caller draws the wires at both ends, except on Metal1."""
    for n in range(lower, upper):
        box(VIAS[n - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if n > lower:
            box(METALS[n - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    if lower == 1:
        box("Metal1", x - 0.105, y - 0.215, x + 0.105, y + 0.215)


def label(layer, text, x, y):
    top.shapes(ly.layer(*TEXT[layer])).insert(pya.DText(text, snap(x), snap(y)))


def boxes(cell, layer, trans=pya.DTrans()):
    found = set()
    for item in cell.begin_shapes_rec(ly.layer(*LAYER[layer])).each():
        if item.shape().is_box() or item.shape().is_polygon():
            b = item.shape().dbbox().transformed(item.dtrans()).transformed(trans)
            found.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
    return sorted(found)


DEVICES = {}


def device(kind, w, l, ng):
    """PCell variant and its active box, with w per finger."""
    key = (kind, snap(w * ng), l, ng)
    if key not in DEVICES:
        cell = ly.create_cell(kind, "SG13_dev", {"w": f"{key[1]:g}u", "l": f"{l:g}u", "ng": str(ng)})
        act = max(boxes(cell, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        DEVICES[key] = cell, act
    return DEVICES[key]


def swap(net):
    if net.endswith("P") and net != "VCLAMP":
        return net[:-1] + "N"
    if net.endswith("N"):
        return net[:-1] + "P"
    return net


def column_x(net):
    base = net[:-1] if net[-1] in "PN" and net[:-1] in SLOT else net
    side = 1 if net != base and net.endswith("N") else -1
    return side * (X0 + COLUMN * SLOT[base])


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# A row holds units side by side with their active tops on one line. Every
# strip reaches a Metal2 track of its net over or under the active area, and
# every gate reaches a Metal2 track above the row through a poly pad. A gate
# named "tie" is strapped to the strip at its unit's end (dummy fingers).

class Row:
    def __init__(self, above, sd_levels, gate_levels):
        self.top = snap(above - 0.95 - PITCH * max(len(gate_levels) - 1, 0) - 0.35)
        self.sd = {net: k for k, nets in enumerate(sd_levels) for net in nets.split()}
        self.gate = {net: k for k, nets in enumerate(gate_levels) for net in nets.split()}
        self.strips, self.fingers, self.tracks = [], [], {}
        self.bottom = self.top

    def sd_y(self, net):
        return self.top - 0.3 - PITCH * self.sd[net]

    def gate_y(self, net):
        return self.top + 0.95 + PITCH * self.gate[net]

    @staticmethod
    def width(unit):
        if unit[0] == "tap":
            return unit[2]
        _, act = device(*unit[1:5])
        return act[2] - act[0]

    def place(self, unit, x):
        if unit[0] == "tap":
            self.tap(x, *unit[1:])
            return
        _, kind, w, l, ng, gates, strips = unit
        cell, act = device(kind, w, l, ng)
        move = pya.DTrans(snap(x - act[0]), snap(self.top - act[3]))
        top.insert(pya.DCellInstArray(cell.cell_index(), move))
        metal = boxes(cell, "Metal1", move)
        poly = boxes(cell, "GatPoly", move)
        assert len(metal) == ng + 1 and len(poly) == ng, (kind, w, l, ng)
        for b, net in zip(metal, strips):
            self.strips.append(((b[0] + b[2]) / 2, b[1], b[3], net))
        for n, (b, net) in enumerate(zip(poly, gates)):
            end = metal[0] if n == 0 else metal[-1]
            self.fingers.append(((b[0] + b[2]) / 2, b[2] - b[0], net, (end[0] + end[2]) / 2))
        self.bottom = min(self.bottom, self.top - w)

    def tap(self, x, kind, width, height, net):
        y0 = self.top - height
        box("Activ", x, y0, x + width, self.top)
        box("Metal1", x + 0.05, y0 + 0.05, x + width - 0.05, self.top - 0.05)
        if kind == "p":
            box("pSD", x - 0.03, y0 - 0.03, x + width + 0.03, self.top + 0.03)
        nx, ny = int((width + 0.06) // 0.36), int((height + 0.06) // 0.36)
        cx = x + (width - nx * 0.36 + 0.2) / 2
        cy = y0 + (height - ny * 0.36 + 0.2) / 2
        for i in range(nx):
            for j in range(ny):
                box("Cont", cx + i * 0.36, cy + j * 0.36, cx + i * 0.36 + 0.16, cy + j * 0.36 + 0.16)
        self.strips.append((x + width / 2, y0 + 0.05, self.top - 0.05, net))
        self.bottom = min(self.bottom, y0)

    def group(self, x, units, swap_nets=True):
        """Places units from x rightwards, and their mirror image about x = 0."""
        widths = [self.width(unit) for unit in units]
        cursor = x
        for unit, width in zip(units, widths):
            self.place(unit, cursor)
            cursor += width + UNIT
        cursor = UNIT - cursor
        for unit, width in reversed(list(zip(units, widths))):
            self.place(self.mirrored(unit, swap_nets), cursor)
            cursor += width + UNIT
        return self

    def centred(self, units, swap_nets=False, gap=UNIT):
        """Places the P side of units to end gap / 2 left of x = 0."""
        span = group_width(units)
        return self.group(-span - gap / 2, units, swap_nets)

    @staticmethod
    def mirrored(unit, swap_nets):
        rename = swap if swap_nets else (lambda net: net)
        if unit[0] == "tap":
            return unit[:4] + (rename(unit[4]),)
        _, kind, w, l, ng, gates, strips = unit
        return ("mos", kind, w, l, ng, [rename(g) for g in reversed(gates)], [rename(s) for s in reversed(strips)])

    def finish(self):
        spans = {}
        for x, y0, y1, net in self.strips:
            y = self.sd_y(net)
            if y - 0.215 < y0:
                box("Metal1", x - 0.08, y, x + 0.08, y1 - 0.1)
                self.bottom = min(self.bottom, y - 0.215)
            via(x, y, 1, 2)
            spans.setdefault(("sd", net), []).append(x)

        # Poly pads sit 0.18 um above the active area and are widened to
        # 0.3 um only there, which keeps short gates clear of Gat.d.
        for x, l, net, end in self.fingers:
            half = max(l, 0.3) / 2
            box("GatPoly", x - l / 2, self.top, x + l / 2, self.top + 0.48)
            box("GatPoly", x - half, self.top + 0.18, x + half, self.top + 0.48)
            box("Cont", x - 0.08, self.top + 0.25, x + 0.08, self.top + 0.41)
            if net == "tie":
                box("Metal1", min(x, end) - 0.13, self.top + 0.2, max(x, end) + 0.13, self.top + 0.46)
                box("Metal1", end - 0.08, self.top - 0.1, end + 0.08, self.top + 0.46)
                continue
            y = self.gate_y(net)
            box("Metal1", x - 0.105, self.top + 0.2, x + 0.105, y)
            via(x, y, 1, 2)
            spans.setdefault(("gate", net), []).append(x)

        for (kind, net), xs in spans.items():
            y = self.gate_y(net) if kind == "gate" else self.sd_y(net)
            hwire("Metal2", min(xs), max(xs), y)
            self.tracks[kind, net] = [y, min(xs), max(xs)]
        self.bottom = snap(self.bottom)
        return self

    def reach(self, net, x, kind="sd"):
        """Extends a track to x and drops a via to Metal3 there."""
        y, x0, x1 = self.tracks[kind, net]
        hwire("Metal2", min(x0, x), max(x1, x), y)
        via(x, y, 2, 3)
        return y

    def well(self, depth):
        """One n-well over each side's PMOS and taps."""
        xs = [x for x, _, _, _ in self.strips if x < 0]
        for sign in (-1, 1):
            box("NWell", sign * (min(xs) - 0.9), self.top - depth - 0.6, sign * (max(xs) + 0.9), self.top + 0.31)


def join(net, taps=(), ys=(), both=False):
    """Brings row tracks of one net to its column, which also spans ys."""
    xs = [column_x(net)] + ([-column_x(net)] if both else [])
    for x in xs:
        found = list(ys)
        for row, kind in taps:
            found.append(row.reach(net, x, kind))
        vwire("Metal3", x, min(found), max(found))
    return xs[0], max(found)


# ----------------------------------------------------------------------------
# Resistors and capacitors
# ----------------------------------------------------------------------------

def group_width(units):
    return sum(Row.width(unit) for unit in units) + UNIT * (len(units) - 1)


def switch_group(row, x, units):
    """Switch units placed at x and mirrored, each copy in an n-well of its own."""
    row.group(x, units)
    span = group_width(units)
    depth = max(unit[2] if unit[0] == "mos" else unit[3] for unit in units)
    for x0 in (x, -x - span):
        box("NWell", x0 - 0.6, row.top - depth - 0.6, x0 + span + 0.6, row.top + 0.31)


def resistor(w, l, x, y):
    """rppd centred on (x, y); returns its two contact centres."""
    cell = ly.create_cell("rppd", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"})
    ends = boxes(cell, "Metal1")
    cx = (min(b[0] for b in ends) + max(b[2] for b in ends)) / 2
    cy = (min(b[1] for b in ends) + max(b[3] for b in ends)) / 2
    move = pya.DTrans(snap(x - cx), snap(y - cy))
    top.insert(pya.DCellInstArray(cell.cell_index(), move))
    return [((b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in boxes(cell, "Metal1", move)]


def capacitor(x, y, side=CAP):
    cell = ly.create_cell("cmim", "SG13_dev", {"w": f"{side:g}u", "l": f"{side:g}u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


def top_plate_down(x, y_cap):
    """TopMetal1 tab down from the plate to a Metal5 island, vias to Metal3."""
    box("TopMetal1", x - 0.82, y_cap + 1.0, x + 0.82, y_cap - 2.24)
    box("Metal5", x - 0.5, y_cap - 2.1, x + 0.5, y_cap - 1.1)
    box("TopVia1", x - 0.21, y_cap - 1.81, x + 0.21, y_cap - 1.39)
    via(x, y_cap - 1.6, 3, 5)
    return y_cap - 1.6


def top_plate_up(x, y_cap):
    """TopMetal1 tab up from the plate's upper edge to a Metal5 island, vias to Metal3."""
    box("TopMetal1", x - 0.82, y_cap - 1.0, x + 0.82, y_cap + 2.24)
    box("Metal5", x - 0.5, y_cap + 1.1, x + 0.5, y_cap + 2.1)
    box("TopVia1", x - 0.21, y_cap + 1.39, x + 0.21, y_cap + 1.81)
    via(x, y_cap + 1.6, 3, 5)
    return y_cap + 1.6


def top_plate_aside(x_plate, x, y):
    """TopMetal1 tab sideways from the plate edge to a Metal5 island at x."""
    box("TopMetal1", x_plate, y - 0.82, x + (0.63 if x > x_plate else -0.63), y + 0.82)
    box("Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    via(x, y, 3, 5)
    return y


def bottom_plate_down(x, y_cap, y):
    box("Metal5", x - 0.5, y_cap, x + 0.5, y - 0.3)
    via(x, y, 4, 5)


def bottom_plate_up(x, y_cap, y):
    box("Metal5", x - 0.5, y_cap, x + 0.5, y + 0.3)
    via(x, y, 4, 5)


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# C_CL below and C_IN above, each pair mirrored about x = 0. The C_IN top
# plates come down the middle to stage 1 on Metal3, clear of every other
# plate. The stage 3 outputs cross on Metal4 under the C_CL pair. The cmim
# Metal5 plate overlaps its square by 0.6 um, so 1.9 um between C_CL and
# C_IN leaves 0.7 um between plates wider than 10 um that run side by side
# for 27 um, where M5.f needs 0.6 um.

x_cap = -MIDDLE / 2 - 0.6 - CAP
y_cin = CAP + 1.9
for y in (0.0, y_cin):
    capacitor(x_cap, y)
    capacitor(-x_cap - CAP, y)
label("Metal5", "AP", x_cap + CAP / 2, y_cin - 0.3)
label("Metal5", "AN", -x_cap - CAP / 2, y_cin - 0.3)
label("TopMetal1", "XP", x_cap + CAP / 2, CAP / 2)
label("TopMetal1", "XN", -x_cap - CAP / 2, CAP / 2)

x_gp = -1.5
y_gp = top_plate_aside(x_cap + CAP - 0.31, x_gp, y_cin + 3.0)
top_plate_aside(-x_cap - CAP + 0.31, -x_gp, y_cin + 3.0)
x_xp = x_cap + 9.0
y_xp = top_plate_down(x_xp, 0.0)
top_plate_down(-x_xp, 0.0)

# stage 3 crosses here for a positive gain
CROSS = {"P": "D3N", "N": "D3P"}
y_cross = {"P": -2.8, "N": -4.6}
x_d3 = x_cap + 17.0
for side, sign in (("P", 1), ("N", -1)):
    net = CROSS[side]
    bottom_plate_down(sign * x_d3, 0.0, y_cross[side])
    hwire("Metal4", sign * x_d3, column_x(net), y_cross[side])
    via(column_x(net), y_cross[side], 3, 4)
d3_top = {CROSS[side]: y_cross[side] for side in "PN"}

# ----------------------------------------------------------------------------
# Auto-zero and clamp switches
# ----------------------------------------------------------------------------
# Each auto-zero switch and its dummy share an n-well tied to their own D1.
# The clamp switches sit in wells at VDD.

switches = Row(-2.2, ["GP GN", "D1P D1N", "XP XN", "VCLAMP", "VDD"], ["AZ1", "AZ1_B", "AZC", "AZC_B"])
az = [("mos", "pmos", *MOS["stage1.dummy"], ["AZ1"], ["GP", "GP"]),
      ("mos", "pmos", *MOS["stage1.switch"], ["AZ1_B"], ["GP", "D1P"]),
      ("tap", "n", 0.5, 1.0, "D1P")]
cl = [("mos", "pmos", *MOS["clamp.dummy"], ["AZC"], ["XP", "XP"]),
      ("mos", "pmos", *MOS["clamp.switch"], ["AZC_B"], ["XP", "VCLAMP"]),
      ("tap", "n", 0.5, 1.0, "VDD")]
x_az = -MIDDLE / 2 - group_width(az)
x_cl = x_xp + 1.5
for x, units in ((x_az, az), (x_cl, cl)):
    switch_group(switches, x, units)
switches.finish()

for net in ("AZ1", "AZ1_B", "AZC", "AZC_B"):
    y, x0, x1 = switches.tracks["gate", net]
    label("Metal2", net, x0, y)
y, x0, x1 = switches.tracks["sd", "VCLAMP"]
label("Metal2", "VCLAMP", x0, y)
for net, x in (("XP", x_xp), ("XN", -x_xp)):
    vwire("Metal3", x, switches.reach(net, x), y_xp)

# ----------------------------------------------------------------------------
# Stage 1 pair and tail
# ----------------------------------------------------------------------------
# One row of fingers, AABBBBAA with a tied dummy at each end, all sharing S1.
# The S1 track runs between the two drain tracks, so D1P and D1N have the
# same neighbours.

w, l, ng = MOS["stage1.pair"]
half = ng // 2
assert half % 2 == 0, "stage 1 halves share their outer source strips"
gates = ["tie"] + ["GP"] * half + ["GN"] * ng + ["GP"] * half + ["tie"]
drain = {"GP": "D1P", "GN": "D1N"}
strips = ["S1"] + ["S1" if n % 2 else drain[gates[n]] for n in range(1, len(gates))] + ["S1"]
pair1 = Row(switches.bottom - ROW, ["D1P", "S1", "D1N"], ["GP", "GN"])
unit = ("mos", "nmos", w / ng, l, len(gates), gates, strips)
pair1.place(unit, -Row.width(unit) / 2)
pair1.finish()

# A substrate tie as wide as the tail, between the pair and the tail, keeps
# every part of both within 20 um of a tie (LU.b); the footers' ties below
# the resistor array are too far. It runs under the whole pair, so both
# halves see the same substrate.
w, l, ng = MOS["stage1.tail"]
unit = ("mos", "nmos", w / ng, l, ng, ["NB"] * ng, [("T1", "S1")[n % 2] for n in range(ng + 1)])
span = Row.width(unit)
ties1 = Row(pair1.bottom - ROW, ["VSS"], [])
ties1.place(("tap", "p", span, 0.6, "VSS"), -span / 2)
ties1.finish()

tail1 = Row(ties1.bottom - ROW, ["S1", "T1"], ["NB"])
tail1.place(unit, -span / 2)
tail1.finish()

vwire("Metal3", x_gp, y_gp, pair1.reach("GP", x_gp, "gate"))
switches.reach("GP", x_gp)
vwire("Metal3", -x_gp, y_gp, pair1.reach("GN", -x_gp, "gate"))
switches.reach("GN", -x_gp)
join("S1", [(pair1, "sd"), (tail1, "sd")], both=True)

# ----------------------------------------------------------------------------
# Resistor array
# ----------------------------------------------------------------------------
# Each resistor is split into two series halves placed at +-x, the loads
# P N | N P and the degeneration S2 S3 | S3 S2, with a dummy at each end.
# The halves are joined in Metal1 at their lower ends, every join below
# those inside it.
#
# The rows further down run their Metal2 tracks across the array, so every
# via of the array is kept to the upper ends: VDD on one Metal2 line, and
# each other end up in Metal1 to its own Metal4 exit track in a band above
# the first row. No row height can then bring a track onto a via stack.

HALVES = [
    # inner to outer   resistor
    ("D1N",            "stage1.load"),
    ("D1P",            "stage1.load"),
    ("S3",             "stage3.degen"),
    ("S2",             "stage2.degen"),
    ("D2N",            "stage2.load"),
    ("D2P",            "stage2.load"),
    ("D3N",            "stage3.load"),
    ("D3P",            "stage3.load"),
]
LEVELS = ["D3", "S3", "D2", "S2", "D1"]      # exit tracks, top down


def upper_net(net, sign):
    """Net at the upper end of the half on side sign."""
    if net[-1] not in "PN":
        return net + ("P" if sign < 0 else "N")
    return net if (net[-1] == "P") == (sign < 0) else "VDD"


y_vdd = tail1.bottom - ROW - 0.5 - EXIT * len(LEVELS)
level = {net: y_vdd + EXIT * (len(LEVELS) - n) for n, net in enumerate(LEVELS)}


def halves(w, length, x):
    """Two rppd at +-x hanging from y_vdd; their (lower, upper) contacts by side."""
    return {sign: sorted(resistor(w, length, sign * x, y_vdd - 0.28 - length / 2), key=lambda p: p[1])
            for sign in (-1, 1)}


exit_y = {}
x_edge = 0.7
y_join = None
for net, name in HALVES:
    w, l = RES[name]
    x = x_edge + w / 2
    ends = halves(w, l / 2, x)
    x_edge += w + SPACE

    # upper ends
    for sign in (-1, 1):
        low, high = ends[sign]
        target = upper_net(net, sign)
        if target == "VDD":
            via(*high, 1, 2)
            continue
        y = level[target[:-1]]
        box("Metal1", high[0] - 0.15, high[1], high[0] + 0.15, y)
        via(high[0], y, 1, 4)
        hwire("Metal4", high[0], column_x(target), y)
        via(column_x(target), y, 3, 4)
        exit_y[target] = y

    # lower ends
    y_low = ends[-1][0][1]
    y = y_low if y_join is None else min(y_low, y_join - PITCH)
    if y < y_low:
        for sign in (-1, 1):
            box("Metal1", sign * x - 0.15, y, sign * x + 0.15, y_low)
    hwire("Metal1", -x, x, y)
    y_join = y

# dummies, both ends at VDD through a Metal1 strip outside
w = RES["stage3.load"][0]
x = x_edge + w / 2
ends = halves(w, max(RES[name][1] for _, name in HALVES) / 2, x)
x_strip = x + w / 2 + 0.5
for sign in (-1, 1):
    low, high = ends[sign]
    via(*high, 1, 2)
    for y in (low[1], high[1]):
        box("Metal1", sign * x, y - 0.15, sign * (x_strip + 0.15), y + 0.15)
    box("Metal1", sign * (x_strip - 0.15), low[1] - 0.15, sign * (x_strip + 0.15), high[1] + 0.15)
x_array = x_strip + 0.15

hwire("Metal2", column_x("VDD"), -column_x("VDD"), y_vdd)
for sign in (-1, 1):
    via(sign * column_x("VDD"), y_vdd, 2, 3)

# ----------------------------------------------------------------------------
# Stage 1 footer and stage 3 bleed
# ----------------------------------------------------------------------------
# From here on, rows stand beside the resistors. The footer is split into
# halves with substrate taps, and the bleed PMOS sit in wells at VDD.

gap = 2 * x_array + 1.6
w, l, ng = MOS["stage1.footer"]
foot1 = Row(y_vdd - 1.0, ["T1", "VSS"], ["PD_B"])
foot1.centred([("tap", "p", 1.0, w / ng, "VSS"),
               ("mos", "nmos", w / ng, l, ng // 2, ["PD_B"] * (ng // 2), [("VSS", "T1")[n % 2] for n in range(ng // 2 + 1)])],
              swap_nets=True, gap=gap).finish()
join("T1", [(tail1, "sd"), (foot1, "sd")], both=True)

w, l, ng = MOS["stage3.bleed"]
bleed = Row(foot1.bottom - ROW, ["VDD", "D3P D3N"], ["PB"])
bleed.centred([("tap", "n", 0.5, w / ng, "VDD"),
               ("mos", "pmos", w / ng, l, ng, ["PB"] * ng, [("VDD", "D3P")[n % 2] for n in range(ng + 1)])],
              swap_nets=True, gap=gap).finish()
bleed.well(w / ng)
y, x0, x1 = bleed.tracks["gate", "PB"]
label("Metal2", "PB", x0, y)

# ----------------------------------------------------------------------------
# Stages 2 and 3
# ----------------------------------------------------------------------------
# Pair halves ABBA about x = 0 with dummies at VSS, split tails and footers
# mirrored, substrate taps beside the footers. The pair tracks cross the
# resistor array and are ordered S P, D P, VSS, D N, S N, so that no P
# track runs beside an N track.

def stage(k, above, gate):
    out, src, mid = f"D{k}", f"S{k}", f"T{k}"

    w, l, ng = MOS[f"stage{k}.pair"]
    half = max(ng // 2, 1)
    finger = w / 2 / half
    alternate = lambda s, d: [(s, d)[n % 2] for n in range(half + 1)]
    pair = Row(above, [src + "P", out + "P", "VSS", out + "N", src + "N"], [gate + "P", gate + "N"])
    pair.centred([("mos", "nmos", finger, l, 1, ["tie"], ["VSS", "VSS"]),
                  ("mos", "nmos", finger, l, half, [gate + "P"] * half, alternate(src + "P", out + "P")),
                  ("mos", "nmos", finger, l, half, [gate + "N"] * half, alternate(src + "N", out + "N"))],
                 gap=gap).finish()

    w, l, ng = MOS[f"stage{k}.tail"]
    tail = Row(pair.bottom - ROW, [mid + "P " + mid + "N", src + "P " + src + "N"], ["NB"])
    tail.centred([("mos", "nmos", w / ng, l, ng, ["NB"] * ng, [(mid + "P", src + "P")[n % 2] for n in range(ng + 1)])],
                 swap_nets=True, gap=gap).finish()

    w, l, ng = MOS[f"stage{k}.footer"]
    foot = Row(tail.bottom - ROW, ["VSS", mid + "P " + mid + "N"], ["PD_B"])
    foot.centred([("tap", "p", 1.0, w / ng, "VSS"),
                  ("mos", "nmos", w / ng, l, ng, ["PD_B"] * ng, [("VSS", mid + "P")[n % 2] for n in range(ng + 1)])],
                 swap_nets=True, gap=gap).finish()
    return pair, tail, foot


stages = {2: stage(2, bleed.bottom - ROW, "D1")}
stages[3] = stage(3, stages[2][2].bottom - ROW, "G3")

pair2, tail2, foot2 = stages[2]
pair3, tail3, foot3 = stages[3]

# ----------------------------------------------------------------------------
# Stage 3 offset storage
# ----------------------------------------------------------------------------
# The switch row and C_3 sit under the resistor array, mirrored about x = 0,
# each switch and its dummy in an n-well tied to their own D3. G3P and G3N
# drop on Metal3 in the gap between the array and the rows, so the storage
# nodes stay short and clear of the clock columns. D2 reaches the bottom
# plates on Metal4 beside the top plate tabs.

store = Row(top.dbbox().bottom - ROW, ["G3P G3N", "D3P D3N"], ["AZ1", "AZ1_B"])
az3 = [("tap", "n", 0.5, 1.0, "D3P"),
       ("mos", "pmos", *MOS["stage3.switch"], ["AZ1_B"], ["D3P", "G3P"]),
       ("mos", "pmos", *MOS["stage3.dummy"], ["AZ1"], ["G3P", "G3P"])]
x_g3 = x_array + 0.4
switch_group(store, -x_g3 - UNIT - group_width(az3), az3)
store.finish()

y_c3 = store.bottom - 2.4 - CAP3
capacitor(-MIDDLE / 2 - CAP3, y_c3, CAP3)
capacitor(MIDDLE / 2, y_c3, CAP3)
x_d2 = MIDDLE / 2 + CAP3 - 0.5
d2_low = {}
for side, sign in (("P", -1), ("N", 1)):
    y = top_plate_up(sign * x_g3, y_c3 + CAP3)
    vwire("Metal3", sign * x_g3, pair3.reach("G3" + side, sign * x_g3, "gate"), y)
    store.reach("G3" + side, sign * x_g3)
    bottom_plate_up(sign * x_d2, y_c3 + CAP3, y)
    hwire("Metal4", sign * x_d2, column_x("D2" + side), y)
    via(column_x("D2" + side), y, 3, 4)
    d2_low["D2" + side] = y

# ----------------------------------------------------------------------------
# Nets along the columns
# ----------------------------------------------------------------------------

for side in ("P", "N"):
    join("D1" + side, [(switches, "sd"), (pair1, "sd"), (pair2, "gate")], ys=[exit_y["D1" + side]])
    join("D2" + side, [(pair2, "sd")], ys=[exit_y["D2" + side], d2_low["D2" + side]])
    join("D3" + side, [(pair3, "sd"), (bleed, "sd"), (store, "sd")], ys=[exit_y["D3" + side], d3_top["D3" + side]])
    for k in (2, 3):
        pair, tail, foot = stages[k]
        join(f"S{k}" + side, [(pair, "sd"), (tail, "sd")], ys=[exit_y[f"S{k}" + side]])
        join(f"T{k}" + side, [(tail, "sd"), (foot, "sd")])

rails = {
    "NB":   ([(tail1, "gate"), (tail2, "gate"), (tail3, "gate")], []),
    "PD_B": ([(foot1, "gate"), (foot2, "gate"), (foot3, "gate")], []),
    "VSS":  ([(ties1, "sd"), (foot1, "sd"), (pair2, "sd"), (foot2, "sd"), (pair3, "sd"), (foot3, "sd")], []),
    "VDD":  ([(switches, "sd"), (bleed, "sd")], [y_vdd]),
}
for net, (taps, ys) in rails.items():
    x, y = join(net, taps, ys=ys, both=True)
    label("Metal3", net, x, y)
for net in ("AZ1", "AZ1_B"):
    join(net, [(switches, "gate"), (store, "gate")], both=True)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
box_um = top.dbbox()
print(f"core: {box_um.width():.2f} x {box_um.height():.2f} um, {box_um.width() * box_um.height():.0f} um2")

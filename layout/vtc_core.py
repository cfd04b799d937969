# ----------------------------------------------------------------------
# vtc_core.py   KLayout drawing of one half-channel core
# ----------------------------------------------------------------------
import os
import sys

import pya

OUTPUT = os.environ.get("VTC_CORE_GDS", "build/layout/vtc_core.gds")

# ----------------------------------------------------------------------
# device sizes
# ----------------------------------------------------------------------
# One row per device of ip/vtc_core.sp and its children, with the nets in
# the order drain, gate, source, bulk. Bootswitch nets in lower case are
# local and take the switch's prefix.

BOOTSWITCH = {
    #  name      model   w      l     ng   drain   gate    source  bulk
    "ms":    ("nmos",  6.0,   0.13, 2,  "A",    "gate", "B",    "VSS"),
    "mc":    ("pmos",  3.0,   0.13, 2,  "cbt",  "gate", "chg",  "cbt"),
    "mcs":   ("pmos",  3.0,   0.13, 2,  "chg",  "ON",   "VDD",  "cbt"),
    "mbl":   ("nmos",  2.0,   0.13, 1,  "cbb",  "ONB",  "VSS",  "VSS"),
    "mdp":   ("pmos",  0.6,   0.13, 1,  "ond",  "ON",   "VDD",  "VDD"),
    "mdn":   ("nmos",  4.0,   0.13, 1,  "ond",  "ON",   "VSS",  "VSS"),
    "mtg":   ("nmos",  6.0,   0.13, 2,  "pg",   "ON",   "pgs",  "VSS"),
    "mts":   ("nmos",  6.0,   0.13, 2,  "pgs",  "ond",  "VSS",  "VSS"),
    "mp":    ("pmos",  8.0,   0.13, 4,  "gate", "pg",   "cbt",  "cbt"),
    "min":   ("nmos",  3.0,   0.13, 1,  "cbb",  "gate", "A",    "VSS"),
    "map":   ("pmos",  2.0,   0.13, 1,  "cbb",  "ond",  "A",    "VDD"),
    "mpu":   ("pmos",  1.0,   0.13, 1,  "pg",   "ON",   "VDD",  "VDD"),
    "mtn":   ("nmos",  2.0,   0.13, 1,  "pg",   "ON",   "cbb",  "VSS"),
    "mtb":   ("nmos",  1.0,   0.13, 1,  "pg",   "gate", "cbb",  "VSS"),
    "mcas":  ("nmos", 11.0,   0.13, 4,  "gate", "VDD",  "mid",  "VSS"),
    "moff":  ("nmos", 11.0,   0.13, 4,  "mid",  "ONB",  "VSS",  "VSS"),
    "mgp":   ("pmos",  6.0,   0.13, 2,  "mid",  "ONB",  "VDD",  "VDD"),
}
SWITCHES = {
    "s1": {"A": "IN", "B": "a", "ON": "PH1", "ONB": "PH1B"},
    "s2": {"A": "a",  "B": "y", "ON": "PH2", "ONB": "PH2B"},
}

CORE = {
    # c2bank range switch and inner plate reset
    "mr":    ("nmos",  4.0,   0.13, 1,  "x",     "RANGE", "inner", "VSS"),
    "mz":    ("nmos",  0.5,   0.13, 1,  "inner", "PH1",   "VSS",   "VSS"),
    # X and Y resets
    "mrx":   ("nmos",  4.0,   0.13, 1,  "x",     "PH1",   "VSS",   "VSS"),
    "mry":   ("nmos",  2.0,   0.13, 1,  "y",     "PH1",   "VSS",   "VSS"),
    # local PH2 and enable NAND
    "mlp":   ("pmos",  3.0,   0.13, 1,  "ph2l",  "PH2B",  "VDD",   "VDD"),
    "mln":   ("nmos",  1.0,   0.13, 1,  "ph2l",  "PH2B",  "VSS",   "VSS"),
    "mnap1": ("pmos",  1.0,   0.13, 1,  "enb",   "ph2l",  "VDD",   "VDD"),
    "mnap2": ("pmos",  1.0,   0.13, 1,  "enb",   "S",     "VDD",   "VDD"),
    "mnan1": ("nmos",  6.0,   0.13, 2,  "enb",   "ph2l",  "stack", "VSS"),
    "mnan2": ("nmos",  6.0,   0.13, 2,  "stack", "S",     "VSS",   "VSS"),
    # csource gain bit complements
    "mi0p":  ("pmos",  0.5,   0.13, 1,  "g0b",   "GAIN0", "VDD",   "VDD"),
    "mi0n":  ("nmos",  0.3,   0.13, 1,  "g0b",   "GAIN0", "VSS",   "VSS"),
    "mi1p":  ("pmos",  0.5,   0.13, 1,  "g1b",   "GAIN1", "VDD",   "VDD"),
    "mi1n":  ("nmos",  0.3,   0.13, 1,  "g1b",   "GAIN1", "VSS",   "VSS"),
    "mi2p":  ("pmos",  0.5,   0.13, 1,  "g2b",   "GAIN2", "VDD",   "VDD"),
    "mi2n":  ("nmos",  0.3,   0.13, 1,  "g2b",   "GAIN2", "VSS",   "VSS"),
    # csource branch switches and off paths
    "mb0":   ("pmos",  0.5,   0.13, 1,  "drain", "g0b",   "d0",    "VDD"),
    "mb1":   ("pmos",  1.0,   0.13, 1,  "drain", "g1b",   "d1",    "VDD"),
    "mb2":   ("pmos",  2.0,   0.13, 2,  "drain", "g2b",   "d2",    "VDD"),
    "mo0":   ("pmos",  1.5,   0.3,  1,  "VSS",   "o0",    "d0",    "VDD"),
    "mo1":   ("pmos",  3.0,   0.3,  1,  "VSS",   "o1",    "d1",    "VDD"),
    "mo2":   ("pmos",  6.0,   0.3,  1,  "VSS",   "o2",    "d2",    "VDD"),
    # csource off-path gate drivers, between VDD and VC
    "mo0p":  ("pmos",  0.5,   0.13, 1,  "o0",    "g0b",   "VDD",   "VDD"),
    "mo0n":  ("nmos",  0.3,   0.13, 1,  "o0",    "g0b",   "VC",    "VSS"),
    "mo1p":  ("pmos",  0.5,   0.13, 1,  "o1",    "g1b",   "VDD",   "VDD"),
    "mo1n":  ("nmos",  0.3,   0.13, 1,  "o1",    "g1b",   "VC",    "VSS"),
    "mo2p":  ("pmos",  0.5,   0.13, 1,  "o2",    "g2b",   "VDD",   "VDD"),
    "mo2n":  ("nmos",  0.3,   0.13, 1,  "o2",    "g2b",   "VC",    "VSS"),
    # csource cascode, steering pair and turn-on dummy
    "mc":    ("pmos", 24.0,   0.3,  4,  "cs",    "VC",    "drain", "VDD"),
    "msx":   ("pmos", 14.0,   0.13, 4,  "x",     "enb",   "cs",    "VDD"),
    "msd":   ("pmos", 14.0,   0.13, 4,  "VSS",   "dump",  "cs",    "VDD"),
    "mk":    ("pmos",  7.0,   0.13, 2,  "x",     "en",    "x",     "VDD"),
    # csource steering drive
    "menp":  ("pmos",  2.0,   0.13, 1,  "en",    "enb",   "VDD",   "VDD"),
    "menn":  ("nmos",  1.0,   0.13, 1,  "en",    "enb",   "VSS",   "VSS"),
    "mgp1":  ("pmos",  8.0,   0.13, 2,  "gdp",   "enb",   "VDD",   "VDD"),
    "mgp2":  ("pmos",  8.0,   0.13, 2,  "dump",  "sy",    "gdp",   "VDD"),
    "mgn1":  ("nmos",  1.0,   0.13, 1,  "dump",  "enb",   "VSS",   "VSS"),
    "mgn2":  ("nmos",  2.0,   0.13, 1,  "dump",  "sy",    "VSS",   "VSS"),
    # sense: skewed inverter and edge sharpener
    "msn":   ("nmos",  8.0,   0.25, 3,  "sx",    "x",     "VSS",   "VSS"),
    "msp":   ("pmos",  4.0,   0.25, 1,  "sx",    "x",     "VDD",   "VDD"),
    "msn2":  ("nmos",  4.0,   0.13, 1,  "sy",    "sx",    "VSS",   "VSS"),
    "msp2":  ("pmos",  4.0,   0.13, 1,  "sy",    "sx",    "VDD",   "VDD"),
    "msn3":  ("nmos",  6.0,   0.13, 2,  "S",     "sy",    "VSS",   "VSS"),
    "msp3":  ("pmos",  8.0,   0.13, 2,  "S",     "sy",    "VDD",   "VDD"),
}

# csource units: XMSB 11, XMS0 1, XMS1 2, XMS2 4, all 3u by 1.5u with the
# source on VDD and the gate on VB. The units share one diffusion and each
# inner drain column serves the two fingers beside it. XMSB and XMS0 have
# odd counts, so the row ends on drain columns of one finger each.
UNIT = {"w": 3.0, "l": 1.5}
UNIT_DRAINS = ["d0", "drain", "drain", "d2", "drain", "d1", "d2", "drain", "drain", "drain"]

CAPS = {
    #  name   top     bottom  w      l
    "c1":  ("a",     "VSS",  4.03,  4.03),   # XC1A..XC1D, 4 units
    "cf":  ("x",     "y",    4.03,  4.03),   # c2bank XCF1, XCF2
    "cs":  ("inner", "y",    4.03,  4.03),   # c2bank XCS1, XCS2
    "ct":  ("inner", "y",    3.07,  3.07),   # c2bank XCS3 and XCS4, ratio trim
    "cb":  ("cbt",   "cbb",  12.0,  12.0),   # bootswitch XCB
}

# ----------------------------------------------------------------------
# placement order
# ----------------------------------------------------------------------
NMOS_ORDER = ["ms", "min", "mtb", "mtn", "mbl", "mtg", "mts", "mdn", "mcas", "moff"]
CBT_ORDER = ["mc", "mcs", "mp"]
VDD_ORDER = ["mdp", "map", "mpu", "mgp"]
# R4 holds one slice a gain bit (its inverter, the off-path driver, the
# branch switch and the off path), then the cascode, the steering pair, its
# drive and the enable NAND. R5 has the NMOS of the slices, the resets and
# the sense chain, whose PMOS sit in a well of their own in R5 because R4
# has no room left. The drive and NAND NMOS follow under their partners,
# which keeps the enable and dump edges on short wires.
R4_ORDER = ["mi0p", "mo0p", "mb0", "mo0", "mi1p", "mo1p", "mb1", "mo1", "mi2p", "mo2p", "mb2", "mo2",
            "mc", "msd", "msx", "mk", "mgp2", "mgp1", "menp", "mnap2", "mnap1", "mlp"]
R5_ORDER = ["mi0n", "mo0n", "mi1n", "mo1n", "mi2n", "mo2n", "mry", "mz", "mr", "mrx", "msn", "msn2", "msn3"]
R5_WELL = ["msp", "msp2", "msp3"]
R5_DRIVE = ["mgn2", "mgn1", "menn", "mnan2", "mnan1", "mln"]

# ----------------------------------------------------------------------
# wiring tables
# ----------------------------------------------------------------------
# Metal3 lanes of each channel, from the bottom. Nets on one lane never
# overlap along it.
LANES = {
    "A": [["s1_chg", "s1_pgs", "s1_mid", "s2_chg", "s2_pgs", "s2_mid"],
          ["IN", "s2_gate"],
          ["s1_gate", "PH2"],
          ["PH1", "y", "s2_pg"],
          ["s1_cbb", "s2_cbb"],
          ["s1_pg", "PH2B"],
          ["PH1B", "s2_ond"],
          ["s1_ond"],
          ["a"],
          ["VDD"]],
    # The branch nets and the common drain sit at fixed voltages under the
    # cascode, so the lanes of channel B need no spacers.
    "B": [["VB"],
          ["d0", "d1"],
          ["d2"],
          ["drain"]],
    # VC runs between VSS and the static gain nets, so that no edge couples
    # into the cascode gate.
    "C": [["VSS", "stack", "PH2B"],
          ["VC", "dump"],
          ["GAIN0", "o0", "GAIN2", "enb"],
          ["g0b", "g1b", "y", "ph2l"],
          ["GAIN1", "g2b", "sx", "gdp"],
          ["o1", "inner", "sy"],
          ["PH1", "S"],
          ["o2", "en"],
          ["RANGE", "x"]],
}
PORT_LANES = {"IN": "A", "PH1": "A", "PH1B": "A", "PH2": "A", "PH2B": "A", "VB": "B", "VC": "C",
              "RANGE": "C", "GAIN2": "C", "GAIN1": "C", "GAIN0": "C", "S": "C"}
# top plate islands of the MIM array: unit letter, column or x, and the x of
# the Metal4 column when it is not under the island
ISLANDS = {"inner": ("i", 2, 16.3), "x": ("x", 21.6, None), "a": ("a", 27.3, None)}
BOOT_ISLANDS = {"s1": 2.55, "s2": 20.15}                # cbt islands, over their own rails
# nets joined on Metal1 along their row, with no lane
LOCAL = {"cs"}


def columns_table():
    """Metal4 columns: net, x and what each one joins."""
    sheet = array_bottom + 2.0
    return [
        ("VSS",    0.6,  [("rail", "r1"), ("lane", "C"), ("rail", "r5"), ("m5", sheet)]),
        ("VDD",    10.65, [("lane", "A"), ("rail", "r2"), ("rail", "r3")]),
        ("VDD",    31.15, [("lane", "A"), ("rail", "r2"), ("rail", "r3"), ("rail", "r4")]),
        ("VDD",    rows["r5"].pin_x["msp2", "sy"] - 0.5, [("rail", "r4"), ("rail", "r5")]),
        ("VSS",    rows["r5"].pin_x["menn", "en"] - 0.5, [("lane", "C"), ("rail", "r5")]),
        ("PH1",    7.41, [("lane", "A"), ("lane", "C")]),
        ("PH2B",   rows["r5"].pin_x["mln", "PH2B"], [("lane", "A"), ("lane", "C")]),
        ("y",      18.0, [("lane", "A"), ("lane", "C"), ("m5", unit_box(2, 1).center().y)]),
        ("a",      drops["a"][0], [("lane", "A"), ("m5", gap_y)]),
        ("x",      drops["x"][0], [("lane", "C"), ("m5", gap_y)]),
        ("inner",  drops["inner"][0], [("lane", "C"), ("m5", gap_y)]),
        ("s1_cbt", boot_islands["s1"][0], [("m5", boot_islands["s1"][1]), ("rail", "r2")]),
        ("s2_cbt", boot_islands["s2"][0], [("m5", boot_islands["s2"][1]), ("rail", "r2")]),
        ("s1_cbb", 8.5,  [("lane", "A"), ("m5", lane_y("A", "s1_cbb") + 1.2)]),
        ("s2_cbb", 27.2, [("lane", "A"), ("m5", lane_y("A", "s2_cbb") + 1.2)]),
    ]


# ----------------------------------------------------------------------
# layers and rules
# ----------------------------------------------------------------------
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("vtc_core")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
    "tm1": (126, 0), "m1_label": (8, 25), "m3_label": (30, 25),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}

VIA = 0.19            # Via1 to Via4
TOPVIA = 0.42
WIRE = 0.2            # Metal2 to Metal4
LANE = 0.45           # Metal3 lane pitch
GAP = 0.65            # between the actives of neighbouring devices
STANDARD_WIDTH = 0.81  # active of a single 0.13 um finger
WELL_GAP = 2.8        # between the actives of two wells
SPACING = {"m2": 0.21, "m3": 0.21, "m4": 0.21, "m5": 0.21, "tm1": 1.64}

# device frame, rail side down, heights from the active's lower edge
LO_PAD = (-0.49, -0.20)
HI_PAD = (0.62, 0.91)         # above the active's upper edge
POLY_BAR = (0.18, 0.48)       # above the active's upper edge
RAIL = (-1.70, -0.76)
TAPS = {"ntap1": (1.0, -0.73), "ptap1": (0.78, -0.67)}    # size and upper edge, Metal1 inside the rail
TAP = -1.73


def dbu(value):
    return int(round(value * 200)) * 5


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(LAYER[layer]).insert(pya.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1))))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ----------------------------------------------------------------------
# wires
# ----------------------------------------------------------------------
# Every shape from Metal2 up is kept with its net, so that two nets that
# come too close are reported here rather than as a short in LVS.
wires = []


def wire(layer, net, x0, y0, x1, y1):
    box(top, layer, x0, y0, x1, y1)
    wires.append((layer, net, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def vertical(layer, net, x, y0, y1, end=0.145):
    low, high = min(y0, y1), max(y0, y1)
    if high - low + 2 * end < 0.76:
        middle = (low + high) / 2
        low, high = middle - 0.38 + end, middle + 0.38 - end
    wire(layer, net, x - WIRE / 2, low - end, x + WIRE / 2, high + end)


def horizontal(layer, net, y, x0, x1, end=0.145):
    low, high = min(x0, x1), max(x0, x1)
    if high - low + 2 * end < 0.76:
        middle = (low + high) / 2
        low, high = middle - 0.38 + end, middle + 0.38 - end
    wire(layer, net, low - end, y - WIRE / 2, high + end, y + WIRE / 2)


def via(level, x, y):
    square(top, f"v{level}", x, y, VIA)


def stack(net, x, y, low, high):
    """Vias from Metal low up to Metal high at one point, with pads between."""
    for level in range(low, high):
        via(level, x, y)
        if level + 1 < high:
            vertical(f"m{level + 1}", net, x, y, y)


def clashes():
    """Pairs of nets on one layer that come closer than its spacing."""
    shapes = {}
    for layer, net, x0, y0, x1, y1 in wires:
        shapes.setdefault(layer, {}).setdefault(net, pya.Region()).insert(pya.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))
    found = []
    for layer, nets in shapes.items():
        names = sorted(nets)
        for index, net in enumerate(names):
            for other in names[index + 1:]:
                overlap = nets[net] & nets[other]
                pairs = nets[net].separation_check(nets[other], dbu(SPACING[layer]))
                if not overlap.is_empty():
                    where = overlap.bbox().center()
                elif not pairs.is_empty():
                    where = next(pairs.each()).first.p1
                else:
                    continue
                found.append(f"{layer}: {net} and {other} near ({where.x / 1000:.2f}, {where.y / 1000:.2f})")
    return found


# ----------------------------------------------------------------------
# devices
# ----------------------------------------------------------------------

class Device:
    """A kit MOS PCell with its diffusion columns strapped and its gate
    brought out at the left, in a frame whose rail side is below."""

    def __init__(self, name, model, w, l, ng, columns, gate, rail):
        self.name = name
        self.cell = layout.create_cell(f"dev_{name}")
        pcell = layout.create_cell(model, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        self.cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
        metal = sorted({(shape.box.left, shape.box.right) for shape in pcell.shapes(layout.layer(8, 0)).each()})
        active = pya.Box()
        for shape in pcell.shapes(layout.layer(1, 0)).each():
            active += shape.box
        gate_end = max(shape.box.right for shape in pcell.shapes(layout.layer(5, 0)).each()) / 1000
        self.left, self.right, h = active.left / 1000, active.right / 1000, active.top / 1000
        centres = [(left + right) / 2000 for left, right in metal]
        half = (metal[0][1] - metal[0][0]) / 2000
        if not len(centres) == ng + 1 == len(columns):
            sys.exit(f"{name}: {len(centres)} diffusion columns drawn for {ng} fingers")
        self.pins = []

        # diffusion columns, even ones to the rail side unless only the odd ones are on it
        flip = columns[0] != rail and columns[1] == rail
        for start in (0, 1):
            side = start ^ flip
            runs = []
            for index in range(start, ng + 1, 2):
                if runs and columns[runs[-1][-1]] == columns[index]:
                    runs[-1].append(index)
                else:
                    runs.append([index])
            low, high = LO_PAD if side == 0 else (h + HI_PAD[0], h + HI_PAD[1])
            for run in runs:
                net, first, last = columns[run[0]], centres[run[0]], centres[run[-1]]
                for index in run:
                    box(self.cell, "m1", centres[index] - half, h * side, centres[index] + half, low if side == 0 else high)
                box(self.cell, "m1", first - half, low, last + half, high)
                if net != rail:
                    box(self.cell, "m1", first - 0.145, low, first + 0.145, high)
                    self.pins.append((net, first, (low + high) / 2))
                elif side == 0:
                    box(self.cell, "m1", first - half, RAIL[1], last + half, low)
                else:
                    # a dummy: its upper columns go round the left end to the rail
                    box(self.cell, "m1", self.left - 0.45, low, first, high)
                    box(self.cell, "m1", self.left - 0.45, RAIL[1], self.left - 0.19, high)

        # gate bar with its contact at the left end
        gate_x = self.left - 0.32
        box(self.cell, "poly", self.left - 0.47, h + POLY_BAR[0], gate_end, h + POLY_BAR[1])
        square(self.cell, "cont", gate_x, h + 0.33, 0.16)
        box(self.cell, "m1", self.left - 0.45, h + 0.13, self.left - 0.19, h + 0.53)
        if gate != rail:
            self.pins.append((gate, gate_x, h + 0.33))
        self.height = h
        self.top = h + HI_PAD[1]


def build(name, spec, rail, columns=None):
    model, w, l, ng, drain, gate, source, bulk = spec
    if columns is None:
        low = drain if drain in (rail, *LOCAL) else source
        high = source if low == drain else drain
        columns = [low if index % 2 == 0 else high for index in range(ng + 1)]
    return Device(name, model, w, l, ng, columns, gate, rail)


def switch_devices(prefix, names):
    ports = SWITCHES[prefix]
    found = []
    for name in names:
        model, w, l, ng, *nets = BOOTSWITCH[name]
        nets = [ports.get(net, net if net in ("VDD", "VSS") else f"{prefix}_{net}") for net in nets]
        found.append((f"{prefix}_{name}", (model, w, l, ng, *nets)))
    return found


def core_devices(names):
    return [(name, CORE[name]) for name in names]


# ----------------------------------------------------------------------
# rows
# ----------------------------------------------------------------------

class Row:
    """Devices side by side on rails, hanging up from them (up) or down from
    them. Each group has its own rail segment, its own n-well when it is
    PMOS, and may be shifted towards the channel that the row faces."""

    def __init__(self, name, up, groups, start=1.4, taps=True):
        self.name, self.up, self.taps = name, up, taps
        self.groups, self.placed, x = [], [], start
        for group in groups:
            x = group.get("at", x)
            if self.groups and group["well"] and not self.groups[-1]["well"]:
                x += WELL_GAP - GAP
            begin, members = x, []
            for member in group["devices"]:
                dev = build(member[0], member[1], group["rail"], *member[2:])
                members.append((dev, x - dev.left))
                x += dev.right - dev.left + GAP
            end = x - GAP
            # the first rail of every row reaches the left edge for the VSS column
            self.groups.append({"x0": begin - 0.6 if self.groups else 0.2, "x1": end + 0.6, "rail": group["rail"],
                                "well": group["well"], "shift": group.get("shift", 0.0), "members": members,
                                "top": max(dev.top for dev, _ in members)})
            self.placed += [(dev, origin, group.get("shift", 0.0)) for dev, origin in members]
            x = end + (WELL_GAP if group["well"] else GAP) + group.get("space", 0)
        self.right = max(group["x1"] for group in self.groups)
        # Shifted groups reach into the channel, so they do not count here.
        self.top = max(group["top"] for group in self.groups)

    def left_of(self, name):
        return next(origin + dev.left for dev, origin, _ in self.placed if dev.name == name)

    def y(self, local, shift=0.0):
        return self.base + shift + local if self.up else self.base - shift - local

    def place(self, base):
        self.base, self.pins, self.pin_x = base, [], {}
        for dev, origin, shift in self.placed:
            top.insert(pya.CellInstArray(dev.cell.cell_index(),
                                         pya.Trans(0, not self.up, dbu(origin), dbu(self.y(0, shift)))))
            self.pins += [(net, origin + x, self.y(y, shift)) for net, x, y in dev.pins]
            self.pin_x.update({(dev.name, net): origin + x for net, x, y in dev.pins})
        for index, group in enumerate(self.groups):
            x0, x1, shift, well = group["x0"], group["x1"], group["shift"], group["well"]
            box(top, "m1", x0, self.y(RAIL[0], shift), x1, self.y(RAIL[1], shift))
            # substrate rails of one net join across the gap between groups
            if index and not well and self.groups[index - 1]["rail"] == group["rail"] and not self.groups[index - 1]["well"]:
                other = self.groups[index - 1]
                box(top, "m1", other["x1"] - 0.2, self.y(RAIL[0], other["shift"]), x0 + 0.5, self.y(RAIL[1], shift))
            # An ntap1 narrower than 1 um draws too narrow a buried layer (NBL.a).
            kind = "ntap1" if well else "ptap1"
            size, upper = TAPS[kind]
            tap = layout.create_cell(kind, "SG13_dev", {"w": f"{size:g}u", "l": f"{size:g}u"})
            # A group under 6 um takes one tap, because the buried layers of two
            # would come closer than NBL.b allows.
            count = max(2 if x1 - x0 > 6 else 1, int((x1 - x0) / 8) + 1) if self.taps else 0
            for number in range(count):
                tx = x0 + 0.5 + number * (x1 - x0 - 1.0 - size) / max(count - 1, 1)
                ty = self.y(upper - size, shift) if self.up else self.y(upper, shift)
                top.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(dbu(tx), dbu(ty))))
            if well:
                box(top, "nwell", x0 - 0.3, self.y(TAP - 0.3, shift), x1 + 0.3, self.y(group["top"], shift))
                # one p+ implant over the group, so that neighbours leave no gap
                left = min(origin + dev.left for dev, origin in group["members"]) - 0.18
                right = max(origin + dev.right for dev, origin in group["members"]) + 0.18
                height = max(dev.height for dev, _ in group["members"])
                box(top, "psd", left, self.y(-0.3, shift), right, self.y(height + 0.3, shift))

    def rail(self, net, x):
        for group in self.groups:
            if group["rail"] == net and group["x0"] + 0.2 <= x <= group["x1"] - 0.2:
                return self.y((RAIL[0] + RAIL[1]) / 2, group["shift"])
        sys.exit(f"no {net} rail of {self.name} at x = {x:.2f}")


# ----------------------------------------------------------------------
# placement
# ----------------------------------------------------------------------
unit_columns = UNIT_DRAINS[:1] + [net for drain in UNIT_DRAINS[1:] for net in ("VDD", drain)]
unit_count = len(unit_columns) - 1
unit_spec = ("pmos", UNIT["w"] * unit_count, UNIT["l"], unit_count, "drain", "VB", "VDD", "VDD")
dummy_spec = ("pmos", UNIT["w"], UNIT["l"], 1, "VDD", "VDD", "VDD", "VDD")

rows = {
    "r1": Row("r1", True, [
        {"well": None, "rail": "VSS", "devices": switch_devices("s1", NMOS_ORDER) + switch_devices("s2", NMOS_ORDER)},
    ]),
    "r2": Row("r2", False, [
        {"well": "s1_cbt", "rail": "s1_cbt", "devices": switch_devices("s1", CBT_ORDER)},
        {"well": "VDD", "rail": "VDD", "devices": switch_devices("s1", VDD_ORDER)},
        {"well": "s2_cbt", "rail": "s2_cbt", "devices": switch_devices("s2", CBT_ORDER)},
        {"well": "VDD", "rail": "VDD", "devices": switch_devices("s2", VDD_ORDER)},
    ]),
    "r3": Row("r3", True, [
        {"well": "VDD", "rail": "VDD", "devices": [("dummy_left", dummy_spec), ("units", unit_spec, unit_columns),
                                                   ("dummy_right", dummy_spec)]},
    ], taps=False),
    "r4": Row("r4", True, [
        {"well": "VDD", "rail": "VDD", "devices": core_devices(R4_ORDER)},
    ]),
    "r5": Row("r5", False, [
        {"well": None, "rail": "VSS", "devices": core_devices(R5_ORDER)},
        {"well": "VDD", "rail": "VDD", "devices": core_devices(R5_WELL)},
        {"well": None, "rail": "VSS", "devices": core_devices(R5_DRIVE)},
    ]),
}

# Pins go to the channel that their row faces, except where listed.
FACES = {"r1": "A", "r2": "A", "r3": "B", "r4": "C", "r5": "C"}
R4_TO_B = {"drain", "d0", "d1", "d2"}


def channel_of(row, net):
    if row == "r4" and net in R4_TO_B:
        return "B"
    return FACES[row]


# vertical stack
def lanes_height(name):
    return len(LANES[name]) * LANE + 0.3


channels = {}
y = 0.3 - TAP
rows["r1"].place(y)
channels["A"] = y + rows["r1"].top + 0.35
y = channels["A"] + lanes_height("A") + 0.35 + rows["r2"].top
rows["r2"].place(y)
y += -TAP + 0.3 + 0.62 + 0.3 - TAP
rows["r3"].place(y)
channels["B"] = y + rows["r3"].top + 0.35
y = channels["B"] + lanes_height("B") + 0.35 - TAP
rows["r4"].place(y)
channels["C"] = y + rows["r4"].top + 0.35
y = channels["C"] + lanes_height("C") + 0.35 + rows["r5"].top
rows["r5"].place(y)
HEIGHT = y - TAP + 0.3
WIDTH = max(row.right for row in rows.values()) + 0.7

# one n-well over R3, channel B and R4
box(top, "nwell", 0.4, rows["r3"].y(0), rows["r4"].groups[-1]["x1"] + 0.3, rows["r4"].y(0))


def lane_y(channel, net):
    for index, lane in enumerate(LANES[channel]):
        if net in lane:
            return channels[channel] + 0.15 + LANE / 2 + index * LANE
    sys.exit(f"no lane for {net} in channel {channel}")


# ----------------------------------------------------------------------
# pins to lanes
# ----------------------------------------------------------------------
reach = {}


def touch(channel, net, x):
    reach.setdefault((channel, net), []).append(x)


# A pin below its channel rises on Metal2. One above it comes down on
# Metal4, so that the stubs of the two rows never meet.
local = {}
for name, row in rows.items():
    for net, x, y in row.pins:
        if net in LOCAL:
            local.setdefault(net, []).append((x, y))
            continue
        channel = channel_of(name, net)
        target = lane_y(channel, net)
        via(1, x, y)
        if target > y:
            vertical("m2", net, x, y, target)
            via(2, x, target)
        else:
            for level in (2, 3):
                vertical(f"m{level}", net, x, y, y)
                via(level, x, y)
            vertical("m4", net, x, y, target)
            via(3, x, target)
        touch(channel, net, x)

# The cascode node stays on Metal1 along the pads on the rail side of the
# cascode and the switch pair, which keeps it short and off the lanes.
for net, points in local.items():
    xs, ys = [x for x, _ in points], {round(y, 3) for _, y in points}
    if len(ys) != 1:
        sys.exit(f"{net}: pins of a local net are not in line")
    y = ys.pop()
    box(top, "m1", min(xs) - 0.145, y - 0.145, max(xs) + 0.145, y + 0.145)


def metal4_column(net, x, points):
    """A Metal4 column at x through lanes, rails and Metal5 points."""
    ys = []
    for kind, where in points:
        if kind == "lane":
            y = lane_y(where, net)
            via(3, x, y)
            touch(where, net, x)
        elif kind == "rail":
            y = rows[where].rail(net, x)
            stack(net, x, y, 1, 4)
        else:
            y = where
            via(4, x, y)
        ys.append(y)
    vertical("m4", net, x, min(ys), max(ys))


# ----------------------------------------------------------------------
# MIM array: C1, C2 bank and a ring of dummies
# ----------------------------------------------------------------------
# Rows from the bottom; a is C1, x and i are the fixed and switched C2
# units, d a dummy with both plates on VSS. Top plates leave through
# islands in the gap between the two inner rows. The small ratio trim (t)
# sits centred in a unit's place.
ARRAY = ["ddddddd",
         "dtixaad",
         "dtixaad",
         "ddddddd"]
LETTERS = {"a": "c1", "x": "cf", "i": "cs", "t": "ct"}
PITCH = 5.5
ROW_GAP = 2.9
ENCLOSURE = 0.6
INSET = 0.125
size = CAPS["c1"][2]
unit_rows = [0, PITCH, PITCH + size + ROW_GAP, 2 * PITCH + size + ROW_GAP]
array_width = (len(ARRAY[0]) - 1) * PITCH + size
array_left = (WIDTH - array_width) / 2
array_bottom = HEIGHT - 0.8 - unit_rows[-1] - size


def unit_box(column, row):
    x, y = array_left + column * PITCH, array_bottom + unit_rows[row]
    return pya.DBox(x, y, x + size, y + size)


def region(boxes, grow=0.0):
    found = pya.Region()
    for one in boxes:
        found.insert(pya.Box(dbu(one.left - grow), dbu(one.bottom - grow), dbu(one.right + grow), dbu(one.top + grow)))
    return found.merged()


def draw_region(layer, net, found):
    top.shapes(LAYER[layer]).insert(found)
    for one in found.decompose_trapezoids_to_region().each():
        bbox = one.bbox()
        wires.append((layer, net, bbox.left / 1000, bbox.bottom / 1000, bbox.right / 1000, bbox.top / 1000))


members, slots = {}, {}
cells = {}
for row, letters in enumerate(ARRAY):
    for column, letter in enumerate(letters):
        slot = unit_box(column, row)
        slots.setdefault(letter, []).append(slot)
        side = CAPS[LETTERS[letter]][2] if letter in LETTERS else size
        unit = pya.DBox(slot.center().x - side / 2, slot.center().y - side / 2, slot.center().x + side / 2,
                        slot.center().y + side / 2)
        members.setdefault(letter, []).append(unit)
        if side not in cells:
            cells[side] = layout.create_cell("cmim", "SG13_dev", {"w": f"{side:g}u", "l": f"{side:g}u"})
        top.insert(pya.CellInstArray(cells[side].cell_index(), pya.Trans(dbu(unit.left), dbu(unit.bottom))))


def bounds(boxes):
    whole = pya.DBox()
    for one in boxes:
        whole += one
    return whole


gap_y = array_bottom + unit_rows[1] + size + ROW_GAP / 2
SHEET_SPACE = 0.25
SQUARE = 0.4


def position(unit):
    row = min(range(len(unit_rows)), key=lambda index: abs(array_bottom + unit_rows[index] + size / 2 - unit.center().y))
    return round((unit.center().x - size / 2 - array_left) / PITCH), row


# Each top plate meets its island on TopMetal1 in the gap. A net may then
# drop from the island to its Metal4 column on a Metal5 strip in the gap.
islands, drops = {}, {}
for net, (letter, column, drop) in ISLANDS.items():
    x = unit_box(column, 1).center().x if isinstance(column, int) else column
    islands[net] = (x, gap_y)
    drops[net] = (drop if drop is not None else x, gap_y)
strips = [pya.DBox(min(x, drops[net][0]) - SQUARE, y - SQUARE, max(x, drops[net][0]) + SQUARE, y + SQUARE)
          for net, (x, y) in islands.items()]
holes = region(strips, SHEET_SPACE)

c2_block = bounds(members["x"] + members["i"] + members["t"])
y_sheet = region([c2_block], ENCLOSURE)
vss_sheet = region([bounds(sum(members.values(), []))], ENCLOSURE) - y_sheet.sized(dbu(SHEET_SPACE))
vss_sheet += region([pya.DBox(0.3, array_bottom + 1.5, array_left, array_bottom + 2.5)])
draw_region("m5", "y", y_sheet - holes)
draw_region("m5", "VSS", vss_sheet - holes)

# top plates: a finger over each unit of a two-row column to a bridge in
# the gap, and a strap along its row from a unit that stands alone
for letters, net in (("a", "a"), ("x", "x"), ("it", "inner")):
    units = [unit for letter in letters for unit in members[letter]]
    places = {position(unit): unit for unit in units}
    paired = [unit for (column, row), unit in places.items() if (column, 3 - row) in places]
    plates = [pya.DBox(unit.left + INSET, min(unit.bottom + INSET, gap_y), unit.right - INSET, max(unit.top - INSET, gap_y))
              for unit in paired]
    span = bounds(paired)
    plates.append(pya.DBox(span.left + INSET, gap_y - 0.82, span.right - INSET, gap_y + 0.82))
    for unit in units:
        if unit not in paired:
            other = min(paired, key=lambda one: abs(one.center().x - unit.center().x) + abs(one.center().y - unit.center().y))
            plates.append(pya.DBox(unit.center().x, unit.center().y - 0.82, other.center().x, unit.center().y + 0.82))
    draw_region("tm1", net, region(plates))
    x, y = islands[net]
    draw_region("m5", net, region([strip for strip in strips if strip.contains(pya.DPoint(x, y))]))
    square(top, "tv1", *islands[net], TOPVIA)
    via(4, *drops[net])

# dummies: one TopMetal1 ring, tied down to the VSS sheet between units
active_units = [slot for letter in LETTERS for slot in slots[letter]]
draw_region("tm1", "VSS", region([bounds(members["d"])], -INSET) - region(active_units, PITCH - size + INSET))
for column in (0, 2, 4, 5):
    for row in (0, 3):
        square(top, "tv1", (unit_box(column, row).right + unit_box(column + 1, row).left) / 2,
               unit_box(column, row).center().y, TOPVIA)

# ----------------------------------------------------------------------
# bootstrap capacitors
# ----------------------------------------------------------------------
# Each top plate leaves on a TopMetal1 tab to an island above its own
# well's rail, where the cbt column drops straight onto the rail.
boot_size = CAPS["cb"][2]
boot_cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{boot_size:g}u", "l": f"{boot_size:g}u"})
boot_bottom = 2.2
boot_islands = {}
for prefix in SWITCHES:
    island_x = BOOT_ISLANDS[prefix]
    left = island_x + 1.3
    top.insert(pya.CellInstArray(boot_cell.cell_index(), pya.Trans(dbu(left), dbu(boot_bottom))))
    island_y = boot_bottom + boot_size / 2
    draw_region("m5", f"{prefix}_cbb", region([pya.DBox(left, boot_bottom, left + boot_size, boot_bottom + boot_size)],
                                              ENCLOSURE))
    draw_region("m5", f"{prefix}_cbt", region([pya.DBox(island_x - 0.4, island_y - 0.4, island_x + 0.4, island_y + 0.4)]))
    draw_region("tm1", f"{prefix}_cbt", region([pya.DBox(island_x - 0.82, island_y - 0.82, left + 1.0, island_y + 0.82)]))
    square(top, "tv1", island_x, island_y, TOPVIA)
    via(4, island_x, island_y)
    boot_islands[prefix] = (island_x, island_y, left)

# ----------------------------------------------------------------------
# Metal4 columns
# ----------------------------------------------------------------------
for net, x, points in columns_table():
    metal4_column(net, x, points)

# ----------------------------------------------------------------------
# lanes and port labels
# ----------------------------------------------------------------------
for (channel, net), xs in sorted(reach.items()):
    horizontal("m3", net, lane_y(channel, net), min(xs), max(xs))

for net, channel in PORT_LANES.items():
    xs = reach[channel, net]
    top.shapes(LAYER["m3_label"]).insert(pya.Text(net, dbu(min(xs)), dbu(lane_y(channel, net))))
for net, row in (("VSS", "r1"), ("VDD", "r4")):
    x0 = rows[row].groups[0]["x0"]
    top.shapes(LAYER["m1_label"]).insert(pya.Text(net, dbu(x0 + 0.3), dbu(rows[row].rail(net, x0 + 0.3))))

# ----------------------------------------------------------------------
# checks and output
# ----------------------------------------------------------------------
problems = clashes()
for line in problems:
    print("clash", line)
print(f"vtc_core: {WIDTH:.2f} um by {HEIGHT:.2f} um, {WIDTH * HEIGHT:.0f} um2")
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
if problems:
    sys.exit(f"{len(problems)} clashes between nets")

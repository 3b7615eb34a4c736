#!/usr/bin/env python3
"""Draw the csa core of cells/csa.spice with IHP's PCells into build/layout/csa.gds.

We keep `in` on the input transistor's gate bus, one Metal3 spine and the array's TopMetal1,
with amp, fb, sense and buf behind vdd or vss, because each fF between in and the output side
adds 2% to Cf.
"""

import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]
os.environ.setdefault("KLAYOUT_PATH", str(KIT))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/csa.gds"

# Device sizes of cells/csa.spice: name: (kind, w, l, ng) in um, w the total width.
# The devices in MATCHED are drawn as two equal halves in parallel where a half is still 0.3 um
# wide, so that each pair can be interdigitated; LVS merges the halves back into the schematic's
# device. A pair too narrow to halve is drawn as one device each, still between dummies.
SIZES = {
    "XMin": ("p", 2800, 0.4, 140),
    "XMbleed": ("n", 120, 2, 12),
    "XMcasp": ("p", 40, 0.5, 4),
    "XMcasn": ("n", 40, 0.5, 4),
    "XMboost": ("n", 10, 1, 1),
    "XMboostload": ("p", 1.5, 2, 1),
    "XMload": ("n", 30, 1, 3),
    "XMrdiode": ("n", 1.28, 4, 1),
    "XMrtail": ("n", 1, 4, 1),
    "XMrsink": ("n", 2, 2, 1),
    "XMrsense": ("n", 2, 2, 1),
    "XMrdiodep": ("p", 1, 2, 1),
    "XMrreturn": ("p", 1, 2, 1),
    "XMssink": ("n", 1, 4, 1),
    "XMsdiode": ("p", 2, 4, 1),
    "XMstail": ("p", 0.5, 4, 1),
    "XMstanding": ("p", 1, 4, 1),
    "XMsref": ("p", 2, 4, 1),
    "XMssense": ("p", 2, 4, 1),
    "XMsmirror": ("n", 1, 8, 1),
    "XMsout": ("n", 1, 8, 1),
    "XMcomp": ("n", 0.5, 20, 1),
    "XMbuf": ("p", 100, 0.5, 10),
    "XMbufsrc": ("p", 32, 2, 4),
}
MATCHED = {"XMrsink", "XMrsense", "XMrdiodep", "XMrreturn", "XMsref", "XMssense"}
RESISTORS = {"XRbleed": (4, 51), "XRload": (2, 38.2)}  # w, l
BIG_CAPS = {"XCcomp": 25.8, "XChold1": 25.8, "XChold2": 25.8}  # side of the MIM
UNIT = 2.54  # the 10 fF unit of Cf (5) and Ctest (16)

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
          "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
          "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "psd": (14, 0), "tgo": (44, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4", "m5": "tv1"}  # the cut above each metal
TRACK = 0.3  # width of a Metal2 track and of a Metal3 vertical
PITCH = 0.6  # track pitch
GAP = 1.0  # between the actives of neighbours in a row

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("csa")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def grid(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(db.DText(text, grid(x), grid(y)))


def cuts(layer, x1, y1, x2, y2):
    """An array of cuts inside the box, kept 0.05 um (Metal) or 0.42 um (TopMetal1) from its edges."""
    size, space, margin = {"cont": (0.16, 0.18, 0.07), "tv1": (0.42, 0.42, 0.42)}.get(layer, (0.19, 0.22, 0.06))
    x1, y1, x2, y2 = min(x1, x2) + margin, min(y1, y2) + margin, max(x1, x2) - margin, max(y1, y2) - margin
    nx, ny = max(1, int((x2 - x1 + space) / (size + space) + 1e-6)), max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
    x0, y0 = (x1 + x2 - nx * size - (nx - 1) * space) / 2, (y1 + y2 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            rect(layer, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, low, high):
    """Metal from low to high over the box, with the cuts between."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for level in levels:
        rect(level, x1, y1, x2, y2)
    for level in levels[:-1]:
        cuts(CUTS[level], x1, y1, x2, y2)


def via(x, y, low, high, half=0.15):
    stack(x - half, y - half, x + half, y + half, low, high)


_pcells = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in _pcells:
        cell = layout.create_cell(name, "SG13_dev", {k: v for k, v in parameters.items()})
        if cell is None:
            raise SystemExit(f"the PCell {name} {parameters} was not made")
        _pcells[key] = cell
    return _pcells[key]


def place(cell, x, y, rotation=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, db.DVector(grid(x), grid(y)))))


def shapes_of(cell, layer):
    return [box.to_dtype(layout.dbu) for box in (s.bbox() for s in db.Region(cell.begin_shapes_rec(index[layer])).each())]


def um(value):
    return f"{value:g}u"


# Rows of transistors

TAP_M1 = 0.42  # half height of a horizontal tap row's Metal1


def tap_row(kind, x1, x2, yc, net):
    """A horizontal ntap1 or ptap1 row, 1 um high, with a Metal2 rail over it."""
    place(pcell(kind, w="1u", l=um(round(x2 - x1, 3))), x2, yc - 0.5, 1)
    rect("m2", x1, yc - 0.5, x2, yc + 0.5)
    cuts("v1", x1 + 0.16, yc - TAP_M1, x2 - 0.16, yc + TAP_M1)


class Row:
    """Devices whose actives share their top edge. Strips rise to tracks under the rail; gates fall to tracks below."""

    def __init__(self, name, rail, rail_y, tracks, gates):
        self.name, self.rail, self.rail_y = name, rail, rail_y
        self.tracks = {net: k for k, nets in enumerate(tracks) for net in nets}
        self.gates = {net: k for k, nets in enumerate(gates) for net in nets}
        self.count = len(tracks)
        self.ytop = rail_y - 1.1 - (self.count - 1) * PITCH - 0.45
        self.devices, self.spans = {}, {}

    def track_y(self, net):
        return self.ytop + 0.45 + self.tracks[net] * PITCH

    def gate_y(self, net):
        return self.ylow - 0.45 - self.gates[net] * PITCH

    @property
    def ylow(self):
        return min(device["y0"] for device in self.devices.values()) - 0.62

    @property
    def bottom(self):
        return self.ylow - 0.45 - (max(self.gates.values(), default=0)) * PITCH - TRACK / 2

    def reach(self, kind, net, x):
        span = self.spans.setdefault((kind, net), [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    def mos(self, name, x, nets, gate, kind=None, w=None, l=None, ng=None, diode=None):
        """Place a transistor with its active's left edge at x. nets are the even and odd strips' nets."""
        if kind is None:
            kind, w, l, ng = SIZES[name.split(".")[0]]
            if halved(name.split(".")[0]):
                w /= 2
        cell = pcell("pmosHV" if kind == "p" else "nmosHV", w=um(w), l=um(l), ng=str(ng))
        width = w / ng
        y0 = self.ytop - width
        place(cell, x, y0)
        strips = sorted((box.center().x + x for box in shapes_of(cell, "m1")))
        fingers = sorted(((box.left + x, box.right + x) for box in shapes_of(cell, "poly")))
        self.devices[name] = {"x": x, "y0": y0, "right": x + max(b.right for b in shapes_of(cell, "activ")),
                              "strips": strips, "fingers": fingers, "kind": kind, "nets": nets, "gate": gate, "diode": diode}
        # gate bus: poly under the fingers, a contact on each, Metal1 over the contacts
        rect("poly", fingers[0][0], y0 - 0.62, fingers[-1][1], y0 - 0.18)
        centres = [(a + b) / 2 for a, b in fingers]
        for c in centres:
            rect("cont", c - 0.08, y0 - 0.48, c + 0.08, y0 - 0.32)
        rect("m1", centres[0] - 0.13, y0 - 0.53, centres[-1] + 0.13, y0 - 0.27)
        return self.devices[name]

    def wire(self):
        """Connect every placed device to its tracks and rail, as its nets say."""
        for name, d in self.devices.items():
            y0, strips, centres = d["y0"], d["strips"], [(a + b) / 2 for a, b in d["fingers"]]
            if d["gate"] == self.rail:  # a dummy: gate, source and drain on the rail
                rect("m1", strips[0] - 0.08, y0 - 0.53, strips[-1] + 0.08, y0 + 0.1)
            elif d["diode"] is not None:  # the diode's strip joins the gate bus
                xd = strips[d["diode"]]
                rect("m1", min(centres[0], xd) - 0.13, y0 - 0.53, max(centres[0], xd) + 0.08, y0 - 0.27)
                rect("m1", xd - 0.08, y0 - 0.53, xd + 0.08, y0 + 0.1)
            for i, x in enumerate(strips):
                net = d["nets"][i % 2] if d["gate"] != self.rail else self.rail
                if net is None:
                    continue
                if net == self.rail:
                    rect("m1", x - 0.08, y0, x + 0.08, self.rail_y)
                else:
                    y = self.track_y(net)
                    rect("m1", x - 0.08, y0, x + 0.08, y)
                    rect("m1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)
                    rect("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                    self.reach("T", net, x)
            if d["gate"] in self.gates:
                x, y = centres[0], self.gate_y(d["gate"])
                rect("m1", x - 0.1, y, x + 0.1, y0 - 0.4)
                rect("m1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)
                rect("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                self.reach("G", d["gate"], x)

    def y(self, kind, net):
        return self.track_y(net) if kind == "T" else self.gate_y(net)

    def draw_tracks(self):
        for (kind, net), (x1, x2) in self.spans.items():
            y, middle, half = self.y(kind, net), (x1 + x2) / 2, max((x2 - x1) / 2 + 0.15, 0.3)
            rect("m2", middle - half, y - TRACK / 2, middle + half, y + TRACK / 2)
        # no two nets on one track may meet
        for kind in "TG":
            used = {}
            for (k, net), (x1, x2) in self.spans.items():
                if k != kind:
                    continue
                level = (self.tracks if kind == "T" else self.gates)[net]
                for other, (a, b) in used.get(level, []):
                    if x1 - 0.65 < b and a < x2 + 0.65:
                        raise SystemExit(f"row {self.name}: {net} and {other} meet on {kind}{level} ({x1:.2f}-{x2:.2f}, {a:.2f}-{b:.2f})")
                used.setdefault(level, []).append((net, (x1, x2)))

    def extent(self):
        return min(d["x"] for d in self.devices.values()), max(d["right"] for d in self.devices.values())


VERTICALS = []


def vertical(net, x, *ends, low=None, high=None):
    """A Metal3 line at x joining the tracks given as (row, 'T' or 'G'); low and high stretch it."""
    ys = []
    for row, kind in ends:
        row.reach(kind, net, x)
        ys.append(row.y(kind, net))
        via(x, ys[-1], "m2", "m3")
    ys += [y for y in (low, high) if y is not None]
    y1, y2 = min(ys), max(ys)
    for other, ox, oy1, oy2 in VERTICALS:
        if other != net and abs(ox - x) < 0.51 and oy1 - 0.3 < y2 and y1 < oy2 + 0.3:
            raise SystemExit(f"the verticals of {net} and {other} meet at x {x:.2f}")
    VERTICALS.append((net, x, y1, y2))
    rect("m3", x - TRACK / 2, y1 - 0.15, x + TRACK / 2, y2 + 0.15)
    return y1, y2


def halved(name):
    """Matched devices are drawn as two equal halves where each half is still wide enough."""
    return name in MATCHED and SIZES[name][1] / 2 >= 0.3


def width(name):
    kind, w, l, ng = SIZES[name]
    return 0.3 + ng * (l + 0.38)


def pair(a, b):
    """The members of a matched pair, each (name, drain, source, gate, diode): ABBA of halves, or AB."""
    def strips(member, flip):
        name, drain, source, gate, diode = member
        nets = (source, drain) if flip else (drain, source)
        return name, nets, gate, (1 if flip else 0) if diode else None

    if halved(a[0]) and halved(b[0]):
        return [strips((a[0] + ".a",) + a[1:], False), strips((b[0] + ".a",) + b[1:], True),
                strips((b[0] + ".b",) + b[1:], False), strips((a[0] + ".b",) + a[1:], True)]
    return [strips(a, False), strips(b, True)]


def group(row, x, members, like):
    """Matched devices side by side at GAP, each (name, nets, gate, diode), a dummy of like at each end."""
    kind, w, l, ng = SIZES[like]
    w = w / 2 if halved(like) else w
    right = row.mos(f"dummy.{like}.l", x, (row.rail, row.rail), row.rail, kind, w, l, ng)["right"]
    for name, nets, gate, diode in members:
        right = row.mos(name, right + GAP, nets, gate, diode=diode)["right"]
    return row.mos(f"dummy.{like}.r", right + GAP, (row.rail, row.rail), row.rail, kind, w, l, ng)["right"]


# the matched groups: the reset pair, its mirror and the slow loop's pair
RESET_PAIR = pair(("XMrsink", "in", "rtail", "vref", False), ("XMrsense", "rmirror", "rtail", "sense", False))
MIRROR = pair(("XMrdiodep", None, "vdd", "rmirror", True), ("XMrreturn", "in", "vdd", "rmirror", False))
SLOW_PAIR = pair(("XMsref", "smirror", "stail", "vref", False), ("XMssense", "vcomp", "stail", "sense", False))


def span(members, like):
    """The width of a group of members with its two dummies."""
    return (len(members) + 2) * width(like) + (len(members) + 1) * GAP  # a half has the same fingers


# Row C from the left: the bleed sink, cascode, booster and load sink with the verticals of vcg
# and n2 between them, then the reset part, whose verticals of vcomp, sense and vref pass just
# left of the pair. Row A: the cascode, the verticals of n1 and vcg, the input transistor.
C_LEFT = {"XMbleed": 4.0}
C_LEFT["XMcasn"] = C_LEFT["XMbleed"] + width("XMbleed") + 1.64
C_LEFT["XMboost"] = C_LEFT["XMcasn"] + width("XMcasn") + 1.68
C_LEFT["XMload"] = C_LEFT["XMboost"] + width("XMboost") + 1.62
C_RESET = C_LEFT["XMload"] + width("XMload") + 3.76
X_N1 = 4.0 + width("XMcasp") + 1.0
X_VCG = X_N1 + 2.2
XMIN_X = X_VCG + 1.0
C_TAILS = ["XMssink", "XMrdiode", "XMrtail", "XMsmirror", "XMsout"]
X_VCOMP = C_RESET + sum(width(name) + GAP for name in C_TAILS)
X_SENSE, X_VREF = X_VCOMP + 1.0, X_VCOMP + 2.0
C_PAIR = X_VCOMP + 3.3
C_COMP = C_PAIR + span(RESET_PAIR, "XMrsink") + 1.5
X_SPINE = max(C_COMP + width("XMcomp"), XMIN_X + width("XMin")) + 1.5

# Row A: the vdd well's big devices, and the buffer on a well of its own
A = Row("A", "vdd", 0.0, [["n1", "vss"], ["amp", "vcg", "buf"]], [["vcp", "vbp_filtered", "fb"]])
A.mos("XMcasp", 4, ("n1", "amp"), "vcp")
xmin = A.mos("XMin", XMIN_X, ("vdd", "n1"), "in")
A.mos("XMboostload", max(xmin["right"] + 4.5, X_SPINE + 3.0), ("vdd", "vcg"), "vbp_filtered")
bufsrc = A.mos("XMbufsrc", A.devices["XMboostload"]["right"] + GAP + 0.3, ("vdd", "buf"), "vbp_filtered")
buf = A.mos("XMbuf", bufsrc["right"] + 3.8, ("buf", "vss"), "fb")
A_MID = A.ylow - 0.45 - 0.15 - 0.45 - 0.5  # the tap row under row A is row B's rail

# Row B: the slow loop's PMOS left of the sense and vref verticals, the reset mirror right of them,
# and after the mirror the place of one more small PMOS into in (the standing source)
B = Row("B", "vdd", A_MID, [["stail", "in"], ["smirror"], ["vcomp"]], [["vref", "rmirror"], ["sense"], ["sdiode"]])
x = X_SENSE - 1.0 - span(SLOW_PAIR, "XMsref") - 1.5 - width("XMstail") - GAP - width("XMsdiode")
B.mos("XMsdiode", x, ("vdd", None), "sdiode", diode=1)
B.mos("XMstail", B.devices["XMsdiode"]["right"] + GAP, ("vdd", "stail"), "sdiode")
group(B, B.devices["XMstail"]["right"] + 1.5, SLOW_PAIR, "XMsref")
x = group(B, X_VREF + 1.6, MIRROR, "XMrdiodep")
if "XMstanding" in SIZES:
    B.mos("XMstanding", x + 1.5, ("vdd", "in"), "sdiode")

# Row C: the NMOS
C_RAIL = min(B.bottom - 0.45 - 0.5, min(d["y0"] for d in B.devices.values()) - 2.6)
C = Row("C", "vss", C_RAIL, [["sbleed", "n2", "in"], ["n1", "sload", "sdiode", "smirror", "rmirror"], ["vcg", "rtail"], ["amp", "vcomp"]],
        [["vbleed", "vcg", "n2", "vload", "ireset", "smirror", "vref"], ["sense"], ["vcomp"]])
C.mos("XMbleed", C_LEFT["XMbleed"], ("sbleed", "n1"), "vbleed")
C.mos("XMcasn", C_LEFT["XMcasn"], ("n2", "amp"), "vcg")
C.mos("XMboost", C_LEFT["XMboost"], ("vss", "vcg"), "n2")
C.mos("XMload", C_LEFT["XMload"], ("sload", "n2"), "vload")
x = C_RESET
for name, nets, gate, diode in [("XMssink", ("vss", "sdiode"), "ireset", None), ("XMrdiode", ("vss", None), "ireset", 1),
                                ("XMrtail", ("vss", "rtail"), "ireset", None), ("XMsmirror", ("vss", "smirror"), "smirror", 1),
                                ("XMsout", ("vss", "vcomp"), "smirror", None)]:
    x = C.mos(name, x, nets, gate, diode=diode)["right"] + GAP
group(C, C_PAIR, RESET_PAIR, "XMrsink")
xmcomp = C.mos("XMcomp", C_COMP, ("in", "vss"), "vcomp")

for row in (A, B, C):
    row.wire()

# Verticals of rows A to C
X_AMP, X_SBLEED = 2.5, 3.5
vertical("n1", X_N1, (A, "T"), (C, "T"))
vertical("vcg", X_VCG, (A, "T"), (C, "T"))
vertical("vcg", C.devices["XMcasn"]["x"] - 0.8, (C, "T"), (C, "G"))
vertical("n2", C.devices["XMboost"]["x"] - 0.6, (C, "T"), (C, "G"))
vertical("sdiode", C.devices["XMssink"]["strips"][1] + 0.65, (B, "G"), (C, "T"))
vertical("smirror", C.devices["XMsmirror"]["right"] + 0.5, (B, "T"), (C, "T"))
vertical("sense", X_SENSE, (B, "G"), (C, "G"))
vertical("vref", X_VREF, (B, "G"), (C, "G"))
rmirror = C.devices["XMrsense.a"]["strips"][1], C.devices["XMrsense.b"]["strips"][0]
vertical("rmirror", sum(rmirror) / 2, (B, "G"), (C, "T"))
X_VDD = xmin["right"] + 0.9
vertical("vdd", X_VDD, high=A.rail_y, low=A_MID)
via(X_VDD, A.rail_y, "m2", "m3")
via(X_VDD, A_MID, "m2", "m3")
X_VSS = (C.devices["XMload"]["right"] + C.devices["XMssink"]["x"]) / 2
C_LOW = C.bottom - 0.45 - 0.5  # the tap row under row C
vertical("vss", X_VSS, high=C.rail_y, low=C_LOW)
via(X_VSS, C.rail_y, "m2", "m3")
via(X_VSS, C_LOW, "m2", "m3")

# in: the input transistor's gate bus, and the spine down its right end
bus_y = xmin["y0"] - 0.4
rect("m1", sum(xmin["fingers"][-1]) / 2, bus_y - 0.13, X_SPINE + 0.2, bus_y + 0.13)
via(X_SPINE, bus_y, "m1", "m3", 0.2)

# the buffer's well tie, at buf, and its drain to vss
tie_x = buf["right"] + 0.8
place(pcell("ntap1", w="1u", l=um(round(A.ytop - buf["y0"], 3))), tie_x, buf["y0"])
y = A.track_y("buf")
rect("m1", tie_x + 0.3, A.ytop - 0.3, tie_x + 0.7, y + 0.145)
rect("v1", tie_x + 0.405, y - 0.095, tie_x + 0.595, y + 0.095)
A.reach("T", "buf", tie_x + 0.5)
X_BUF_VSS = tie_x + 2.6
X_FB = X_BUF_VSS + 1.4
A.reach("T", "vss", X_BUF_VSS)
via(X_BUF_VSS, A.track_y("vss"), "m2", "m3")

# Row D: the degenerations, the output and hold capacitors, and the array of Cf and Ctest

def resistor(name, x, y):
    """An rppd lying along x, its body from x, its lower edge at y. Returns its (left, right) Metal1 contacts."""
    w, l = RESISTORS[name]
    cell = pcell("rppd", w=um(w), l=um(l))
    trans = db.DTrans(1, False, db.DVector(grid(x + l + 0.61), grid(y)))
    place(cell, x + l + 0.61, y, 1)
    pads = sorted((trans * box for box in shapes_of(cell, "m1")), key=lambda box: box.left)
    return pads[0], pads[-1]


R1_Y = C_LOW - 0.5 - 1.5 - RESISTORS["XRbleed"][0]
R2_Y = R1_Y - 2.0 - RESISTORS["XRload"][0]
for name, x_end, y_row, net in (("XRbleed", X_SBLEED, R1_Y, "sbleed"), ("XRload", C.spans[("T", "sload")][0], R2_Y, "sload")):
    left, right = resistor(name, x_end - 0.33, y_row)
    via(left.center().x, left.center().y, "m1", "m3", 0.2)
    vertical(net, left.center().x, (C, "T"), low=left.center().y)
    rect("m1", right.left, right.center().y, right.right, C_LOW)  # the other end to the vss tap row

# output and hold capacitors: top plates (TopMetal1) through a tab and TopVia1 to a Metal5 island,
# bottom plates (Metal5) down to the vss rail
CAP_Y = R2_Y - 0.61 - 1.5 - 3.6 - BIG_CAPS["XCcomp"] - 0.6
P = 4.2  # the array's pitch
ARRAY_X = X_SPINE - 4 * P - UNIT / 2
ARRAY_Y = C_LOW - 0.5 - 1.5 - 4.6 - 0.6 - 4 * P - UNIT
OUT = 3.2  # how far the dummies' plates reach out of the array
BOTTOM = min(CAP_Y - 0.6 - 2.0, ARRAY_Y - 0.6 - OUT - 1.5) - 1.0


def big_cap(name, x, tabs):
    side = BIG_CAPS[name]
    place(pcell("cmim", w=um(side), l=um(side)), x, CAP_Y)
    rect("m5", x - 0.6, CAP_Y - 0.6, x + side + 0.6, BOTTOM - 0.6)  # the bottom plate, down to the rail
    stack(x, BOTTOM - 0.5, x + side, BOTTOM + 0.5, "m2", "m5")
    island = CAP_Y + side + 0.6 + 0.7
    for tab in tabs:
        rect("tm1", tab - 1.0, CAP_Y + side - 1.0, tab + 1.0, island + 1.2)
        rect("tv1", tab - 0.21, island + 0.35, tab + 0.21, island + 0.77)
    rect("m5", min(tabs) - 1.0, island, max(tabs) + 1.0, island + 3.0)
    return island + 2.3


cap_left = X_AMP - 1.0
island = big_cap("XCcomp", cap_left, [X_AMP + 0.3])
via(X_AMP, island, "m3", "m5", 0.2)
vertical("amp", X_AMP, (A, "T"), (C, "T"), low=island)
hold1 = cap_left + BIG_CAPS["XCcomp"] + 1.2 + 2.0
hold2 = X_VCOMP - BIG_CAPS["XChold2"] + 4.0
island = big_cap("XChold1", hold1, [hold1 + 2.0])
island = big_cap("XChold2", hold2, [hold2 + 2.0, X_VCOMP + 0.3])
rect("m5", hold1 + 1.0, island - 2.3, hold2 + 3.0, island + 0.7)
via(X_VCOMP, island, "m3", "m5", 0.2)
vertical("vcomp", X_VCOMP, (B, "T"), (C, "T"), (C, "G"), low=island)

# the array: 9 x 5 units at a pitch of 4.2 um; Cf in the middle of the middle row, Ctest around
# it, a ring of dummies with both plates on vss, and one dummy with both plates on in, where in
# comes down to the TopMetal1 of the units
def role(r, c):
    if (r, c) == (4, 4):
        return "in"
    if r in (0, 4) or c in (0, 8):
        return "vss"
    return "fb" if r == 2 and 2 <= c <= 6 else "test"


def unit(r, c):
    return ARRAY_X + c * P, ARRAY_Y + r * P


roles = {(r, c): role(r, c) for r in range(5) for c in range(9)}
for (r, c), net in roles.items():
    x, y = unit(r, c)
    place(pcell("cmim", w=um(UNIT), l=um(UNIT)), x, y)
    if c < 8 and roles[r, c + 1] == net and net != "in":
        rect("m5", x + UNIT + 0.6, y - 0.6, x + P - 0.6, y + UNIT + 0.6)
    if r < 4 and roles[r + 1, c] == net and net != "in":
        rect("m5", x - 0.6, y + UNIT + 0.6, x + UNIT + 0.6, y + P - 0.6)
bridges = [((r, c), (r, c + 1)) for r in (1, 3) for c in range(1, 7)]
bridges += [((1, c), (2, c)) for c in (1, 7)] + [((2, c), (3, c)) for c in range(1, 8)] + [((3, 4), (4, 4))]
for (r1, c1), (r2, c2) in bridges:
    x1, y1 = unit(r1, c1)
    x2, y2 = unit(r2, c2)
    if r1 == r2:
        rect("tm1", x1 + UNIT - 0.01, y1 + UNIT / 2 - 0.82, x2 + 0.01, y1 + UNIT / 2 + 0.82)
    else:
        rect("tm1", x1 + UNIT / 2 - 0.82, y1 + UNIT - 0.01, x1 + UNIT / 2 + 0.82, y2 + 0.01)
# each vss dummy: its TopMetal1 out of the ring and down to its own Metal5 through TopVia1
for (r, c), net in roles.items():
    if net != "vss":
        continue
    x, y = unit(r, c)
    cx, cy = x + UNIT / 2, y + UNIT / 2
    dx, dy = (0, -1) if r == 0 else (0, 1) if r == 4 else (-1, 0) if c == 0 else (1, 0)
    far = (cx + dx * (UNIT / 2 + OUT), cy + dy * (UNIT / 2 + OUT))
    near = (cx + dx * (UNIT / 2 - 0.6), cy + dy * (UNIT / 2 - 0.6))
    half = 0.9
    if dx:
        rect("tm1", near[0], cy - half, far[0], cy + half)
        rect("m5", cx + dx * (UNIT / 2 + 0.5), cy - half, far[0], cy + half)
        t = far[0] - dx * 0.71
        rect("tv1", t - 0.21, cy - 0.21, t + 0.21, cy + 0.21)
    else:
        rect("tm1", cx - half, near[1], cx + half, far[1])
        rect("m5", cx - half, cy + dy * (UNIT / 2 + 0.5), cx + half, far[1])
        t = far[1] - dy * 0.71
        rect("tv1", cx - 0.21, t - 0.21, cx + 0.21, t + 0.21)
        if r == 0 and c != 4:  # the bottom row carries the ring to the vss rail
            rect("m5", cx - half, far[1], cx + half, BOTTOM - 0.6)
            stack(cx - half, BOTTOM - 0.5, cx + half, BOTTOM + 0.5, "m2", "m5")
# in: the dummy at (4, 4) out to a Metal5 island, and down the stack to the spine
x, y = unit(4, 4)
cx = x + UNIT / 2
rect("tm1", cx - 1.0, y + UNIT - 0.5, cx + 1.0, y + UNIT + 0.6 + 1.9)
rect("m5", cx - 1.0, y + UNIT + 0.6, cx + 1.0, y + UNIT + OUT + 1.2)
rect("tv1", cx - 0.21, y + UNIT + 1.05, cx + 0.21, y + UNIT + 1.47)
IN_Y = y + UNIT + OUT + 0.6
via(X_SPINE, IN_Y, "m3", "m5", 0.2)
vertical("in", X_SPINE, (B, "T"), (C, "T"), high=bus_y, low=IN_Y)
# test: from the plate of (1, 4) down on Metal4 under the dummy row to the lower edge
x, y = unit(1, 4)
cx = x + UNIT / 2
stack(cx - 0.5, y - 0.55, cx + 0.5, y - 0.05, "m4", "m5")
rect("m4", cx - 0.5, y - 0.05, cx + 0.5, BOTTOM - 2.0)
TEST = (cx, BOTTOM - 1.6)
# fb: from the Cf bar's right end on Metal4 to the right of the array, and up to the buffer's gate
x, y = unit(2, 6)
stack(x + UNIT + 0.07, y + UNIT / 2 - 0.5, x + UNIT + 0.53, y + UNIT / 2 + 0.5, "m4", "m5")
rect("m4", x + UNIT + 0.07, y + UNIT / 2 - 0.3, X_FB + 0.3, y + UNIT / 2 + 0.3)
via(X_FB, y + UNIT / 2, "m3", "m4")
vertical("fb", X_FB, (A, "G"), low=y + UNIT / 2)
vertical("vss", X_BUF_VSS, high=A.track_y("vss"), low=BOTTOM)
via(X_BUF_VSS, BOTTOM, "m2", "m3")
vertical("vss", X_VSS, high=C_LOW, low=BOTTOM)  # onto the hold capacitor's stack to the rail
tap_row("ptap1", cap_left - 0.6, X_BUF_VSS + 0.6, BOTTOM, "vss")

for row in (A, B, C):
    row.draw_tracks()

# tap rows: vdd over and under row A (row B's rail), vss over and under row C
tap_row("ntap1", 3.0, bufsrc["right"] + 0.2, A.rail_y, "vdd")
tap_row("ntap1", xmin["x"] - 0.5, X_VDD + 0.4, A_MID, "vdd")
C_X1, C_X2 = 3.5, X_SPINE - 1.0
tap_row("ptap1", C_X1, C_X2, C.rail_y, "vss")
tap_row("ptap1", C_X1, C_X2, C_LOW, "vss")

# wells and thick oxide
b_left, b_right = B.extent()
b_low = min(d["y0"] for d in B.devices.values())
rect("nwell", 2.8, A_MID - 0.74, bufsrc["right"] + 1.0, A.rail_y + 0.74)
rect("nwell", b_left - 1.2, b_low - 1.0, b_right + 1.2, A_MID)
rect("nwell", buf["x"] - 0.8, buf["y0"] - 0.8, tie_x + 1.5, A.ytop + 0.8)
for row in (A, B, C):
    left, right = row.extent()
    rect("tgo", left - 0.8, row.ylow - 0.3, right + 0.8, row.ytop + 0.8)

# port labels, one on the metal of each port's net
def gate_drop(row, name):
    return sum(row.devices[name]["fingers"][0]) / 2


PORTS = {
    "in": ("m1", X_SPINE - 1.0, bus_y),
    "test": ("m4", *TEST),
    "amp": ("m3", X_AMP, C.track_y("amp") - 2.0),
    "fb": ("m3", X_FB, C.rail_y),
    "sense": ("m2", X_SENSE, C.gate_y("sense")),
    "buf": ("m2", tie_x + 0.5, A.track_y("buf")),
    "vref": ("m2", X_VREF, C.gate_y("vref")),
    "vbleed": ("m2", gate_drop(C, "XMbleed"), C.gate_y("vbleed")),
    "vload": ("m2", gate_drop(C, "XMload"), C.gate_y("vload")),
    "vcp": ("m2", gate_drop(A, "XMcasp"), A.gate_y("vcp")),
    "vbp_filtered": ("m2", gate_drop(A, "XMbufsrc"), A.gate_y("vbp_filtered")),
    "ireset": ("m2", gate_drop(C, "XMrdiode"), C.gate_y("ireset")),
    "vdd": ("m2", 5.0, A.rail_y),
    "vss": ("m2", 5.0, BOTTOM),
}
for net, (layer, x, y) in PORTS.items():
    label(layer, net, x, y)


# output
GDS.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(GDS))
print(f"wrote {GDS.relative_to(ROOT)}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

#!/usr/bin/env python3
"""Draw the csa core of cells/csa.spice with IHP's PCells into build/layout/csa.gds.

We keep `in` on the input transistor's gate bus, one Metal3 spine and the array's TopMetal1,
with amp, fb, sense and buf behind vdd or vss, because each fF between in and the output side
adds 2% to Cf. The power-up path's rows under row C reach in only at the pull-down's drain.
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
    "XMrdiode": ("n", 13, 4, 13),
    "XMrtail": ("n", 1, 4, 1),
    "XMrsink": ("n", 2, 2, 1),
    "XMrsense": ("n", 2, 2, 1),
    "XMrdiodep": ("p", 1, 2, 1),
    "XMrreturn": ("p", 1, 2, 1),
    "XMssink": ("n", 4, 4, 1),
    "XMsdiode": ("p", 8, 4, 8),
    "XMstail": ("p", 0.5, 4, 1),
    "XMstanding": ("p", 1, 4, 1),
    "XMsref": ("p", 2, 4, 1),
    "XMssense": ("p", 2, 4, 1),
    "XMsmirror": ("n", 1, 8, 1),
    "XMsout": ("n", 1, 8, 1),
    "XMcomp": ("n", 0.5, 20, 1),
    "XMbuf": ("p", 100, 0.5, 10),
    "XMbufsrc": ("p", 32, 2, 4),
    # the power-up path
    "XMearlyinvn": ("n", 0.5, 0.5, 1),
    "XMearlyinvp": ("p", 1, 0.5, 1),
    "XMpowerupinvn": ("n", 0.5, 0.5, 1),
    "XMpowerupinvp": ("p", 1, 0.5, 1),
    "XMpowerup": ("n", 5, 1, 1),
    "XMpbiasweak": ("n", 0.5, 4, 1),
    "XMpbiasstrong": ("n", 0.5, 1, 1),
    "XMpbias": ("p", 2, 4, 1),
    "XMlevellow": ("n", 0.5, 40, 1),
    "XMlevellowweak": ("n", 1, 4, 1),
    "XMlevellowstrong": ("n", 1, 1, 1),
    "XMlowsense": ("n", 10, 0.5, 1),
    "XMlowload": ("p", 1, 4, 1),
    "XMlowinvn": ("n", 0.5, 0.5, 1),
    "XMlowinvp": ("p", 1, 0.5, 1),
    "XMpullswitch": ("p", 1, 0.5, 1),
    "XMpullfast": ("p", 1.6, 2, 1),
    "XMpullgate": ("p", 1, 0.5, 1),
    "XMpulltail": ("p", 0.5, 4, 1),
    "XMpullsense": ("p", 1, 2, 1),
    "XMpullref": ("p", 1, 2, 1),
    "XMpulldiode": ("n", 4, 4, 1),
    "XMpullclear": ("n", 0.5, 0.5, 1),
    "XMpulldown": ("n", 4, 4, 1),
    "XMlevel": ("n", 4, 1, 1),
    "XMlevelweak": ("n", 1, 4, 1),
    "XMlevelstrong": ("n", 1, 1, 1),
    "XMhighsense": ("n", 0.5, 20, 1),
    "XMhighload": ("p", 1, 4, 1),
    "XMleveldip": ("n", 4, 1, 1),
    "XMleveldipweak": ("n", 1, 4, 1),
    "XMleveldipstrong": ("n", 1, 1, 1),
    "XMdipsense": ("n", 30, 1, 3),
    "XMdipload": ("p", 1, 4, 1),
    "XMdipinvn": ("n", 0.5, 0.5, 1),
    "XMdipinvp": ("p", 1, 0.5, 1),
    "XMdipbufn": ("n", 0.5, 0.5, 1),
    "XMdipbufp": ("p", 1, 0.5, 1),
    "XMslowboost": ("p", 1, 0.5, 1),
    "XMdiptail": ("n", 0.5, 6, 1),
    "XMdipswitch": ("n", 1, 0.5, 1),
    "XMstopsense": ("p", 1, 20, 1),
    "XMstopweak": ("n", 1, 4, 1),
    "XMstopswitch": ("p", 1, 0.5, 1),
    "XMstopstrong": ("p", 10, 10, 1),
    "XMstopsink": ("n", 1, 1, 1),
    "XMstopinvn": ("n", 0.5, 0.5, 1),
    "XMstopinvp": ("p", 1, 0.5, 1),
    "XMholdn1": ("n", 1, 0.5, 1),
    "XMholdn2": ("n", 1, 0.5, 1),
    "XMholdn3": ("n", 1, 0.5, 1),
    "XMholdp1": ("p", 1, 0.5, 1),
    "XMholdp2": ("p", 1, 0.5, 1),
    "XMholdp3": ("p", 1, 0.5, 1),
    "XMboostinvn": ("n", 0.5, 0.5, 1),
    "XMboostinvp": ("p", 1, 0.5, 1),
    "XMboostpass": ("n", 0.5, 0.5, 1),
    "XMboostclear": ("n", 0.5, 0.5, 1),
    "XMboosttail": ("n", 0.5, 2, 1),
    "XMsdiodepass": ("n", 0.5, 0.5, 1),
    "XMsdiodeclear": ("n", 0.5, 0.5, 1),
    "XMsdiodepull": ("n", 0.5, 4, 1),
    "XMreplica": ("n", 40, 4, 80),
    "XMreplicacharge": ("p", 0.5, 10, 1),
    "XMreplicaconnect": ("n", 0.5, 1, 1),
    "XMreplicadummy": ("n", 0.5, 0.5, 1),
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


_geometry = {}


def geometry(kind, w, l, ng):
    """A transistor's PCell, its strips' x, its fingers' (left, right) and its active's right edge, placed at 0."""
    key = (kind, w, l, ng)
    if key not in _geometry:
        cell = pcell("pmosHV" if kind == "p" else "nmosHV", w=um(w), l=um(l), ng=str(ng))
        _geometry[key] = (cell, sorted(box.center().x for box in shapes_of(cell, "m1")),
                          sorted((box.left, box.right) for box in shapes_of(cell, "poly")),
                          max(box.right for box in shapes_of(cell, "activ")))
    return _geometry[key]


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
        self.depth = 0.0  # the gate tracks stay at least this far under ytop
        self.devices, self.spans = {}, {}

    def track_y(self, net):
        return self.ytop + 0.45 + self.tracks[net] * PITCH

    def gate_y(self, net):
        return self.ylow - 0.45 - self.gates[net] * PITCH

    @property
    def ylow(self):
        return min([device["y0"] for device in self.devices.values()] + [self.ytop - self.depth]) - 0.62

    @property
    def bottom(self):
        return self.ylow - 0.45 - (max(self.gates.values(), default=0)) * PITCH - TRACK / 2

    def reach(self, kind, net, x):
        span = self.spans.setdefault((kind, net), [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    def mos(self, name, x, nets, gate, kind=None, w=None, l=None, ng=None, diode=None, drop=0):
        """Place a transistor with its active's left edge at x. nets are the even and odd strips' nets.

        drop is the finger whose gate falls to the gate's track.
        """
        if kind is None:
            kind, w, l, ng = SIZES[name.split(".")[0]]
            if halved(name.split(".")[0]):
                w /= 2
        cell, strips, fingers, right = geometry(kind, w, l, ng)
        width = w / ng
        y0 = self.ytop - width
        place(cell, x, y0)
        strips = [strip + x for strip in strips]
        fingers = [(left + x, finger_right + x) for left, finger_right in fingers]
        self.devices[name] = {"x": x, "y0": y0, "right": x + right,
                              "strips": strips, "fingers": fingers, "kind": kind, "nets": nets, "gate": gate, "diode": diode,
                              "drop": drop}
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
            elif d["diode"] is not None:  # the diode's strips join the gate bus
                for xd in strips[d["diode"]::2]:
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
                x, y = centres[d["drop"]], self.gate_y(d["gate"])
                rect("m1", x - 0.1, y, x + 0.1, y0 - 0.4)
                rect("m1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)
                rect("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                self.reach("G", d["gate"], x)

    def y(self, kind, net):
        if kind == "R":
            return self.rail_y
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
    """A Metal3 line at x joining the tracks given as (row, 'T' or 'G') or rails (row, 'R'); low and high stretch it."""
    ys = []
    for row, kind in ends:
        if kind != "R":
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


def stacked(spans, kind):
    """The nets of one kind on as few tracks as hold them 0.65 um apart, the earliest starting nearest the devices."""
    tracks = []
    for (k, net), (x1, x2) in sorted(spans.items(), key=lambda item: item[1]):
        if k != kind:
            continue
        for track in tracks:
            if all(x1 - 0.65 >= spans[k, other][1] or spans[k, other][0] >= x2 + 0.65 for other in track):
                track.append(net)
                break
        else:
            tracks.append([net])
    return tracks


class Plan:
    """A row of devices from x = 4 at GAP, whose tracks are chosen once the places of its verticals are known."""

    def __init__(self, name, rail):
        self.name, self.rail, self.x = name, rail, 4.0
        self.items, self.points, self.ties = [], {}, []

    def at(self, x):
        self.x = max(self.x, x)

    def add(self, name, nets, gate, diode=None, size=None, space=GAP):
        kind, w, l, ng = size or SIZES[name]
        cell, strips, fingers, right = geometry(kind, w, l, ng)
        self.items.append((name, self.x, nets, gate, (kind, w, l, ng), diode))
        for i, strip in enumerate(strips):
            if nets[i % 2] not in (None, self.rail):
                self.points.setdefault(("T", nets[i % 2]), []).append(self.x + strip)
        self.points.setdefault(("G", gate), []).append(self.x + sum(fingers[0]) / 2)
        self.x += right + space

    def tie(self, net):
        """An ntap1 for a PMOS well inside an NMOS row, fed from the net's track."""
        self.ties.append((self.x, net))
        self.points.setdefault(("T", net), []).append(self.x + 0.5)
        self.x += 1.0 + GAP

    def row(self, rail_y, ends):
        """The Row at rail_y, placed, with each (kind, net, x) of ends on its tracks."""
        spans = {key: [min(xs), max(xs)] for key, xs in self.points.items()}
        for kind, net, x in ends:
            span = spans.setdefault((kind, net), [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)
        row = Row(self.name, self.rail, rail_y, stacked(spans, "T") or [[]], stacked(spans, "G"))
        for name, x, nets, gate, size, diode in self.items:
            row.mos(name, x, nets, gate, *size, diode=diode)
        for x, net in self.ties:
            height = 2.0
            place(pcell("ntap1", w="1u", l=um(height)), x, row.ytop - height)
            y = row.track_y(net)
            rect("m1", x + 0.3, row.ytop - 0.3, x + 0.7, y + 0.145)
            rect("v1", x + 0.405, y - 0.095, x + 0.595, y + 0.095)
            row.reach("T", net, x + 0.5)
        return row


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
C_TAILS = ["XMssink", "XMrtail", "XMsmirror", "XMsout"]
C_SLOT = 4.68  # the reset diode's old place, left empty so that the rest of row C stays where it was
X_VCOMP = C_RESET + C_SLOT + GAP + sum(width(name) + GAP for name in C_TAILS)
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
# XMsdiode's eight 1 um fingers keep the right edge of its old single finger and reach left, and
# its gate drops from the rightmost one, so the sdiode gate track is no longer than before. The row
# keeps the depth of the old 2 um finger, so that row C and everything under it stay where they were.
B = Row("B", "vdd", A_MID, [["stail", "in"], ["smirror"], ["vcomp"]], [["vref", "rmirror"], ["sense"], ["sdiode"]])
B.depth = 2.0
x = X_SENSE - 1.0 - span(SLOW_PAIR, "XMsref") - 1.5 - width("XMstail") - GAP - width("XMsdiode")
B.mos("XMsdiode", x, ("vdd", None), "sdiode", diode=1, drop=-1)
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
for name, nets, gate, diode in [("XMssink", ("vss", "sdiode"), "ireset", None), ("XMrtail", ("vss", "rtail"), "ireset", None),
                                ("XMsmirror", ("vss", "smirror"), "smirror", 1), ("XMsout", ("vss", "vcomp"), "smirror", None)]:
    x = C.mos(name, x, nets, gate, diode=diode)["right"] + GAP
    if name == "XMssink":
        x += C_SLOT + GAP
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

# Rows E to G and R1 to R3, between row C and row D: the power-up path, and row H under them
# Of their wiring only XMpulldown's drain meets in, on a short track to the spine beside it, and
# vbp_filtered, a filtered bias, passes once under the spine on Metal2 to the pull-down's PMOS.
E_PLAN, F_PLAN, G_PLAN = Plan("E", "vss"), Plan("F", "vdd"), Plan("G", "vss")
R_PLANS = [Plan(f"R{n}", "vss") for n in (1, 2, 3)]
H_PLAN = Plan("H", "vss")

# row E: the detectors' NMOS, the diodes and the pull-down
# XMstopstrong is 10 um wide like the sense devices here, so it gets a well of its own in this row
# rather than making row F as tall. XMrdiode's old place under XMssink and XMrtail stays empty, so
# that the rest of the row stays where it was.
E_SLOT = 17.82  # the width of its four 3.2 um fingers
E_PLAN.tie("vdd")
E_PLAN.add("XMstopstrong", ("stopsource", "stopped"), "n1", space=2.0)
for name, nets, gate, diode in [
        ("XMstopweak", ("stopped", "vss"), "ireset", None), ("XMstopsink", ("vss", "stopped"), "ipowerup", None),
        ("XMpbiasweak", ("pbias", "vss"), "ireset", None), ("XMpbiasstrong", ("vss", "pbias"), "ipowerup", None),
        ("XMlowsense", ("far_low", "levellow"), "amp", None), ("XMpowerup", ("vss", None), "ipowerup", 1),
        ("XMlevel", ("vdd", "level"), "vref", None), ("XMlevelweak", ("level", "vss"), "ireset", None),
        ("XMlevelstrong", ("vss", "level"), "ipowerup", None), ("XMrdiode", None, None, None),
        ("XMhighsense", ("level", "high_low"), "amp", None),
        ("XMdipsense", ("dip", "leveldip"), "amp", None), ("XMleveldip", ("leveldip", "vdd"), "vref", None),
        ("XMleveldipweak", ("leveldip", "vss"), "ireset", None), ("XMleveldipstrong", ("vss", "leveldip"), "ipowerup", None)]:
    if nets is None:
        E_PLAN.at(E_PLAN.x + E_SLOT + GAP)
        continue
    E_PLAN.add(name, nets, gate, diode)
E_PLAN.at(X_SPINE - 1.5 - width("XMpulldown") - width("XMpulldiode") - GAP)
X_PULL = E_PLAN.x  # the new rows' own verticals stay left of here, clear of in's track
E_PLAN.add("XMpulldiode", ("vss", "pulldiode"), "pulldiode", diode=1)
E_PLAN.add("XMpulldown", ("vss", "in"), "pulldiode")

# rows F and G in four groups that start at one x, each group's PMOS above its NMOS
PAIRED = [
    ([("XMstopswitch", ("vdd", "stopsource"), "powerup_low"), ("XMstopsense", ("vdd", "stopped"), "n1"),
      ("XMlowload", ("vdd", "far_low"), "pbias"), ("XMpbias", ("vdd", None), "pbias", 1)],
     [("XMlevellow", ("vdd", "levellow"), "vref"), ("XMlevellowstrong", ("levellow", "vss"), "ipowerup"),
      ("XMlevellowweak", ("vss", "levellow"), "ireset")]),
    ([("XMstopinvp", ("vdd", "running"), "stopped"), ("XMlowinvp", ("vdd", "near"), "far_low"),
      ("XMholdp1", ("vdd", "hold"), "near"), ("XMholdp2", ("hold", "vdd"), "high_low"), ("XMholdp3", ("vdd", "hold"), "running")],
     [("XMstopinvn", ("running", "vss"), "stopped"), ("XMlowinvn", ("near", "vss"), "far_low"),
      ("XMholdn1", ("holdmid1", "hold"), "near"), ("XMholdn2", ("holdmid1", "holdmid2"), "high_low"),
      ("XMholdn3", ("vss", "holdmid2"), "running")]),
    ([("XMhighload", ("vdd", "high_low"), "pbias"), ("XMearlyinvp", ("vdd", "early_low"), "early"),
      ("XMreplicacharge", ("vdd", "ireplica"), "early_low"), ("XMpowerupinvp", ("vdd", "powerup_low"), "powerup")],
     [("XMearlyinvn", ("early_low", "vss"), "early"), ("XMsdiodepass", ("ipowerup", "sdiodegate"), "early"),
      ("XMsdiodeclear", ("sdiodegate", "vss"), "early_low"), ("XMsdiodepull", ("sdiode", "vss"), "sdiodegate"),
      ("XMpowerupinvn", ("powerup_low", "vss"), "powerup"), ("XMreplicaconnect", ("ireplica", "vcomp"), "powerup"),
      ("XMreplicadummy", ("vcomp", "vcomp"), "powerup_low")]),
    ([("XMdipload", ("vdd", "dip"), "pbias"), ("XMdipinvp", ("vdd", "dip_low"), "dip"),
      ("XMdipbufp", ("vdd", "dip_on"), "dip_low"), ("XMslowboost", ("islow", "stail"), "dip_low"),
      ("XMboostinvp", ("vdd", "boost_low"), "boost")],
     [("XMdipinvn", ("dip_low", "vss"), "dip"), ("XMdipbufn", ("dip_on", "vss"), "dip_low"),
      ("XMdipswitch", ("vss", "dipsource"), "dip_on"), ("XMdiptail", ("dipsource", "rtail"), "ipowerup"),
      ("XMboostinvn", ("boost_low", "vss"), "boost"), ("XMboostpass", ("ipowerup", "boostgate"), "boost"),
      ("XMboostclear", ("boostgate", "vss"), "boost_low"), ("XMboosttail", ("vss", "rtail"), "boostgate"),
      ("XMpullclear", ("pulldiode", "vss"), "powerup_low")]),
]
for f_devices, g_devices in PAIRED:
    F_PLAN.at(G_PLAN.x)
    G_PLAN.at(F_PLAN.x)
    for plan, devices in ((F_PLAN, f_devices), (G_PLAN, g_devices)):
        for name, nets, gate, *diode in devices:
            plan.add(name, nets, gate, *diode)
F_PLAN.at(X_SPINE - 8.0 - sum(width(name) + GAP for name in ("XMpullref", "XMpullsense", "XMpullgate", "XMpullfast",
                                                              "XMpullswitch", "XMpulltail")))
for name, nets, gate in [("XMpullref", ("vss", "pulltail"), "ipowerup"), ("XMpullsense", ("pulltail", "pulldiode"), "amp"),
                         ("XMpullgate", ("pulldiode", "pullfast"), "n1"), ("XMpullfast", ("pullfast", "pullsource"), "vbp_filtered"),
                         ("XMpullswitch", ("pullsource", "vdd"), "powerup_low"),
                         ("XMpulltail", ("pullsource", "pulltail"), "vbp_filtered")]:
    F_PLAN.add(name, nets, gate)

# rows R1 to R3: the replica in three parts, its fingers as narrow as XMcomp's
for plan, fingers in zip(R_PLANS, (27, 27, 26)):
    plan.add(f"XMreplica.{plan.name}", ("vss", None), "ireplica", diode=1, size=("n", fingers * 0.5, 4, fingers))

# row H: the reset diode, whose thirteen 1 um fingers, as narrow as XMrtail's, fit no row above
H_PLAN.add("XMrdiode", ("vss", None), "ireset", diode=1)
PLANS = [E_PLAN, F_PLAN, G_PLAN] + R_PLANS + [H_PLAN]

# The verticals of these rows: each joins a net's tracks in the rows it names, where it lengthens
# them least, 0.6 um from the others. Nets from above come down where their tracks there allow.
ENDS = {}  # (net, part): [(plan, kind)], 'R' for a rail
for plan in PLANS:
    for kind, net in plan.points:
        ENDS.setdefault((net, 0), []).append((plan, kind))
ENDS[("vref", 0)].remove((G_PLAN, "G"))
ENDS[("vref", 1)] = [(E_PLAN, "G"), (G_PLAN, "G")]  # to the low detector's follower
ENDS[("vdd", 0)].remove((G_PLAN, "T"))
ENDS[("vdd", 0)].append((F_PLAN, "R"))
ENDS[("vdd", 1)] = [(G_PLAN, "T"), (F_PLAN, "R")]  # the follower's drain, up to row F's rail
ENDS[("vss", 0)].append((G_PLAN, "R"))  # XMpullref's drain, down to row G's rail
X_VBP = bufsrc["right"]  # 17 um from the spine, which it crosses in row F; 6 um away it coupled 0.3 fF to in
ABOVE = {"amp": ((X_AMP, X_AMP), []), "n1": ((X_N1, X_N1), [(C, "T")]), "vref": ((X_VREF, X_VREF), [(C, "G")]),
         "vcomp": ((X_VCOMP, X_VCOMP), []), "in": ((X_SPINE, X_SPINE), []),
         "vbp_filtered": ((X_VBP, X_VBP), [(A, "G")]), "vdd": ((xmin["x"], X_VCOMP - 1.4), []),
         "sdiode": ((C.spans[("T", "sdiode")][0], C.spans[("T", "smirror")][0] - 0.65), [(C, "T")]),
         "ireset": ((C.spans[("G", "ireset")][0], C.spans[("G", "smirror")][0] - 0.65), [(C, "G")]),
         "stail": ((B.spans[("T", "stail")][0], C.devices["XMsmirror"]["right"]), [(B, "T")]),
         "rtail": ((C.spans[("T", "rtail")][0], X_VCOMP - 1.4), [(C, "T")])}
X_BAND = {}
taken = [x for _, x, _, _ in VERTICALS] + [X_AMP, X_SBLEED, C.spans[("T", "sload")][0], X_VSS, X_VCOMP, X_SPINE]


def points(plan, kind, net):
    return plan.points.get((kind, net), [])


def cost(net, ends, x):
    """The track a vertical at x adds, but in the replica's rows, whose gate tracks carry nothing else."""
    total = 0
    for plan, kind in ends:
        xs = points(plan, kind, net)
        if xs and plan not in R_PLANS:
            total += max(0, min(xs) - x) + max(0, x - max(xs))
    return total


def order(key):
    """Nets from above first, then the shortest."""
    net, part = key
    xs = [x for plan, kind in ENDS[key] for x in points(plan, kind, net) if plan not in R_PLANS]
    return (net not in ABOVE or part > 0, max(xs) - min(xs) if xs else 0)


for key in sorted(ENDS, key=order):
    net, part = key
    if len(ENDS[key]) < 2 and not (net in ABOVE and part == 0):
        continue
    low, high = ABOVE[net][0] if net in ABOVE and part == 0 else (X_SBLEED + 0.6, X_PULL - 1.0)
    if low == high:
        X_BAND[key] = low
        continue
    candidates = [grid(low + 0.3 * n) for n in range(int((high - low) / 0.3) + 1)]
    free = [x for x in candidates if all(abs(x - other) >= 0.6 for other in taken)]
    X_BAND[key] = min(free, key=lambda x: (cost(net, ENDS[key], x), x))
    taken.append(X_BAND[key])

BAND = {}
rail_y = C_LOW
for plan in PLANS:
    ends = [(kind, net, x) for (net, part), x in X_BAND.items() for p, kind in ENDS[(net, part)] if p is plan and kind != "R"]
    BAND[plan.name] = row = plan.row(rail_y, ends)
    row.wire()
    rail_y = row.bottom - 0.95
    if plan is F_PLAN:  # a ptap far enough from the well
        rail_y = min(rail_y, min(d["y0"] for d in row.devices.values()) - 2.6)
BAND_LOW = rail_y  # the tap row under these rows
E, F, G, H = BAND["E"], BAND["F"], BAND["G"], BAND["H"]
R_ROWS = [BAND[plan.name] for plan in R_PLANS]
ROWS = {plan: BAND[plan.name] for plan in PLANS}

for (net, part), x in X_BAND.items():
    ends = [(ROWS[plan], kind) for plan, kind in ENDS[(net, part)]]
    if net in ABOVE and part == 0:
        ends += ABOVE[net][1]
    vertical(net, x, *ends, high=A_MID if (net, part) == ("vdd", 0) else None)
    for row, kind in ends:
        if kind == "R":
            via(x, row.rail_y, "m2", "m3")
via(X_BAND[("vdd", 0)], A_MID, "m2", "m3")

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


R1_Y = BAND_LOW - 0.5 - 1.5 - RESISTORS["XRbleed"][0]
R2_Y = R1_Y - 2.0 - RESISTORS["XRload"][0]
for name, x_end, y_row, net in (("XRbleed", X_SBLEED, R1_Y, "sbleed"), ("XRload", C.spans[("T", "sload")][0], R2_Y, "sload")):
    left, right = resistor(name, x_end - 0.33, y_row)
    via(left.center().x, left.center().y, "m1", "m3", 0.2)
    vertical(net, left.center().x, (C, "T"), low=left.center().y)
    rect("m1", right.left, right.center().y, right.right, BAND_LOW)  # the other end to the vss tap row

# output and hold capacitors: top plates (TopMetal1) through a tab and TopVia1 to a Metal5 island,
# bottom plates (Metal5) down to the vss rail
CAP_Y = R2_Y - 0.61 - 1.5 - 3.6 - BIG_CAPS["XCcomp"] - 0.6
P = 4.2  # the array's pitch
ARRAY_X = X_SPINE - 4 * P - UNIT / 2
ARRAY_Y = BAND_LOW - 0.5 - 1.5 - 4.6 - 0.6 - 4 * P - UNIT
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

for row in (A, B, C, *BAND.values()):
    row.draw_tracks()

# tap rows: vdd over and under row A (row B's rail), vss over and under row C
tap_row("ntap1", 3.0, bufsrc["right"] + 0.2, A.rail_y, "vdd")
tap_row("ntap1", xmin["x"] - 0.5, X_VDD + 0.4, A_MID, "vdd")
C_X1, C_X2 = 3.5, X_SPINE - 1.0
tap_row("ptap1", C_X1, C_X2, C.rail_y, "vss")
tap_row("ptap1", C_X1, C_X2, C_LOW, "vss")
# and the rails of rows F, G, R1 to R3 and H, and the vss row under them
tap_row("ntap1", C_X1, C_X2, F.rail_y, "vdd")
for row in (G, *R_ROWS, H):
    tap_row("ptap1", C_X1, C_X2, row.rail_y, "vss")
    via(X_VSS, row.rail_y, "m2", "m3")
tap_row("ptap1", C_X1, C_X2, BAND_LOW, "vss")
via(X_VSS, BAND_LOW, "m2", "m3")

# wells and thick oxide
b_left, b_right = B.extent()
b_low = min(d["y0"] for d in B.devices.values())
rect("nwell", 2.8, A_MID - 0.74, bufsrc["right"] + 1.0, A.rail_y + 0.74)
rect("nwell", b_left - 1.2, b_low - 1.0, b_right + 1.2, A_MID)
rect("nwell", buf["x"] - 0.8, buf["y0"] - 0.8, tie_x + 1.5, A.ytop + 0.8)
rect("nwell", E_PLAN.ties[0][0] - 0.7, E.devices["XMstopstrong"]["y0"] - 0.8, E.devices["XMstopstrong"]["right"] + 0.8,
     E.ytop + 0.8)  # the stop detector's PMOS in row E
rect("tgo", E_PLAN.ties[0][0] - 0.8, E.ylow - 0.3, E.devices["XMstopstrong"]["right"], E.ytop + 0.8)  # and its tie
f_left, f_right = F.extent()
rect("nwell", min(C_X1, f_left - 1.2), min(d["y0"] for d in F.devices.values()) - 1.0, max(C_X2, f_right + 1.2),
     F.rail_y + 0.74)
for row in (A, B, C, *BAND.values()):
    left, right = row.extent()
    rect("tgo", left - 0.8, row.ylow - 0.3, right + 0.8, min(row.ytop + 0.8, row.rail_y - 0.8))

# port labels, one on the metal of each port's net
def gate_drop(row, name):
    return sum(row.devices[name]["fingers"][0]) / 2


def start(row, kind, net):
    """The left end of a net's track in a row."""
    return row.spans[(kind, net)][0], row.y(kind, net)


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
    "ireset": ("m2", gate_drop(C, "XMssink"), C.gate_y("ireset")),
    "ireplica": ("m2", *start(F, "T", "ireplica")),
    "ipowerup": ("m2", *start(E, "G", "ipowerup")),
    "islow": ("m2", *start(F, "T", "islow")),
    "hold": ("m2", *start(F, "T", "hold")),
    "early": ("m2", *start(F, "G", "early")),
    "boost": ("m2", *start(F, "G", "boost")),
    "powerup": ("m2", *start(F, "G", "powerup")),
    "vdd": ("m2", 5.0, A.rail_y),
    "vss": ("m2", 5.0, BOTTOM),
}
for net, (layer, x, y) in PORTS.items():
    label(layer, net, x, y)

# inner nets that the benches probe, one label each
PROBES = {
    "n1": ("m2", X_N1, C.track_y("n1")),
    "sbleed": ("m2", *start(C, "T", "sbleed")),
    "sload": ("m2", *start(C, "T", "sload")),
    "sdiode": ("m2", *start(C, "T", "sdiode")),
    "vcomp": ("m2", *start(C, "T", "vcomp")),
    "pulldiode": ("m2", *start(E, "G", "pulldiode")),
    "far_low": ("m2", *start(F, "T", "far_low")),
    "near": ("m2", *start(F, "T", "near")),
    "high_low": ("m2", *start(F, "T", "high_low")),
    "running": ("m2", *start(F, "T", "running")),
    "dip": ("m2", *start(F, "T", "dip")),
}
for net, (layer, x, y) in PROBES.items():
    label(layer, net, x, y)


# output
GDS.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(GDS))
print(f"wrote {GDS.relative_to(ROOT)}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

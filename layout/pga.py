#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pga.py  PGA layout with capacitor array, switches and OTA
# ---------------------------------------------------------------------------
import argparse
import os
import subprocess

import gdstk

# ---------------------------------------------------------------------------
# device sizes
# ---------------------------------------------------------------------------
# w is the total over all fingers, as in the schematic. Devices at l 0.15
# keep one finger, because the generator alternates gate contacts there.
# XMP12 (XMP1, XMP2) and XMN12 (XMN1, XMN2) are the matched pairs, drawn as
# one interleaved device each; w and fingers are per side, fingers a
# multiple of 4.
#          model             w      l     fingers
MOS = {
    "XSB":   ("nfet_01v8_lvt",   4,    0.15, 1),
    "XSRD":  ("nfet_01v8_lvt",   1.5,  0.15, 1),
    "XSR":   ("nfet_01v8_lvt",   3,    0.15, 1),
    "XSXT":  ("nfet_01v8_lvt",   6,    0.15, 1),
    "XSXBN": ("nfet_01v8_lvt",   6,    0.15, 1),
    "XPXT":  ("nfet_01v8_lvt",   1,    0.15, 1),
    "XPXB":  ("nfet_01v8_lvt",   1,    0.15, 1),
    "XSIN":  ("nfet_01v8_lvt",   4,    0.15, 1),
    "XSXBP": ("pfet_01v8_lvt",   6,    0.35, 2),
    "XSIP":  ("pfet_01v8_lvt",  16,    0.35, 4),
    "XDGP":  ("pfet_01v8",       2,    0.15, 1),
    "XDRP":  ("pfet_01v8",       2,    0.15, 1),
    "XDSP":  ("pfet_01v8",       2,    0.15, 1),
    "XDEP":  ("pfet_01v8",       2,    0.15, 1),
    "XDDP":  ("pfet_01v8",       0.42, 4,    1),
    "XDLP":  ("pfet_01v8",       2,    0.15, 1),
    "XDBP":  ("pfet_01v8",       2,    0.15, 1),
    "XDBN":  ("nfet_01v8",       1,    0.15, 1),
    "XDLN":  ("nfet_01v8",       1,    0.15, 1),
    "XDDN":  ("nfet_01v8",       0.42, 2,    1),
    "XDEN":  ("nfet_01v8",       1,    0.15, 1),
    "XDSN":  ("nfet_01v8",       1,    0.15, 1),
    "XDRN":  ("nfet_01v8",       1,    0.15, 1),
    "XDGN":  ("nfet_01v8",       1,    0.15, 1),
    "XMT":   ("pfet_01v8",     160,    1,    16),
    "XMP12": ("pfet_01v8_lvt", 187,    1.25, 8),
    "XMN12": ("nfet_01v8",      29,    1,    4),
    "XMN3":  ("nfet_01v8",      32,    1,    4),
    "XMN4":  ("nfet_01v8",      32,    1,    4),
    "XMP3":  ("pfet_01v8_lvt",  52,    1,    4),
    "XMP4":  ("pfet_01v8_lvt",  52,    1,    4),
    "XMP5":  ("pfet_01v8",      32,    1,    4),
    "XMP6":  ("pfet_01v8",      32,    1,    4),
}
MIM = 14.0                 # unit side, sky130_fd_pr__cap_mim_m3_1 w = l

# Unit pattern, top row first: A Cin, F Cf, X x1 range. Every group's
# centroid is the array centre.
PATTERN = ["AXAA",
           "XFXA",
           "AXFX",
           "AAXA"]

# ---------------------------------------------------------------------------
# layers and primitives
# ---------------------------------------------------------------------------
LAYER = {"nwell": (64, 20), "tap": (65, 44), "li": (67, 20), "mcon": (67, 44),
         "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
         "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
         "met5": (72, 20), "capm": (89, 44)}
METALS = ["met1", "met2", "met3", "met4", "met5"]
#          lower    cut     size  lower pad  upper pad
CUT = {"met1": ("via1", 0.15, 0.32, 0.32),
       "met2": ("via2", 0.20, 0.40, 0.50),
       "met3": ("via3", 0.20, 0.50, 0.50),
       "met4": ("via4", 0.80, 1.20, 2.00)}

lib = gdstk.Library("pga_lib")
top = lib.new_cell("pga")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1, cell=None):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    (cell or top).add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))


def hwire(layer, x0, x1, y, width):
    box(layer, x0, y - width / 2, x1, y + width / 2)


def vwire(layer, x, y0, y1, width):
    box(layer, x - width / 2, y0, x + width / 2, y1)


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(lower, x, y):
    cut, size, low, high = CUT[lower]
    square(cut, x, y, size)
    square(lower, x, y, low)
    square(METALS[METALS.index(lower) + 1], x, y, high)


def stack(x, y, lower, upper):
    for level in METALS[METALS.index(lower):METALS.index(upper)]:
        via(level, x, y)


def label(net, layer, x, y):
    top.add(gdstk.Label(net, (snap(x), snap(y)), layer=LAYER[layer][0], texttype=5))


# ---------------------------------------------------------------------------
# MOS cells from Magic's generators
# ---------------------------------------------------------------------------
# Gate contacts on one side only leave the other side free for the ring
# tie; every device not listed has its gates at the bottom.
GATES = {"XMP12": "both", "XMN12": "top", "XMT": "top", "XMP5": "top", "XMP6": "top",
         "XMP3": "top", "XMP4": "top", "XMN3": "top", "XMN4": "top"}

# The reset switch has vg and fb on facing strips. Metal 1 over a fifth of
# each strip halves their coupling (0.50 to 0.27 fF in Magic's extraction).
# The li stays full length; carrying the current to the short metal adds
# about 25 ohm to the 300 ohm switch by hand estimate, which the extraction
# (capacitance only) does not show.
STRIPS = {"XSR": "viasrc 20 viadrn 20"}


def generate_cells(folder):
    os.makedirs(folder, exist_ok=True)
    script = ["proc make {name device params} {",
              "    load $name",
              "    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]",
              "    gds write $name.gds",
              "}"]
    for name, (model, width, length, fingers) in MOS.items():
        if name in ("XMP12", "XMN12"):
            assert fingers % 4 == 0, f"{name}: ABBA needs fingers in fours"
            width, fingers = 2 * width, 2 * fingers
        assert length >= 0.26 or fingers == 1, f"{name}: one finger below l 0.26"
        side = GATES.get(name, "bottom")
        script.append(f"make {name.lower()} sky130_fd_pr__{model} {{w {width / fingers:g} "
                      f"l {length:g} nf {fingers} topc {int(side != 'bottom')} "
                      f"botc {int(side != 'top')} {STRIPS.get(name, '')}}}")
    script.append("quit -noprompt")
    with open(os.path.join(folder, "generate.tcl"), "w") as handle:
        handle.write("\n".join(script) + "\n")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "generate.tcl"],
                   cwd=folder, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    cells = {}
    for name in MOS:
        cells[name] = gdstk.read_gds(os.path.join(folder, name.lower() + ".gds")).top_level()[0]
        lib.add(cells[name])
    return cells


class Mos:
    """A generated MOS cell, placed by the lower left corner of its guard ring."""

    def __init__(self, cell):
        self.cell = cell
        shapes = {}
        for polygon in cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            shapes.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))
        taps = shapes[LAYER["tap"]]
        self.ring = (min(b[0] for b in taps), min(b[1] for b in taps),
                     max(b[2] for b in taps), max(b[3] for b in taps))
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.outline = (x0, y0, x1, y1)
        metal = shapes[LAYER["met1"]]
        # source and drain strips are one contact wide and, even at w 0.42,
        # over 0.3 um tall; gate pads are wider
        strips = [b for b in metal if b[2] - b[0] < 0.25 and b[3] - b[1] > 0.3]
        self.strips = sorted((b[0] + b[2]) / 2 for b in strips)
        self.strip_y = (strips[0][1], strips[0][3])
        pads = [b for b in metal if b not in strips]
        self.top_pads = sorted(b for b in pads if b[1] > strips[0][3])
        self.bottom_pads = sorted(b for b in pads if b[3] < strips[0][1])
        self.width = self.ring[2] - self.ring[0]
        self.height = self.ring[3] - self.ring[1]
        self.middle = sum(self.strip_y) / 2
        self.evens = list(range(0, len(self.strips), 2))
        self.odds = list(range(1, len(self.strips), 2))

    def place(self, x, y):
        dx, dy = snap(x - self.ring[0]), snap(y - self.ring[1])
        top.add(gdstk.Reference(self.cell, (dx, dy)))
        move = lambda b: (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)
        self.ring, self.outline = move(self.ring), move(self.outline)
        self.strips = [x + dx for x in self.strips]
        self.strip_y = (self.strip_y[0] + dy, self.strip_y[1] + dy)
        self.top_pads = [move(b) for b in self.top_pads]
        self.bottom_pads = [move(b) for b in self.bottom_pads]
        self.middle = sum(self.strip_y) / 2
        return self

    def tie(self, side):
        """Contacts from the li guard ring up to metal 1 along one straight side."""
        x0, y0, x1, y1 = self.ring
        vertical = side in ("left", "right")
        length = (y1 - y0) if vertical else (x1 - x0)
        count = int((length - 1.17) / 0.36) + 1
        start = ((y0 + y1) if vertical else (x0 + x1)) / 2 - (count - 1) * 0.18
        fixed = {"left": x0 + 0.085, "right": x1 - 0.085, "bottom": y0 + 0.085}[side]
        for k in range(count):
            along = start + k * 0.36
            square("mcon", *((fixed, along) if vertical else (along, fixed)), 0.17)
        span = (start - 0.145, start + (count - 1) * 0.36 + 0.145)
        if vertical:
            box("met1", fixed - 0.115, span[0], fixed + 0.115, span[1])
        else:
            box("met1", span[0], fixed - 0.115, span[1], fixed + 0.115)

    def gate(self, side, fingers, reach):
        """Metal 1 joining the gate pads of contiguous fingers, out to a via 1 at y = reach."""
        pads = [(self.top_pads if side == "top" else self.bottom_pads)[f] for f in fingers]
        x0, x1, y0, y1 = pads[0][0], pads[-1][2], pads[0][1], pads[0][3]
        box("met1", x0, y0, x1, y1)
        middle = (x0 + x1) / 2
        half = min(0.4, (x1 - x0) / 2)
        box("met1", middle - half, y0 if side == "top" else y1, middle + half, reach)
        via("met1", middle, reach)
        return middle

    def bar(self, strips, y, x0, x1):
        """Via 1 on source/drain strips, joined by a metal 2 bar from x0 to x1."""
        xs = [self.strips[index] for index in strips]
        for x in xs:
            box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            square("via1", x, y, 0.15)
        hwire("met2", min(xs + [x0]) - 0.16, max(xs + [x1]) + 0.16, y, 0.32)

    def to_ring(self, strips):
        """Source strips run down to the bottom ring tie on metal 1."""
        for index in strips:
            vwire("met1", self.strips[index], self.ring[1] + 0.1, self.strip_y[0] + 0.1, 0.23)


def landing(device, strips, y, trunk):
    """Strips onto a metal 3 trunk at x = trunk."""
    device.bar(strips, y, trunk, trunk)
    via("met2", trunk, y)


def abba(fingers):
    """Owner of each finger pair of an interleaved pair, A B B A repeated."""
    return "ABBA" * (fingers // 4)


def runs(order, owner):
    """Contiguous finger runs of one side."""
    result, run = [], []
    for k, who in enumerate(order + "-"):
        if who == owner:
            run += [2 * k, 2 * k + 1]
        elif run:
            result.append(run)
            run = []
    return result


# ---------------------------------------------------------------------------
# capacitor array
# ---------------------------------------------------------------------------
# Unrelated metal 3 must stay 1.34 um from a capm edge, so the vcm mesh in
# every gap keeps 1.4 um to each side.
MESH = 1.0
GAP = 2 * 1.4 + MESH
PITCH = MIM + GAP
PLATE = 0.2                # metal 3 bottom plate beyond capm
INSET = 0.195              # metal 4 top plate inside capm
TAB = {"F": 2.0, "A": 5.0, "X": 8.0}    # bottom-plate tab and line, from the unit's left edge
BOTTOM = {"A": "input", "X": "xbot", "F": "fb"}
STUB = 11.0                # cintop stub, from the unit's left edge, clear of the tabs
VG_X = 5 * PITCH + MIM + 2.4       # vg riser beside the dummies
VG_Y = 2 * PITCH + 4.4             # vg line over the lower Cf unit and out to the OTA
VCM_Y = VG_Y - 5.5                 # vcm from the spine to the OTA


def corner(gx, gy):
    return gx * PITCH, gy * PITCH


def gap_centre(k):
    """Centre of the gap between grid rows (or columns) k - 1 and k."""
    return k * PITCH - GAP / 2


def unit_centre(k):
    return k * PITCH + MIM / 2


def stub(gx, gy, side, at, reach, width=1.0):
    """Metal 4 from a unit's top plate across one edge, at a distance along it, to reach."""
    x, y = corner(gx, gy)
    if side in ("top", "bottom"):
        plate = y + MIM - INSET - 0.5 if side == "top" else y + INSET + 0.5
        box("met4", x + at - width / 2, plate, x + at + width / 2, reach)
    else:
        plate = x + MIM - INSET - 0.5 if side == "right" else x + INSET + 0.5
        box("met4", plate, y + at - width / 2, reach, y + at + width / 2)


def mim_unit():
    cell = lib.new_cell("mim_unit")
    box("capm", 0, 0, MIM, MIM, cell)
    box("met3", -PLATE, -PLATE, MIM + PLATE, MIM + PLATE, cell)
    box("met4", INSET, INSET, MIM - INSET, MIM - INSET, cell)
    count = int((MIM - 0.8) / 0.4) + 1
    start = snap((MIM - (count - 1) * 0.4 - 0.2) / 2)
    cut = gdstk.rectangle((start, start), (start + 0.2, start + 0.2), *LAYER["via3"])
    cut.repetition = gdstk.Repetition(count, count, spacing=(0.4, 0.4))
    cell.add(cut)
    return cell


def draw_dummies(kinds):
    # each dummy's plates shorted on its outer side
    for (gx, gy), kind in kinds.items():
        if kind != "D":
            continue
        x, y = corner(gx, gy)
        side = "left" if gx == 0 else "right" if gx == 5 else "bottom" if gy == 0 else "top"
        edge = {"left": x - 1.3, "right": x + MIM, "bottom": y - 1.3, "top": y + MIM}[side]
        inner, outer = (edge - 1.0, edge + 1.3) if side in ("right", "top") else (edge, edge + 2.3)
        if side in ("left", "right"):
            box("met3", edge, y - PLATE, edge + 1.3, y + MIM + PLATE)
            box("met4", inner, y + INSET, outer, y + MIM - INSET)
            for k in range(int((MIM - 2) / 1.7) + 1):
                square("via3", edge + 0.65, y + 1.0 + k * 1.7, 0.2)
        else:
            box("met3", x - PLATE, edge, x + MIM + PLATE, edge + 1.3)
            box("met4", x + INSET, inner, x + MIM - INSET, outer)
            for k in range(int((MIM - 2) / 1.7) + 1):
                square("via3", x + 1.0 + k * 1.7, edge + 0.65, 0.2)

    # metal 4 chain round the ring, open where cintop leaves
    chain = [(gx, 0) for gx in range(6)] + [(5, gy) for gy in range(1, 6)] + \
            [(gx, 5) for gx in range(4, -1, -1)] + [(0, gy) for gy in range(4, -1, -1)]
    for (ax, ay), (bx, by) in zip(chain, chain[1:]):
        if {(ax, ay), (bx, by)} == {(5, 3), (5, 4)}:
            continue
        x, y = corner(min(ax, bx), min(ay, by))
        if ay == by:
            box("met4", x + MIM - 1, y + 0.35 * MIM, x + PITCH + 1, y + 0.65 * MIM)
        else:
            box("met4", x + 0.35 * MIM, y + MIM - 1, x + 0.65 * MIM, y + PITCH + 1)

    # landing for the vss line beside the lower right dummies
    box("met4", 5 * PITCH + MIM, INSET, 5 * PITCH + MIM + 1.3, 2 * PITCH + MIM - INSET)


def draw_array(bus_y):
    unit = mim_unit()
    kinds = {}
    for gy in range(6):
        for gx in range(6):
            top.add(gdstk.Reference(unit, corner(gx, gy)))
            inner = 1 <= gx <= 4 and 1 <= gy <= 4
            kinds[gx, gy] = PATTERN[4 - gy][gx - 1] if inner else "D"
    draw_dummies(kinds)

    # vcm mesh in every gap of the active units
    low, high = gap_centre(1) - MESH / 2, gap_centre(5) + MESH / 2
    for k in range(1, 6):
        hwire("met3", low, high, gap_centre(k), MESH)
        vwire("met3", gap_centre(k), low, high, MESH)

    # bottom plates: a tab with two via2 onto one metal 2 line per net and column
    for gx in range(1, 5):
        for kind in "AXF":
            rows = [gy for gy in range(1, 5) if kinds[gx, gy] == kind]
            if not rows:
                continue
            x = gx * PITCH + TAB[kind]
            for gy in rows:
                box("met3", x - 0.45, gy * PITCH - 0.55, x + 0.45, gy * PITCH)
                square("via2", x - 0.2, gy * PITCH - 0.3, 0.2)
                square("via2", x + 0.2, gy * PITCH - 0.3, 0.2)
            y = bus_y[BOTTOM[kind]]
            vwire("met2", x, y - 0.3, max(rows) * PITCH - 0.115, 0.7)
            square("via2", x, y, 0.2)

    # cintop: straps over two gaps, a link down the right gap, a stub per unit
    for k in (2, 4):
        hwire("met4", gap_centre(1), gap_centre(5) + 0.3, gap_centre(k), 0.6)
    vwire("met4", gap_centre(5), gap_centre(2) - 0.3, gap_centre(4) + 0.3, 0.6)
    for (gx, gy), kind in kinds.items():
        if kind == "A":
            strap = gap_centre(4) if gy >= 3 else gap_centre(2)
            stub(gx, gy, "top" if strap > gy * PITCH else "bottom", STUB, strap)

    # vg: the two Cf units meet across the middle gap at their near corners,
    # and metal 5 leaves over the top plates of the lower unit and its
    # neighbours, which shield it from the bottom plates. The via4 sit in
    # the gaps here and below, because over a capm contact they break
    # Magic's contact width rule.
    middle = gap_centre(3)
    drop = corner(3, 2)[0] + 2.1
    stub(2, 3, "bottom", 13.0, middle)
    stub(3, 2, "top", 2.1, middle, 1.6)
    hwire("met4", corner(2, 3)[0] + 12.5, drop + 0.8, middle, 0.6)
    via("met4", drop, middle)
    vwire("met5", drop, VG_Y, middle, 1.6)

    # vcm patch under vg where it crosses the gap beside the lower Cf unit
    box("met4", gap_centre(4) - 1.6, VG_Y - 1.6, gap_centre(4) + 1.6, VG_Y + 1.6)
    square("via3", gap_centre(4), VG_Y, 0.2)

    # xtop: metal 5 down the middle column gap, leaving the array over the
    # upper cintop strap. Four units reach it through via4 in that gap; the
    # other two join a neighbour on metal 4.
    column = gap_centre(3)
    for gx, gy, side in ((2, 4, "right"), (3, 3, "left"), (2, 2, "right"), (3, 1, "left")):
        stub(gx, gy, side, MIM / 2, column + (0.6 if side == "right" else -0.6), 1.2)
        via("met4", column, unit_centre(gy))
    vwire("met5", column, unit_centre(1) - 1.0, unit_centre(4) + 1.0, 1.6)
    stub(1, 3, "bottom", 12.5, middle)
    stub(2, 2, "top", 1.0, middle)
    hwire("met4", corner(1, 3)[0] + 12.0, corner(2, 2)[0] + 1.5, middle, 0.6)
    stub(3, 3, "right", 1.6, gap_centre(4))
    stub(4, 2, "left", 11.4, gap_centre(4))
    vwire("met4", gap_centre(4), corner(4, 2)[1] + 10.9, corner(3, 3)[1] + 2.1, 0.6)
    return drop


# ---------------------------------------------------------------------------
# switch column
# ---------------------------------------------------------------------------
# One device a row: the drivers' n-channel devices above the cintop line,
# the vg switches below it, then the other switches and the p-channel
# devices. Left strips, right strips and gates run right on metal 2 to a
# spine of metal 3 trunks; vg runs left instead, to its own metal 4 riser.
# The left guard-ring sides sit on one supply line per run of like devices.
#           device   left     right    gate
COLUMN = [("XDGN",  "vss",   "gain1",  "gain4"),
          ("XDRN",  "vss",   "shr_b",  "shr"),
          ("XDSN",  "vss",   "shs_b",  "shs"),
          ("XDEN",  "vss",   "early",  "shs_b"),
          ("XDDN",  "vss",   "delay",  "early"),
          ("XDLN",  "vss",   "late",   "delay"),
          ("XDBN",  "vss",   "late_b", "late"),
          ("XSB",   "vg",    "cintop", "early"),
          ("XSRD",  "vg",    "vg",     "shr_b"),
          ("XSR",   "vg",    "fb",     "shr"),
          ("XSXT",  "vg",    "xtop",   "gain1"),
          ("XSXBN", "xbot",  "fb",     "gain1"),
          ("XPXT",  "xtop",  "vcm",    "gain4"),
          ("XPXB",  "xbot",  "vcm",    "gain4"),
          ("XSIN",  "input", "col",    "late"),
          ("XSXBP", "xbot",  "fb",     "gain4"),
          ("XSIP",  "input", "col",    "late_b"),
          ("XDGP",  "vdd",   "gain1",  "gain4"),
          ("XDRP",  "vdd",   "shr_b",  "shr"),
          ("XDSP",  "vdd",   "shs_b",  "shs"),
          ("XDEP",  "vdd",   "early",  "shs_b"),
          ("XDDP",  "vdd",   "delay",  "early"),
          ("XDLP",  "vdd",   "late",   "delay"),
          ("XDBP",  "vdd",   "late_b", "late")]
# a vss trunk keeps xtop, which is vg at x1, off the fb trunk
SPINE = ["vcm", "cintop", "fb", "vss", "xtop", "xbot", "input", "col", "gain1", "gain4",
         "shr", "shr_b", "early", "late", "late_b", "shs", "shs_b", "delay"]
TRUNK = 0.9                # spine pitch
TAP = "XSXBN"              # its middle takes the vss strip under vg
LANDING = "XSIN"           # its middle takes the vss line from the dummies


def is_pfet(name):
    return MOS[name][0].startswith("pfet")


def supply_runs(names):
    """Runs of consecutive like devices, each with its supply."""
    result = []
    for name in names:
        supply = "vdd" if is_pfet(name) else "vss"
        if result and result[-1][0] == supply:
            result[-1][1].append(name)
        else:
            result.append((supply, [name]))
    return result


def place_column(cells, left):
    devices = {name: Mos(cells[name]) for name, *_ in COLUMN}
    bottoms, y = {}, 0.0
    for supply, names in supply_runs(devices):
        y -= 1.0 if bottoms else 0.0                  # psdm clear of the n-well
        for name in names:
            bottoms[name] = y - devices[name].height
            y = bottoms[name] - 1.0
    tap = devices[TAP]
    shift = VG_Y - (bottoms[TAP] + tap.middle - tap.ring[1])

    # the drivers above the vg switches clear the cintop and xtop lines
    names = list(devices)
    above = names[:names.index("XSB")]
    lift = gap_centre(4) + 3.2 - (bottoms[above[-1]] + shift)
    for name, device in devices.items():
        device.place(left, bottoms[name] + shift + (lift if name in above else 0.0))
    for supply, names in supply_runs(devices):
        if supply == "vdd":
            wells = [devices[name].outline for name in names]
            box("nwell", min(b[0] for b in wells), min(b[1] for b in wells),
                max(b[2] for b in wells), max(b[3] for b in wells))
    return devices


def wire_column(devices, spine):
    ends = {net: [] for net in SPINE}
    vg_drops = []
    for name, left, right, gate in COLUMN:
        device = devices[name]
        low, high = device.middle - 0.3, device.middle + 0.3
        evens, odds = device.evens, device.odds
        device.tie("left")

        if left == "vg":
            device.bar(evens + odds if right == "vg" else evens, low, VG_X, VG_X)
            stack(VG_X, low, "met2", "met4")
            vg_drops.append(low)
        elif left in ("vss", "vdd"):
            box("met1", device.ring[0] - 0.03, device.middle - 0.15,
                device.strips[0] + 0.115, device.middle + 0.15)
        else:
            landing(device, evens, low, spine[left])
            ends[left].append(low)
        if right != "vg":
            landing(device, odds, high, spine[right])
            ends[right].append(high)

        reach = device.ring[1] - 0.45
        x = device.gate("bottom", range(len(device.bottom_pads)), reach)
        hwire("met2", x - 0.16, spine[gate] + 0.2, reach, 0.32)
        via("met2", spine[gate], reach)
        ends[gate].append(reach)

    x = next(iter(devices.values())).ring[0] + 0.085
    for supply, names in supply_runs(devices):
        vwire("met1", x, devices[names[-1]].ring[1] + 0.2, devices[names[0]].ring[3] - 0.2, 0.23)
    return ends, vg_drops, x


# ---------------------------------------------------------------------------
# OTA
# ---------------------------------------------------------------------------
# Rows from the top: input pair under the vg line, PMOS sources and
# cascodes, NMOS cascodes, NMOS mirror. foldl and nmirror run down the left
# channel, foldr and out down the right one, away from vg. In the pair A is
# XMP1 (vcm, foldl) and B is XMP2 (vg, foldr); in the mirror A is XMN1.
def draw_ota(cells, x0, vg_y, vcm_y):
    pair, mirror = Mos(cells["XMP12"]), Mos(cells["XMN12"])
    row = [Mos(cells[name]) for name in ("XMP3", "XMP5", "XMT", "XMP6", "XMP4")]
    xmp3, xmp5, xmt, xmp6, xmp4 = row
    xmn3, xmn4 = Mos(cells["XMN3"]), Mos(cells["XMN4"])
    pair_order, mirror_order = abba(MOS["XMP12"][3]), abba(MOS["XMN12"][3])

    # placement
    channel = {"vcm": x0, "nmirror": x0 + 0.9, "foldl": x0 + 1.8}
    gate_a = vg_y - 0.6 - pair.height - 0.45
    vbpc, vbp = gate_a - 0.7, gate_a - 1.4
    row_bottom = vbp - 0.45 - max(device.height for device in row)
    row_width = sum(device.width for device in row) + 1.0 * (len(row) - 1)
    core = max(row_width, pair.width, mirror.width)
    centre = x0 + 3.0 + core / 2
    x = centre - row_width / 2
    for device in row:
        device.place(x, row_bottom)
        x = device.ring[2] + 1.0
    right = xmp4.ring[2]
    channel.update({"foldr": centre + core / 2 + 1.2, "out": centre + core / 2 + 2.1})
    pair.place(centre - pair.width / 2, vg_y - 0.6 - pair.height)
    vbnc = row_bottom - 0.65
    xmn3.place(xmp3.ring[0], vbnc - 0.6 - xmn3.height)
    xmn4.place(right - xmn4.width, vbnc - 0.6 - xmn4.height)
    gate_m = min(xmn3.ring[1], xmn4.ring[1]) - 0.65
    mirror.place(centre - mirror.width / 2, gate_m - 0.6 - mirror.height)
    wells = [device.outline for device in row]
    box("nwell", min(b[0] for b in wells), min(b[1] for b in wells),
        max(b[2] for b in wells), max(b[3] for b in wells))
    port_x = channel["out"] + 2.0
    trunks = {net: [] for net in channel}

    # input pair: B gates up to vg, A gates down to vcm, tail on both ring sides
    stacks = []
    for run in runs(pair_order, "B"):
        x = pair.gate("top", run, vg_y)
        stack(x + 0.7, vg_y, "met2", "met4")
        stacks.append(x + 0.7)
    first, last = runs(pair_order, "B")[0][0], runs(pair_order, "B")[-1][-1]
    hwire("met2", pair.top_pads[first][0], pair.top_pads[last][2] + 1.0, vg_y, 0.32)
    for run in runs(pair_order, "A"):
        pair.gate("bottom", run, gate_a)
    hwire("met2", channel["vcm"] - 0.2, pair.bottom_pads[-1][2], gate_a, 0.32)
    via("met2", channel["vcm"], gate_a)
    trunks["vcm"] += [gate_a, vcm_y]
    drains = {who: [2 * k + 1 for k, owner in enumerate(pair_order) if owner == who] for who in "AB"}
    landing(pair, drains["A"], pair.middle + 2.5, channel["foldl"])
    landing(pair, drains["B"], pair.middle - 2.5, channel["foldr"])
    trunks["foldl"].append(pair.middle + 2.5)
    trunks["foldr"].append(pair.middle - 2.5)
    sides = (pair.ring[0] + 0.085, pair.ring[2] - 0.085)
    pair.bar(pair.evens, pair.middle, *sides)
    for x in sides:
        pair.tie("left" if x < centre else "right")
        via("met1", x, pair.middle)

    # PMOS row: tail up the middle, topl and topr beside, gates above
    start = max(device.strip_y[0] for device in row)
    topl, drain, tail = start + 0.6, start + 1.6, start + 2.6
    for device in (xmp5, xmt, xmp6):
        device.to_ring(device.evens)
    xmp3.bar(xmp3.evens, topl, xmp5.strips[xmp5.odds[-1]], xmp5.strips[xmp5.odds[-1]])
    xmp5.bar(xmp5.odds, topl, xmp5.strips[1], xmp5.strips[1])
    xmp4.bar(xmp4.evens, topl, xmp6.strips[1], xmp6.strips[1])
    xmp6.bar(xmp6.odds, topl, xmp6.strips[1], xmp6.strips[1])
    landing(xmp3, xmp3.odds, drain, channel["nmirror"])
    landing(xmp4, xmp4.odds, drain, channel["out"])
    trunks["nmirror"].append(drain)
    trunks["out"].append(drain)
    xmt.bar(xmt.odds, tail, xmt.strips[1], xmt.strips[-2])
    gaps = lambda device: [(a + b) / 2 for a, b in zip(device.strips, device.strips[1:])]
    upper = min(gaps(pair), key=lambda g: abs(g - (xmt.ring[0] + xmt.ring[2]) / 2))
    lower = min(gaps(xmt), key=lambda g: abs(g - upper))
    via("met2", upper, pair.middle)
    via("met2", lower, tail)
    hwire("met3", min(upper, lower) - 0.2, max(upper, lower) + 0.2, tail, 0.4)
    vwire("met3", upper, tail, pair.middle, 0.4)
    for device in row:
        device.gate("top", range(len(device.top_pads)), vbpc if device in (xmp3, xmp4) else vbp)
        device.tie("bottom")
    hwire("met2", xmp3.top_pads[0][0], port_x, vbpc, 0.32)
    hwire("met2", xmp5.top_pads[0][0], port_x, vbp, 0.32)
    vdd_y = row_bottom + 0.085
    hwire("met1", xmp3.ring[0] + 0.3, port_x + 1.5, vdd_y, 0.23)

    # NMOS cascodes
    start = max(xmn3.strip_y[0], xmn4.strip_y[0])
    fold, drain = start + 0.5, start + 1.5
    landing(xmn3, xmn3.evens, fold, channel["foldl"])
    landing(xmn3, xmn3.odds, drain, channel["nmirror"])
    landing(xmn4, xmn4.evens, fold, channel["foldr"])
    landing(xmn4, xmn4.odds, drain, channel["out"])
    trunks["foldl"].append(fold)
    trunks["out"].append(drain)
    for device in (xmn3, xmn4):
        device.gate("top", range(len(device.top_pads)), vbnc)
        device.tie("bottom")
    hwire("met2", xmn3.top_pads[0][0], port_x, vbnc, 0.32)

    # NMOS mirror
    start = mirror.strip_y[0]
    drains = {who: [2 * k + 1 for k, owner in enumerate(mirror_order) if owner == who] for who in "AB"}
    landing(mirror, drains["A"], start + 2.0, channel["foldl"])
    landing(mirror, drains["B"], start + 4.0, channel["foldr"])
    trunks["foldl"].append(start + 2.0)
    trunks["foldr"].append(start + 4.0)
    mirror.to_ring(mirror.evens)
    x = mirror.gate("top", range(len(mirror.top_pads)), gate_m)
    hwire("met2", channel["nmirror"] - 0.2, x + 0.16, gate_m, 0.32)
    via("met2", channel["nmirror"], gate_m)
    trunks["nmirror"].append(gate_m)
    mirror.tie("bottom")

    for net, ys in trunks.items():
        vwire("met3", channel[net], min(ys) - 0.25, max(ys) + 0.25, 0.4)

    # vss rails of both NMOS rows, joined on the left
    vss_x = channel["vcm"] - 1.085
    rails = (xmn3.ring[1] + 0.085, mirror.ring[1] + 0.085)
    hwire("met1", vss_x - 0.115, xmn4.ring[2] - 0.3, rails[0], 0.23)
    hwire("met1", vss_x - 0.115, mirror.ring[2] - 0.3, rails[1], 0.23)
    return {"channel": channel, "port_x": port_x, "vbp": vbp, "vbpc": vbpc, "vbnc": vbnc,
            "vdd_y": vdd_y, "vss_x": vss_x, "rails": rails, "right": pair.ring[2],
            "out_y": sum(trunks["out"]) / 2, "vg_stacks": stacks}


# ---------------------------------------------------------------------------
# top level
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds/pga.gds")
    parser.add_argument("--cells", default="build/layout/cells")
    args = parser.parse_args()

    cells = generate_cells(args.cells)
    devices = place_column(cells, VG_X + 1.8)
    assert devices["XSB"].outline[3] < gap_centre(4) - 0.6, "vg switches under the cintop line"
    spine_x0 = max(device.outline[2] for device in devices.values()) + 1.0
    spine = {net: spine_x0 + k * TRUNK for k, net in enumerate(SPINE)}
    bottom = min(device.ring[1] for device in devices.values()) - 1.9
    bus_y = {"fb": bottom, "xbot": bottom - 1.4, "input": bottom - 2.8}
    drop = draw_array(bus_y)
    ends, vg_drops, column_x = wire_column(devices, spine)
    ota = draw_ota(cells, spine[SPINE[-1]] + 2.0, VG_Y, VCM_Y)

    # vg: metal 5 from the lower Cf unit to the OTA over a vss strip, with
    # the riser of the vg switches dropped onto it. The strip is tied to
    # vss at the switch column only. At 8 um wide it leaves 0.01 fF from vg
    # to each clock trunk that crosses under it in Magic's extraction
    # (0.02 fF at 4 um).
    stacks = ota["vg_stacks"]
    riser = VG_Y + 5.1                     # wide metal 4 needs 0.4 um to the strip
    assert min(vg_drops) > riser + 1.0, "vg switches above the vss strip"
    hwire("met5", drop - 0.8, stacks[-1] + 1.0, VG_Y, 1.6)
    hwire("met4", stacks[0] - 0.6, stacks[-1] + 0.6, VG_Y, 0.6)
    for x in (stacks[0], stacks[-1]):
        via("met4", x, VG_Y)
    vwire("met4", VG_X, riser, max(vg_drops) + 0.25, 0.6)
    via("met4", VG_X, riser)
    vwire("met5", VG_X, VG_Y, riser, 2.0)
    hwire("met4", VG_X - 0.6, stacks[0] - 1.2, VG_Y, 8.0)
    stack(column_x, VG_Y, "met1", "met4")

    # cintop out along its upper strap to the switch, xtop above it; both
    # pass between the vg switches and the drivers, and their trunks end
    # below the drivers' wires
    hwire("met4", gap_centre(5), spine["cintop"] + 0.3, gap_centre(4), 0.6)
    via("met3", spine["cintop"], gap_centre(4))
    hwire("met5", gap_centre(3) - 0.8, spine["xtop"] + 1.0, gap_centre(4), 1.6)
    stack(spine["xtop"], gap_centre(4), "met3", "met5")
    for net in ("cintop", "xtop"):
        ends[net].append(gap_centre(4))

    # vcm: mesh to the spine, spine to the OTA
    hwire("met3", gap_centre(5), spine["vcm"] + 0.2, gap_centre(2), MESH)
    hwire("met4", spine["vcm"] - 0.3, ota["channel"]["vcm"] + 0.3, VCM_Y, 0.6)
    via("met3", spine["vcm"], VCM_Y)
    via("met3", ota["channel"]["vcm"], VCM_Y)
    ends["vcm"] += [gap_centre(2), VCM_Y]

    # bottom-plate buses
    for net, y in bus_y.items():
        hwire("met3", PITCH - 0.5, spine[net] + 0.2, y, 0.8)
        ends[net].append(y)

    # vss: one line from the dummies through the column and the guard trunk
    # to the OTA
    vss_y = devices[LANDING].middle
    hwire("met4", 5 * PITCH + MIM, ota["vss_x"] + 0.6, vss_y, 1.2)
    stack(column_x, vss_y, "met1", "met4")
    via("met3", spine["vss"], vss_y)
    stack(ota["vss_x"], vss_y, "met1", "met4")
    ys = list(ota["rails"]) + [vss_y]
    vwire("met1", ota["vss_x"], min(ys) - 0.115, max(ys) + 0.16, 0.23)
    ends["vss"] += [vss_y, gap_centre(4)]

    # vdd: the p-channel run up to the OTA's PMOS row
    pfets = supply_runs(devices)[-1][1]
    vdd_x, vdd_y = ota["port_x"] + 1.0, devices[pfets[-1]].middle
    hwire("met4", column_x - 0.6, vdd_x + 0.6, vdd_y, 1.2)
    vwire("met4", vdd_x, vdd_y - 0.6, ota["vdd_y"] + 0.6, 1.2)
    stack(column_x, vdd_y, "met1", "met4")
    stack(vdd_x, ota["vdd_y"], "met1", "met4")

    # spine
    for net, ys in ends.items():
        vwire("met3", spine[net], min(ys) - 0.25, max(ys) + 0.25, 0.4)

    # ports
    label("vdd", "met4", vdd_x, vdd_y)
    label("vss", "met4", spine["col"], vss_y)
    label("vcm", "met3", gap_centre(5) + 3.0, gap_centre(2))
    for net in ("col", "shr", "shs", "gain4", "fb"):
        label(net, "met3", spine[net], min(ends[net]) - 0.1)
    label("out", "met3", ota["channel"]["out"], ota["out_y"])
    for net in ("vbp", "vbpc", "vbnc"):
        label(net, "met2", ota["port_x"] - 0.3, ota[net])
    # vbn reaches no device in this cell; its port is a labelled stub
    hwire("met2", ota["port_x"] - 1.5, ota["port_x"], ota["vbp"] - 0.7, 0.32)
    label("vbn", "met2", ota["port_x"] - 0.3, ota["vbp"] - 0.7)

    os.makedirs(os.path.dirname(args.gds), exist_ok=True)
    out = gdstk.Library("pga_lib")
    out.add(top, *top.dependencies(True))
    out.write_gds(args.gds)


if __name__ == "__main__":
    main()

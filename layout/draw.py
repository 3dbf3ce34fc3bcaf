#!/usr/bin/env python3
# Drawn core layout
import math
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"
GRID = 0.005

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVI = (75, 20)
HVNTM = (125, 20)
LVTN = (125, 44)
RPM = (86, 20)
POLYRES = (66, 13)
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# cut size, spacing, enclosure by the layer below and above
CUTS = {
    LICON: (0.17, 0.17),
    MCON: (0.17, 0.19),
    VIA1: (0.15, 0.17),
    VIA2: (0.20, 0.20),
    VIA3: (0.20, 0.20),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1):
    """Fill a box with as many cuts as fit, centred."""
    size, space = CUTS[layer]
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (nx * size + (nx - 1) * space)) / 2
    bottom = (y0 + y1 - (ny * size + (ny - 1) * space)) / 2
    for i in range(nx):
        for j in range(ny):
            x = left + i * pitch
            y = bottom + j * pitch
            rect(cell, layer, x, y, x + size, y + size)


def label(cell, layer, name, x0, y0, x1, y1):
    """Port: metal, a pin shape and its text in the top cell."""
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, PIN[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=TEXT[layer][0], texttype=TEXT[layer][1]))
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=PIN[layer][0], texttype=PIN[layer][1]))


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Cuts from one metal up to another over a box that all of them cover."""
    order = [MET1, MET2, MET3, MET4]
    vias = {MET1: VIA1, MET2: VIA2, MET3: VIA3}
    margins = {VIA1: 0.09, VIA2: 0.09, VIA3: 0.09}
    start = order.index(bottom)
    stop = order.index(top)
    for metal in order[start:stop + 1]:
        rect(cell, metal, x0, y0, x1, y1)
    for metal in order[start:stop]:
        via = vias[metal]
        margin = margins[via]
        cuts(cell, via, x0 + margin, y0 + margin, x1 - margin, y1 - margin)


# Thick-oxide MOS with vertical fingers
SD = 0.48          # source or drain strip between gates
STRIP = 0.30       # first metal on each strip
BAR = 0.37         # poly bar that joins the gates
BAR_GAP = 0.45     # diffusion to poly bar
RING = 0.45        # guard ring width
RING_GAP = 0.6     # diffusion to the inside of the ring, across the fingers


def hv_mos(cell, x0, y0, kind, fingers, width, length, outer, inner, flip=False):
    """Draw a thick-oxide device with its guard ring and return its nets' boxes.

    Even strips (both ends) are the outer net, odd strips the inner one.
    The gate bar lies above the diffusion, or below it when flip is set.
    The outer net's second-metal bus covers the half away from the gate
    bar, so it can reach over the ring to the ring's first metal.
    """
    pitch = SD + length
    dx = fingers * pitch + SD
    sign = -1 if flip else 1

    def box(layer, a, b, c, d):
        # y is measured from the diffusion edge nearer the gate bar's far side
        if flip:
            rect(cell, layer, x0 + a, y0 + width - b, x0 + c, y0 + width - d)
        else:
            rect(cell, layer, x0 + a, y0 + b, x0 + c, y0 + d)

    def cut_box(layer, a, b, c, d):
        if flip:
            cuts(cell, layer, x0 + a, y0 + width - d, x0 + c, y0 + width - b)
        else:
            cuts(cell, layer, x0 + a, y0 + b, x0 + c, y0 + d)

    def stack(bottom, top, a, b, c, d):
        if flip:
            via_stack(cell, bottom, top, x0 + a, y0 + width - d, x0 + c, y0 + width - b)
        else:
            via_stack(cell, bottom, top, x0 + a, y0 + b, x0 + c, y0 + d)

    # diffusion, implant and fingers
    implant = NSDM if kind == "n" else PSDM
    box(DIFF, 0, 0, dx, width)
    box(implant, -0.125, -0.125, dx + 0.125, width + 0.125)
    if kind == "n":
        box(HVNTM, -0.185, -0.185, dx + 0.185, width + 0.185)
    bar_lo = width + BAR_GAP
    bar_hi = bar_lo + BAR
    for finger in range(fingers):
        gx = SD + finger * pitch
        box(POLY, gx, -0.2, gx + length, bar_hi)
    box(POLY, SD, bar_lo, dx - SD, bar_hi)

    # gate contacts along the bar
    box(NPC, SD - 0.1, bar_lo - 0.1, dx - SD + 0.1, bar_hi + 0.1)
    cut_box(LICON, SD + 0.08, bar_lo + 0.1, dx - SD - 0.08, bar_hi - 0.1)
    box(LI, SD, bar_lo, dx - SD, bar_hi)
    cut_box(MCON, SD + 0.05, bar_lo + 0.08, dx - SD - 0.05, bar_hi - 0.08)
    box(MET1, SD, bar_lo + 0.02, dx - SD, bar_hi - 0.02)

    # source and drain strips, each joined to its net's bus in its own half
    half = width / 2
    outer_bus = (0.05, half - 0.25)
    inner_bus = (half + 0.25, width - 0.05)
    for strip in range(fingers + 1):
        cx = strip * pitch + SD / 2
        cut_box(LICON, cx - 0.085, 0.12, cx + 0.085, width - 0.12)
        box(LI, cx - 0.125, 0.04, cx + 0.125, width - 0.04)
        cut_box(MCON, cx - 0.085, 0.1, cx + 0.085, width - 0.1)
        box(MET1, cx - STRIP / 2, 0.05, cx + STRIP / 2, width - 0.05)
        lo, hi = outer_bus if strip % 2 == 0 else inner_bus
        cut_box(VIA1, cx - 0.075, lo + 0.1, cx + 0.075, hi - 0.1)
    box(MET2, 0, outer_bus[0] - 0.05 - RING_GAP - RING, dx, outer_bus[1])
    box(MET2, 0, inner_bus[0], dx, inner_bus[1])

    # guard ring: tap, licon and li all round, first metal on the outer side
    tap = PSDM if kind == "n" else NSDM
    lo = -RING_GAP
    hi = bar_hi + RING_GAP + 0.23
    left = -RING_GAP
    right = dx + RING_GAP
    sides = [
        (left - RING, lo - RING, right + RING, lo),
        (left - RING, hi, right + RING, hi + RING),
        (left - RING, lo, left, hi),
        (right, lo, right + RING, hi),
    ]
    for a, b, c, d in sides:
        box(TAP, a, b, c, d)
        box(LI, a, b, c, d)
        if c - a > d - b:
            cut_box(LICON, a + 0.1, b + 0.14, c - 0.1, d - 0.14)
        else:
            cut_box(LICON, a + 0.14, b + 0.1, c - 0.14, d - 0.1)
    box(tap, left - RING - 0.125, lo - RING - 0.125, right + RING + 0.125, lo + 0.125)
    box(tap, left - RING - 0.125, hi - 0.125, right + RING + 0.125, hi + RING + 0.125)
    box(tap, left - RING - 0.125, lo - 0.125, left + 0.125, hi + 0.125)
    box(tap, right - 0.125, lo - 0.125, right + RING + 0.125, hi + 0.125)
    ring_metal = (left - RING, lo - RING, right + RING, lo)
    box(MET1, *ring_metal)
    cut_box(MCON, ring_metal[0] + 0.1, ring_metal[1] + 0.1, ring_metal[2] - 0.1, ring_metal[3] - 0.1)
    cut_box(VIA1, 0.1, lo - RING + 0.1, dx - 0.1, lo - 0.1)

    outline = (left - RING, lo - RING, right + RING, hi + RING)
    if kind == "p":
        box(NWELL, outline[0] - 0.4, outline[1] - 0.4, outline[2] + 0.4, outline[3] + 0.4)

    def world(a, b, c, d):
        if flip:
            return (x0 + a, y0 + width - d, x0 + c, y0 + width - b)
        return (x0 + a, y0 + b, x0 + c, y0 + d)

    return {
        "outer": world(0, outer_bus[0], dx, outer_bus[1]),
        "inner": world(0, inner_bus[0], dx, inner_bus[1]),
        "gate": world(SD, bar_lo, dx - SD, bar_hi),
        "outline": world(*outline),
        "well": world(outline[0] - 0.4, outline[1] - 0.4, outline[2] + 0.4, outline[3] + 0.4),
        "dx": dx,
    }


def bridge():
    """Cross-coupled thick-oxide NMOS pair below, pass PMOS pair above."""
    cell = gdstk.Cell("bridge")
    fingers, width, length = 10, 10.0, 0.5
    column = 16.0
    row = 16.8

    # devices: ground pair with gates on top, pass pair with gates below
    n1 = hv_mos(cell, 0, 0, "n", fingers, width, length, "gnd", "pzp")
    n2 = hv_mos(cell, column, 0, "n", fingers, width, length, "gnd", "pzn")
    p1 = hv_mos(cell, 0, row, "p", fingers, width, length, "vrect", "pzp", flip=True)
    p2 = hv_mos(cell, column, row, "p", fingers, width, length, "vrect", "pzn", flip=True)
    dx = n1["dx"]

    # thick-oxide marker over the whole block
    x_lo = p1["well"][0] - 1.0
    x_hi = p2["well"][2] + 1.0
    y_lo = n1["outline"][1] - 3.0
    y_hi = p1["well"][3] + 1.0
    rect(cell, HVI, x_lo, y_lo, x_hi, y_hi)

    # VRECT and ground straps on third metal over the outer buses
    for device in (p1, p2):
        a, b, c, d = device["outer"]
        via_stack(cell, MET2, MET3, a, b, c, d)
    label(cell, MET3, "vrect", x_lo, p1["outer"][1], x_hi, y_hi)
    for device in (n1, n2):
        a, b, c, d = device["outer"]
        via_stack(cell, MET2, MET3, a, b, c, d)
    label(cell, MET3, "gnd", x_lo, y_lo, x_hi, n1["outer"][3])

    # piezo terminals: one third-metal plate per column, pass source to ground drain
    for name, top, bottom in (("pzp", p1, n1), ("pzn", p2, n2)):
        via_stack(cell, MET2, MET3, *top["inner"])
        via_stack(cell, MET2, MET3, *bottom["inner"])
        label(cell, MET3, name, bottom["inner"][0], bottom["inner"][1], top["inner"][2], top["inner"][3])

    # pass gates out to the block's sides on second metal
    a, b, c, d = p1["gate"]
    via_stack(cell, MET1, MET2, a, b + 0.02, c, d - 0.02)
    label(cell, MET2, "gatep", x_lo, b, a + 0.5, d)
    a, b, c, d = p2["gate"]
    via_stack(cell, MET1, MET2, a, b + 0.02, c, d - 0.02)
    label(cell, MET2, "gaten", c - 0.5, b, x_hi, d)

    # cross-coupling: n2's gate on second metal to the pzp plate above n1
    a, b, c, d = n2["gate"]
    via_stack(cell, MET1, MET2, a, b + 0.02, c, d - 0.02)
    rect(cell, MET2, n1["gate"][0] + 1.0, b, a + 0.5, d)
    via_stack(cell, MET2, MET3, n1["gate"][0] + 1.0, b - 0.1, n1["gate"][0] + 3.0, d + 0.1)

    # n1's gate rises on first metal over its ring, then crosses to the pzn plate
    a, b, c, d = n1["gate"]
    gap_lo = n1["outline"][3] + 0.6
    rect(cell, MET1, c - 1.0, b + 0.02, c, gap_lo + 1.0)
    rect(cell, MET1, c - 1.0, gap_lo, column + 3.0, gap_lo + 1.0)
    via_stack(cell, MET1, MET3, column + 1.0, gap_lo, column + 3.0, gap_lo + 1.0)
    return cell


BLOCKS = {"bridge": bridge}


def main(names):
    OUT.mkdir(parents=True, exist_ok=True)
    for name in names or list(BLOCKS):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = BLOCKS[name]()
        library.add(cell)
        path = OUT / f"{name}.gds"
        library.write_gds(path)
        x0, y0 = cell.bounding_box()[0]
        x1, y1 = cell.bounding_box()[1]
        print(f"draw: {name} {x1 - x0:.2f} x {y1 - y0:.2f} um -> {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])

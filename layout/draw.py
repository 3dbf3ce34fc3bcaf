#!/usr/bin/env python3
# Drawn core layout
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



# Thin-oxide rows of the modulator
TOP_GAP = 0.6        # diffusion to the row's edge at the channel
DEVICE_GAP = 1.25    # diffusion to diffusion in a group, keeps pins 0.7 apart
GROUP_GAP = 2.5
TRACK = 0.6
SPINE = 0.7
TAP_LO, TAP_HI = -1.9, -1.45
ROW_FOOT = 2.6       # everything of a row lies above -ROW_FOOT
PAIR_OFFSET = 42.5   # moves the comparator's pmos row over the middle of its sinks


def mos(cell, x0, spec, top):
    """One device, diffusion from (x0, 0), gate bar below, pins up to top.

    Fingers share their source and drain buses on second metal; a stack is
    one diffusion with its gates in series and contacts at the ends only.
    Pins: gate riser left of the diffusion, first strip, second or last strip.
    """
    kind, w, l = spec["kind"], spec["w"], spec["l"]
    gate, source, drain = spec["nets"]
    fingers = spec.get("fingers", 1)
    stack = spec.get("stack", 1)
    sd = max(0.48, 0.75 - l)
    if stack > 1:
        gates = [sd + i * (l + 0.3) for i in range(stack)]
        strips = [0.0, gates[-1] + l]
    else:
        gates = [sd + i * (sd + l) for i in range(fingers)]
        strips = [i * (sd + l) for i in range(fingers + 1)]
    dx = strips[-1] + sd

    def box(layer, left, bottom, right, top_edge):
        rect(cell, layer, x0 + left, bottom, x0 + right, top_edge)

    def fill(layer, left, bottom, right, top_edge):
        cuts(cell, layer, x0 + left, bottom, x0 + right, top_edge)

    # diffusion, implants and gates
    box(DIFF, 0, 0, dx, w)
    box(NSDM if kind == "n" else PSDM, -0.125, -0.125, dx + 0.125, w + 0.125)
    if spec.get("lvt"):
        box(LVTN, -0.18, -0.18, dx + 0.18, w + 0.18)
    if spec.get("hv") and kind == "n":
        box(HVNTM, -0.185, -0.185, dx + 0.185, w + 0.185)
    bar_lo, bar_hi = -(BAR_GAP + BAR), -BAR_GAP
    for gx in gates:
        box(POLY, gx, bar_lo, gx + l, w + 0.2)
    bx0, bx1 = gates[0], gates[-1] + l
    if bx1 - bx0 < 0.5:
        middle = (bx0 + bx1) / 2
        bx0, bx1 = middle - 0.25, middle + 0.25
    box(POLY, bx0, bar_lo, bx1, bar_hi)

    # gate contacts and the riser that carries the gate to the channel
    box(NPC, bx0 - 0.1, bar_lo - 0.1, bx1 + 0.1, bar_hi + 0.1)
    fill(LICON, bx0 + 0.08, bar_lo + 0.1, bx1 - 0.08, bar_hi - 0.1)
    box(LI, bx0, bar_lo, bx1, bar_hi)
    fill(MCON, bx0 + 0.05, bar_lo + 0.08, bx1 - 0.05, bar_hi - 0.08)
    box(MET1, -0.75, bar_lo + 0.02, bx1, bar_hi - 0.02)
    box(MET1, -0.75, bar_lo + 0.02, -0.35, top)

    # source and drain strips, fingers joined on second metal
    low = (0.05, w / 2 - 0.25)
    high = (w / 2 + 0.25, w - 0.05)
    for index, sx in enumerate(strips):
        cx = sx + sd / 2
        fill(LICON, cx - 0.085, 0.12, cx + 0.085, w - 0.12)
        box(LI, cx - 0.125, 0.04, cx + 0.125, w - 0.04)
        fill(MCON, cx - 0.085, 0.1, cx + 0.085, w - 0.1)
        box(MET1, cx - 0.15, 0.05, cx + 0.15, top if index < 2 else w - 0.05)
        if fingers > 1:
            lo, hi = low if index % 2 == 0 else high
            fill(VIA1, cx - 0.075, lo + 0.1, cx + 0.075, hi - 0.1)
    if fingers > 1:
        box(MET2, 0, low[0], dx, low[1])
        box(MET2, 0, high[0], dx, high[1])

    pins = [(x0 - 0.55, gate), (x0 + strips[0] + sd / 2, source), (x0 + strips[1] + sd / 2, drain)]
    return pins, dx


def mos_group(cell, x, specs, top, body, well=False, hv=False):
    """Devices side by side over one tap strip, whose body pin is on the left."""
    kind = specs[0]["kind"]
    pins = [(x + 0.2, body)]
    cursor = x + 1.45
    for spec in specs:
        device_pins, dx = mos(cell, cursor, spec, top)
        pins += device_pins
        cursor += dx + DEVICE_GAP
    end = cursor - DEVICE_GAP
    height = max(spec["w"] for spec in specs)

    # tap strip and body riser
    rect(cell, TAP, x, TAP_LO, end + 0.3, TAP_HI)
    rect(cell, PSDM if kind == "n" else NSDM, x - 0.125, TAP_LO - 0.125, end + 0.425, TAP_HI + 0.125)
    cuts(cell, LICON, x + 0.1, TAP_LO + 0.14, end + 0.2, TAP_HI - 0.14)
    rect(cell, LI, x, TAP_LO, end + 0.3, TAP_HI)
    cuts(cell, MCON, x + 0.1, TAP_LO + 0.1, end + 0.2, TAP_HI - 0.1)
    rect(cell, MET1, x, TAP_LO, end + 0.3, TAP_HI)
    rect(cell, MET1, x, TAP_LO, x + 0.4, top)

    if well:
        rect(cell, NWELL, x - 0.4, TAP_LO - 0.4, end + 0.7, height + 0.4)
    if hv:
        rect(cell, HVI, x - 0.6, -ROW_FOOT, end + 0.9, height + 0.6)
    return pins, end + 0.3


def resistor(cell, x, width, lengths, nets, top):
    """res_high_po segments in series, heads joined in turn at the foot and top.

    An even number of segments has both ends at the top; a single segment
    brings its foot up on a first-metal riser to its left.
    """
    pitch = width + 0.48
    y0 = TAP_LO
    slots = max(1, int((width - 0.16 + 0.52) / 0.71 + 1e-6))
    span = slots * 0.19 + (slots - 1) * 0.52
    heads = []
    for k, length in enumerate(lengths):
        left = x + k * pitch
        rect(cell, POLY, left, y0, left + width, y0 + 4.16 + length)
        rect(cell, POLYRES, left, y0 + 2.08, left + width, y0 + 2.08 + length)
        ends = []
        for base in (y0 + 0.08, y0 + 2.08 + length):
            sx = left + (width - span) / 2
            for s in range(slots):
                rect(cell, LICON, sx + s * 0.71, base, sx + s * 0.71 + 0.19, base + 2.0)
            rect(cell, LI, sx - 0.08, base, sx + span + 0.08, base + 2.0)
            cuts(cell, MCON, sx + 0.01, base + 0.05, sx + span - 0.01, base + 1.95)
            head = (sx - 0.08, base - 0.03, sx + span + 0.08, base + 2.03)
            rect(cell, MET1, *head)
            ends.append(head)
        heads.append(ends)
    right = x + (len(lengths) - 1) * pitch + width
    high = y0 + 4.16 + max(lengths)
    rect(cell, NPC, x - 0.095, y0 - 0.095, right + 0.095, high + 0.095)
    rect(cell, PSDM, x - 0.11, y0 - 0.11, right + 0.11, high + 0.11)
    rect(cell, RPM, x - 0.2, y0 - 0.2, max(right + 0.2, x + 1.07), high + 0.2)

    # join the heads in turn
    for k in range(len(lengths) - 1):
        end = 0 if k % 2 == 0 else 1
        a, b = heads[k][end], heads[k + 1][end]
        rect(cell, MET1, a[0], a[1], b[2], a[3])

    # pins
    first = heads[0][1]
    rect(cell, MET1, first[0], first[3], first[2], top)
    pins = [((first[0] + first[2]) / 2, nets[0])]
    if len(lengths) == 1:
        foot = heads[0][0]
        rect(cell, MET1, x - 0.8, foot[1], foot[2], foot[3])
        rect(cell, MET1, x - 0.8, foot[1], x - 0.4, top)
        pins.append((x - 0.6, nets[1]))
    else:
        last = heads[-1][1]
        rect(cell, MET1, last[0], last[3], last[2], top)
        pins.append(((last[0] + last[2]) / 2, nets[1]))
    return pins, right


def row(groups):
    """Draw groups left to right in a row's own frame; the channel is above."""
    cell = gdstk.Cell("row")
    top = TOP_GAP + max(g.get("height", max(s["w"] for s in g.get("devices", [{"w": 0}]))) for g in groups
                        if g["type"] != "gap")
    pins = []
    x = -GROUP_GAP
    for group in groups:
        if group["type"] == "gap":
            x += group["width"]
            continue
        if group["type"] == "mos":
            x += GROUP_GAP
            group_pins, x = mos_group(cell, x, group["devices"], top, group["body"],
                                      well=group.get("well", False), hv=group.get("hv", False))
        else:
            # leave room for a single segment's riser on its left
            x += GROUP_GAP + (0.8 if len(group["lengths"]) == 1 else 0.0)
            group_pins, x = resistor(cell, x, group["width"], group["lengths"], group["nets"], top)
        pins += group_pins
    return cell, pins, top, x


def place(target, source, y, flip):
    """Copy a row into the block at height y, mirrored when it faces down."""
    for polygon in source.polygons:
        copy = polygon.copy()
        if flip:
            copy.mirror((0, 0), (1, 0))
        copy.translate(0, y)
        target.add(copy)


def channel(cell, bottom, low_pins, high_pins, spines, reach, first=(), last=()):
    """Tracks between two rows: one second-metal track per net.

    Pins of the lower row rise on first metal to their track, pins of the upper
    row come down on third metal, so the two never meet. Nets with a spine run
    their track out to it. Nets in first and last take the lowest and highest
    tracks, in that order.
    """
    present = {net for _, net in low_pins + high_pins}
    nets = ([net for net in first if net in present] + sorted(present - set(first) - set(last)) +
            [net for net in last if net in present])
    level = {net: bottom + 0.6 + i * TRACK for i, net in enumerate(nets)}
    top = bottom + 0.6 + (len(nets) - 1) * TRACK + 1.0

    # lower pins up on first metal
    for x, net in low_pins:
        y = level[net]
        rect(cell, MET1, x - 0.2, bottom, x + 0.2, y + 0.2)
        rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    # upper pins down on third metal
    for x, net in high_pins:
        y = level[net]
        pad = top - 0.25
        rect(cell, MET1, x - 0.2, top - 0.5, x + 0.2, top)
        rect(cell, VIA1, x - 0.075, pad - 0.075, x + 0.075, pad + 0.075)
        rect(cell, MET2, x - 0.2, top - 0.5, x + 0.2, top)
        rect(cell, VIA2, x - 0.1, pad - 0.1, x + 0.1, pad + 0.1)
        rect(cell, MET3, x - 0.2, y - 0.2, x + 0.2, top)
        rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # tracks, out to the spines
    for net in nets:
        xs = [x for x, n in low_pins + high_pins if n == net]
        y = level[net]
        if net in spines:
            xs.append(spines[net])
            rect(cell, VIA2, spines[net] - 0.1, y - 0.1, spines[net] + 0.1, y + 0.1)
            reach.setdefault(net, []).append(y)
        rect(cell, MET2, min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
    return top


def mim(cell, x, y, side, spines, reach, nets):
    """MIM capacitor; both plates go out on fourth metal to their spines."""
    top_net, bottom_net = nets
    rect(cell, CAPM, x, y, x + side, y + side)
    rect(cell, MET3, x - 2.4, y - 0.2, x + side + 0.2, y + side + 0.2)
    cuts(cell, VIA3, x + 0.34, y + 0.34, x + side - 0.34, y + side - 0.34)
    rect(cell, MET4, x + 0.2, y + 0.2, x + side - 0.2, y + side + 2.5)
    cuts(cell, VIA3, x - 2.2, y + 0.2, x - 0.7, y + side - 0.2)
    rect(cell, MET4, x - 2.3, y, x - 0.55, y + side)

    # fourth-metal leads to the spines
    for net, lead, end in ((bottom_net, y + min(side, 2.0) / 2, x - 0.55), (top_net, y + side + 1.75, x + side - 0.2)):
        xs = spines[net]
        rect(cell, MET4, xs - 0.3, lead - 0.5, end, lead + 0.5)
        rect(cell, VIA3, xs - 0.1, lead - 0.1, xs + 0.1, lead + 0.1)
        reach.setdefault(net, []).append(lead)


def nmos(w, l, g, s, d, **extra):
    return dict(kind="n", w=w, l=l, nets=(g, s, d), **extra)


def pmos(w, l, g, s, d, **extra):
    return dict(kind="p", w=w, l=l, nets=(g, s, d), **extra)


def res(width, lengths, a, b):
    return dict(type="res", width=width, lengths=lengths, nets=(a, b), height=TAP_LO + 4.16 + max(lengths))


def group(devices, body, **extra):
    return dict(type="mos", devices=devices, body=body, **extra)


def modulator():
    """Rows of devices facing three routing channels, spines on the left, MIMs on the right."""
    cell = gdstk.Cell("modulator")
    lvt = {"lvt": True}

    # mirror row: ten fingers of xmo, xmd2 in the middle, dummies; xmd1; the 5 V cascode
    mirror = ([nmos(2, 8, "gnd", "gnd", "gnd")] + [nmos(2, 8, "gn", "gnd", "cd")] * 5 +
              [nmos(2, 8, "gn", "gnd", "sn")] + [nmos(2, 8, "gn", "gnd", "cd")] * 5 +
              [nmos(2, 8, "gnd", "gnd", "gnd"), nmos(2, 8, "gp", "gnd", "sp")])
    row_n1 = [group(mirror, "gnd"),
              group([nmos(5, 1, "en", "cd", "vrect", fingers=2, hv=True)], "gnd", hv=True)]

    # bias pfets, follower pair in wells of their own (sp, sn, sp, sn), second stage, bias sinks
    row_p1 = [group([pmos(4, 2, "ib", "vdd", "ib", fingers=2), pmos(4, 2, "ib", "vdd", "sp", fingers=5),
                     pmos(4, 2, "ib", "vdd", "sn", fingers=5), pmos(4, 2, "ib", "vdd", "nref"),
                     pmos(2, 2, "ib", "vdd", "nq"), pmos(0.42, 0.15, "en", "vdd", "enb")], "vdd", well=True),
              group([pmos(3, 2, "inp", "sp", "xp", **lvt)], "sp", well=True),
              group([pmos(3, 2, "inn", "sn", "xn", **lvt)], "sn", well=True),
              group([pmos(3, 2, "inp", "sp", "xp", **lvt)], "sp", well=True),
              group([pmos(3, 2, "inn", "sn", "xn", **lvt)], "sn", well=True),
              group([pmos(9.3, 20, "a1", "vdd", "td", **lvt)], "vdd", well=True),
              group([nmos(1, 2, "nref", "gnd", "nref"), nmos(1, 2, "nref", "gnd", "nref"),
                     nmos(1, 2, "nref", "gnd", "xp"), nmos(1, 2, "nref", "gnd", "xn"),
                     nmos(1, 2, "nref", "gnd", "at")] + [nmos(1, 2, "nref", "gnd", "td")] * 4, "gnd")]

    # replica and reference sinks
    row_n2 = [group([nmos(2, 20, "nq", "rt", "gnd", stack=4), nmos(2, 20, "nq", "rw", "gnd", stack=4)], "gnd")]

    # first-stage loads
    row_p2 = [group([pmos(3.5, 20, "dt", "dt", "vdd", stack=3, **lvt),
                     pmos(3.5, 20, "dt", "a1", "vdd", stack=3, **lvt)], "vdd", well=True)]

    # replica bias stack, first-stage pair, enable switches
    row_n3 = [group([nmos(2, 20, "nq", "nq", "gnd", stack=4), nmos(10, 12, "rw", "at", "dt", fingers=3),
                     nmos(10, 12, "rt", "at", "a1", fingers=3), nmos(0.42, 0.15, "en", "gnd", "enb"),
                     nmos(0.42, 0.5, "enb", "gnd", "tg"), nmos(0.42, 0.5, "enb", "dt", "a1")], "gnd")]

    # triode pair A B [replica] B A between dummies, the reference beside it, then the other resistors
    triode = pmos(1.5, 2, "tg", "mid", "ap", **lvt)
    triode_b = pmos(1.5, 2, "tg", "mid", "an", **lvt)
    dummy = pmos(1.5, 2, "mid", "mid", "mid", **lvt)
    row_p3 = [group([dummy, triode, triode_b, pmos(3, 4, "tg", "mid", "rt", stack=7, **lvt),
                     triode_b, triode, dummy], "mid", well=True),
              res(0.35, [24.095] * 16, "mid", "rw"),
              res(0.35, [24.155] * 32, "a1", "cz"),
              res(0.69, [20.945] * 2, "sp", "ap"),
              res(0.69, [20.945] * 2, "sn", "an"),
              res(1.41, [3], "xp", "gp"),
              res(1.41, [3], "xn", "gn"),
              res(1.41, [3], "td", "tg")]

    pairs = [(row_n1, row_p1), (row_n2, row_p2), (row_n3, row_p3)]
    ports = ["inp", "inn", "vrect", "vdd", "ib", "en", "gnd"]
    mims = [(2.0, 4, ("xn", "gnd")), (12.0, 22, ("xp", "gnd")), (40.0, 41, ("cz", "td"))]
    assemble(cell, pairs, ports, ["xp", "xn", "cz", "td"], mims)
    return cell


def comparator():
    """Sinks and logic nmos below one channel, the common-gate pair and pmos above, all thick oxide.

    The pair stands over the middle of the sinks and the logic sits at the
    right end of both rows, so the decision and drive nets keep short tracks.
    """
    cell = gdstk.Cell("comparator")
    hv = {"hv": True}

    def clear(net):
        return nmos(0.42, 0.5, "clear", "gnd", net, **hv)

    # sinks from nb: steered sink and reference in halves about the decision node's devices
    decision = [clear("na"), clear("ns"),
                nmos(1.5, 8, "nb", "gnd", "no", **hv), nmos(1, 0.5, "hold", "ns", "no", **hv),
                nmos(0.42, 1, "no", "mc", "no", **hv), nmos(0.42, 1, "mc", "mc", "gnd", **hv), clear("mc"),
                nmos(0.42, 0.5, "unbiased", "gnd", "no", **hv), nmos(2, 0.5, "no", "gnd", "n1", **hv),
                nmos(1, 0.5, "holdb", "ns", "na", **hv), clear("no")]
    sinks = ([nmos(1.5, 4, "nb", "gnd", "ma", **hv), nmos(2, 8, "nb", "gnd", "nb", **hv),
              nmos(1, 8, "gnd", "gnd", "gnd", **hv),
              nmos(3.05, 8, "nb", "gnd", "ns", **hv), nmos(3, 8, "nb", "gnd", "na", **hv)] + decision +
             [nmos(3, 8, "nb", "gnd", "na", **hv), nmos(3.05, 8, "nb", "gnd", "ns", **hv),
              nmos(1, 8, "gnd", "gnd", "gnd", **hv)])
    # Each clear device's gate riser stands beside the last strip of the device before it, so
    # the device that drives a cleared node is drawn with that node on its first strip and
    # ground on its last (the diode of the clamp, the inverters, the driver and the hold-off
    # sink). Beside the driven node's strip, the falling clear line kicked the hold-off, clamp
    # and hold nodes 40 to 62 mV below ground after a discharge (restart bench, slow, 4.5 V).
    logic_n = [clear("n1"), nmos(0.42, 0.5, "n1", "drv", "gnd", **hv), clear("drv"),
               nmos(6, 0.5, "drv", "gate", "gnd", **hv), clear("gate"),
               nmos(0.42, 1, "hold", "holdb", "gnd", **hv), clear("holdb"),
               nmos(0.42, 1, "armed", "hold", "gnd", **hv), clear("hold"),
               nmos(0.42, 0.5, "drv", "ma", "armed", **hv), clear("armed"), clear("ma"), clear("nb"),
               nmos(1, 8, "nb", "unbiased", "gnd", **hv), clear("unbiased")]
    row_n = [group(sinks, "gnd"), group(logic_n, "gnd")]

    # common-gate pair as A B B A between dummies, two fingers of W 4 about a shared drain each
    side_a = pmos(4, 1, "na", "vrect", "na", fingers=2)
    side_b = pmos(4, 1, "na", "pz", "no", fingers=2)
    dummy = pmos(4, 1, "vrect", "vrect", "vrect")
    bias = [pmos(1, 2, "ib", "vrect", "ib"), pmos(1, 2, "ib", "vrect", "nb")]
    pair = [dummy, side_a, side_b, side_b, side_a, dummy]
    logic_p = [pmos(0.42, 1, "no", "vrect", "n1"), pmos(2, 0.5, "n1", "vrect", "drv"),
               pmos(8, 0.5, "drv", "vrect", "gate"), pmos(0.42, 1, "hold", "vrect", "holdb"),
               pmos(0.42, 1, "armed", "vrect", "hold"), pmos(0.42, 1, "pz", "vrect", "armed"),
               pmos(0.42, 4, "ib", "vrect", "unbiased")]
    row_p = [dict(type="gap", width=PAIR_OFFSET), group(bias + pair + logic_p, "vrect", well=True)]

    # The clear track is the lowest, so that its thirteen risers cross no other track, and
    # the ground track shields it from the rest; on the highest track the risers crossing the
    # hold-off node's track coupled 2.65 fF into it. The steered sink, decision and first
    # inverter nodes take the next tracks, where their many lower pins rise least, so that the
    # clear devices leave the turn-off delay as it was. The hold-off net takes the highest,
    # away from pz.
    ports = ["pz", "vrect", "gate", "ib", "clear", "gnd"]
    top = assemble(cell, [(row_n, row_p)], ports, [], [(2.0, 3.5, ("armed", "gnd"))], local=["armed"],
                   first=("clear", "gnd", "ns", "no", "n1"), last=("unbiased",))

    # thick-oxide marker over every device
    (x0, y0), (x1, y1) = cell.bounding_box()
    rect(cell, HVI, x0 - 1.0, y0 - 1.0, x1 + 1.0, max(y1, top) + 1.0)
    return cell


def assemble(cell, pairs, ports, plate_nets, mims, local=(), first=(), last=()):
    """Stack row pairs around their channels, MIMs in a column on the right, spines on the left.

    Nets in local get their spine between the rows and the MIMs, so that a
    plate that only one channel needs is not led across the block. Nets in
    first and last take the lowest and highest tracks of every channel.
    """
    drawn = [(row(low), row(high)) for low, high in pairs]
    x_end = max(end for pair in drawn for _, _, _, end in pair)

    # spines: ports, capacitor plates and nets that reach more than one channel
    per_channel = [{n for _, n in low[1] + high[1]} for low, high in drawn]
    shared = {n for s in per_channel for n in s if sum(n in t for t in per_channel) > 1}
    names = ports + [n for n in plate_nets if n not in ports and n not in local]
    names += sorted(shared - set(ports) - set(plate_nets))
    spines = {net: -1.0 - i * SPINE for i, net in enumerate(names)}
    spines.update({net: x_end + 2.0 + i * SPINE for i, net in enumerate(local)})
    reach = {}

    # rows and channels, bottom up
    y = ROW_FOOT
    for (low_cell, low_pins, low_top, _), (high_cell, high_pins, high_top, _) in drawn:
        place(cell, low_cell, y, False)
        bottom = y + low_top
        top = channel(cell, bottom, [(x, n) for x, n in low_pins], [(x, n) for x, n in high_pins], spines, reach,
                      first, last)
        place(cell, high_cell, top + high_top, True)
        y = top + high_top + ROW_FOOT + 1.0 + ROW_FOOT

    # capacitors in a column right of the rows
    x_mim = x_end + 6.0 + len(local) * SPINE
    for y_mim, side, nets in mims:
        mim(cell, x_mim, y_mim, side, spines, reach, nets)

    # spines, ports labelled on them
    for net, xs in spines.items():
        ys = reach.get(net, [])
        if not ys:
            continue
        low, high = min(ys) - 0.5, max(ys) + 0.5
        if net in ports:
            label(cell, MET3, net, xs - 0.2, low, xs + 0.2, high)
        else:
            rect(cell, MET3, xs - 0.2, low, xs + 0.2, high)
    return y


BLOCKS = {"bridge": bridge, "modulator": modulator, "comparator": comparator}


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

"""Reference branch of the shunt LDO core: resistor R3 and the M6/M7 mirror. It is drawn into hs_core by core.py.

R3 is a column of twelve res_high_po segments (w = 1.41, l = 55) with a dummy at each side. Two segments
in series make XR3a (vin to Rtop) and ten make XR3b (Rfloor to R). The mirror sits to the right as ten
horizontal gate fingers in one diffusion, ordered dummy M6 M6 M7 M7 M7 M7 M6 M6 dummy so that each pair
shares its drain and every pair boundary is a vss source. One p-tap ring with a middle wall encloses both
halves and carries vss, and hvi covers the whole block.
"""
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Painter, layer, snap  # noqa: E402

# outer margin and ring
MARGIN = 0.2
TAP = 0.41
PSDM_OVER_TAP = 0.125

# res_high_po segments
RES_WIDTH = 1.41
RES_LENGTH = 55.0
RES_HEAD = 2.1
RES_PITCH = 2.0
RES_TO_TAP = 1.0
SEGMENTS = 14

# mirror fingers
FINGER_WIDTH = 15.0
GATE_LENGTH = 5.0
SD = 0.8
FINGERS = 10
GATE_HEAD = 1.0
POLY_ENDCAP = 0.3
DIFF_TO_TAP = 0.6

PAD = 3.0
PAD_INSET = 0.2


def via1(paint, x1, y1, x2, y2):
    paint.cuts("via1", x1, y1, x2, y2, 0.15, 0.25, 0.085)


def via2(paint, x1, y1, x2, y2):
    paint.cuts("via2", x1, y1, x2, y2, 0.2, 0.3, 0.1)


def draw_ring(paint, width, height, wall_x):
    sides = [
        (MARGIN, MARGIN, width - MARGIN, MARGIN + TAP),
        (MARGIN, height - MARGIN - TAP, width - MARGIN, height - MARGIN),
        (MARGIN, MARGIN, MARGIN + TAP, height - MARGIN),
        (width - MARGIN - TAP, MARGIN, width - MARGIN, height - MARGIN),
        (wall_x, MARGIN, wall_x + TAP, height - MARGIN),
    ]
    for x1, y1, x2, y2 in sides:
        paint.rect("tap", x1, y1, x2, y2)
        paint.rect("psdm", x1 - PSDM_OVER_TAP, y1 - PSDM_OVER_TAP, x2 + PSDM_OVER_TAP, y2 + PSDM_OVER_TAP)
        paint.rect("li", x1, y1, x2, y2)
        paint.rect("met1", x1, y1, x2, y2)

    # contacts, vertical sides first
    centres = set()
    for x1, _, _, _ in sides[2:]:
        cx = x1 + TAP / 2
        count = int((height - 2 * MARGIN - TAP) / 0.5) + 1
        for index in range(count):
            centres.add((snap(cx), snap(MARGIN + TAP / 2 + index * 0.5)))
    walls = [side[0] + TAP / 2 for side in sides[2:]]
    for cy in (MARGIN + TAP / 2, height - MARGIN - TAP / 2):
        count = int((width - 2 * MARGIN - TAP) / 0.5) + 1
        for index in range(count):
            cx = MARGIN + TAP / 2 + index * 0.5
            if min(abs(cx - wall) for wall in walls) < 0.45:
                continue
            centres.add((snap(cx), snap(cy)))
    for cx, cy in sorted(centres):
        paint.rect("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        paint.rect("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)


def draw_resistors(paint):
    """Returns the segment centres and the y limits of the bodies."""
    poly_x0 = MARGIN + TAP + RES_TO_TAP
    poly_y0 = MARGIN + TAP + RES_TO_TAP
    body_y0 = poly_y0 + RES_HEAD
    body_y1 = body_y0 + RES_LENGTH
    poly_y1 = body_y1 + RES_HEAD
    centres = [poly_x0 + RES_WIDTH / 2 + index * RES_PITCH for index in range(SEGMENTS)]
    half = RES_WIDTH / 2

    for xc in centres:
        paint.rect("poly", xc - half, poly_y0, xc + half, poly_y1)
        paint.rect("poly_res", xc - half, body_y0, xc + half, body_y1)
        for sign, edge in ((1, body_y1), (-1, body_y0)):
            for offset in (-0.355, 0.355):
                paint.rect("licon", xc + offset - 0.095, edge + sign * 0.02, xc + offset + 0.095, edge + sign * 2.02)
            paint.rect("li", xc - half, edge - sign * 0.06, xc + half, edge + sign * 2.1)
            paint.rect("met1", xc - half + 0.05, edge - sign * 0.035, xc + half - 0.05, edge + sign * 2.07)
            for column in (-0.36, 0.0, 0.36):
                for row in range(6):
                    cy = edge + sign * (0.12 + 0.36 * row)
                    paint.rect("mcon", xc + column - 0.085, cy - 0.085, xc + column + 0.085, cy + 0.085)

    # shared implants over the whole column
    left, right = centres[0] - half, centres[-1] + half
    paint.rect("psdm", left - 0.11, poly_y0 - 0.11, right + 0.11, poly_y1 + 0.11)
    paint.rect("npc", left - 0.095, poly_y0 - 0.095, right + 0.095, poly_y1 + 0.095)
    paint.rect("rpm", left - 0.29, poly_y0 - 0.2, right + 0.29, poly_y1 + 0.2)
    return centres, body_y0, body_y1


def head_m1(xc, body_y0, body_y1, top):
    half = RES_WIDTH / 2 - 0.05
    if top:
        return xc - half, body_y1 - 0.035, xc + half, body_y1 + 2.07
    return xc - half, body_y0 - 2.07, xc + half, body_y0 + 0.035


def draw_mirror(paint, dx0, yd0):
    """Returns the y centres of the source/drain strips and the active gate span."""
    dx1 = dx0 + FINGER_WIDTH
    pitch = GATE_LENGTH + SD
    yd1 = yd0 + FINGERS * pitch + SD
    paint.rect("diff", dx0, yd0, dx1, yd1)
    paint.rect("nsdm", dx0 - 0.125, yd0 - 0.125, dx1 + 0.125, yd1 + 0.125)
    paint.rect("hvntm", dx0 - 0.185, yd0 - 0.185, dx1 + 0.185, yd1 + 0.185)

    # gates
    gates = []
    for index in range(FINGERS):
        gy0 = yd0 + SD + index * pitch
        gates.append(gy0)
        paint.rect("poly", dx0 - GATE_HEAD, gy0, dx1 + POLY_ENDCAP, gy0 + GATE_LENGTH)
        count = int((GATE_LENGTH - 0.5 - 0.17) / 0.5) + 1
        for row in range(count):
            cy = gy0 + 0.25 + 0.085 + row * 0.5
            paint.rect("licon", dx0 - 0.85, cy - 0.085, dx0 - 0.68, cy + 0.085)
            if 0 < index < FINGERS - 1:
                paint.rect("mcon", dx0 - 0.85, cy - 0.085, dx0 - 0.68, cy + 0.085)
    paint.rect("npc", dx0 - 0.95, gates[0], dx0 - 0.58, gates[-1] + GATE_LENGTH)

    # source and drain strips
    strips = []
    for index in range(FINGERS + 1):
        cy = yd0 + index * pitch + SD / 2
        strips.append(cy)
        paint.cuts("licon", dx0 + 0.2, cy - 0.085, dx1 - 0.2, cy + 0.085, 0.17, 0.17)
        paint.rect("li", dx0 + 0.12, cy - 0.165, dx1 - 0.12, cy + 0.165)
        paint.cuts("mcon", dx0 + 0.25, cy - 0.085, dx1 - 0.25, cy + 0.085, 0.17, 0.19)
    return strips, gates


def draw(cell, x0, y0):
    paint = Painter(cell, x0, y0)

    # floorplan
    res_right = MARGIN + TAP + RES_TO_TAP + (SEGMENTS - 1) * RES_PITCH + RES_WIDTH
    wall_x = res_right + RES_TO_TAP
    height = 2 * (MARGIN + TAP + RES_TO_TAP + RES_HEAD) + RES_LENGTH
    dx0 = wall_x + TAP + 0.3 + GATE_HEAD
    dx1 = dx0 + FINGER_WIDTH
    right_tap = dx1 + DIFF_TO_TAP
    width = right_tap + TAP + MARGIN
    mirror_height = FINGERS * (GATE_LENGTH + SD) + SD
    yd0 = snap((height - mirror_height) / 2)
    inner_bottom = MARGIN + TAP
    inner_top = height - MARGIN - TAP

    paint.rect("hvi", 0, 0, width, height)
    draw_ring(paint, width, height, wall_x)
    centres, body_y0, body_y1 = draw_resistors(paint)
    strips, gates = draw_mirror(paint, dx0, yd0)

    # serpentine joins: dummy, A2, A1, B1 .. B10, dummy
    joins = [(1, 2, False)]
    for first in range(3, 12):
        joins.append((first, first + 1, (first - 3) % 2 == 0))
    for first, second, top in joins:
        ax1, ay1, _, ay2 = head_m1(centres[first], body_y0, body_y1, top)
        _, _, bx2, _ = head_m1(centres[second], body_y0, body_y1, top)
        paint.rect("met1", ax1, ay1, bx2, ay2)

    # dummy segments onto the ring
    for top in (True, False):
        x1, y1, x2, y2 = head_m1(centres[0], body_y0, body_y1, top)
        paint.rect("met1", MARGIN, y1, x2, y2)
        x1, y1, x2, y2 = head_m1(centres[-1], body_y0, body_y1, top)
        paint.rect("met1", x1, y1, wall_x + TAP, y2)

    pins = {}

    def pad(net, px, top):
        py = height - PAD_INSET - PAD if top else PAD_INSET
        pins[net] = paint.rect("met3", px, py, px + PAD, py + PAD)
        return px, py

    # vin, top of A1
    x1, y1, x2, y2 = head_m1(centres[2], body_y0, body_y1, True)
    via1(paint, x1, y1, x2, y2)
    paint.rect("met2", x1, y1, x2, height - 0.1)
    px, py = pad("vin", centres[2] - PAD / 2, True)
    via2(paint, x1, py, x2, py + PAD)

    # Rtop, top of A2, runs down over its own segment
    x1, y1, x2, y2 = head_m1(centres[1], body_y0, body_y1, True)
    via1(paint, x1, y1, x2, y2)
    paint.rect("met2", x1, y1, x2, y2)
    line_x1, line_x2 = centres[1] - 0.4, centres[1] + 0.4
    paint.rect("met2", line_x1, 0.1, line_x2, y2)
    px, py = pad("Rtop", 0.5, False)
    paint.rect("met2", px, 0.1, line_x2, py + PAD)
    via2(paint, px, py, px + PAD, py + PAD)

    # Rfloor, bottom of B1
    x1, y1, x2, y2 = head_m1(centres[3], body_y0, body_y1, False)
    via1(paint, x1, y1, x2, y2)
    px, py = pad("Rfloor", centres[3] - PAD / 2, False)
    paint.rect("met2", px, 0.1, px + PAD, y2)
    via2(paint, px, py, px + PAD, py + PAD)

    # mirror buses
    r_bus = (dx0 - 1.05, dx0 + 4.0)
    s_bus = (dx0 + 4.6, dx0 + 9.1)
    vss_bus = (dx0 + 9.7, width - MARGIN)
    bus_top = inner_top
    for bus_x1, bus_x2 in (r_bus, s_bus, vss_bus):
        paint.rect("met2", bus_x1, 0.1, bus_x2, bus_top)

    # R, bottom of B10 over to the R bus
    x1, y1, x2, y2 = head_m1(centres[12], body_y0, body_y1, False)
    via1(paint, x1, y1, x2, y2)
    paint.rect("met2", x1, y1, r_bus[0] + 0.5, y2)

    # gate bar
    bar_y0 = gates[1] + 0.1
    bar_y1 = gates[8] + GATE_LENGTH - 0.1
    paint.rect("li", dx0 - 0.93, bar_y0, dx0 - 0.60, bar_y1)
    paint.rect("met1", dx0 - 0.98, bar_y0 - 0.05, dx0 - 0.55, bar_y1 + 0.05)
    via1(paint, dx0 - 0.98, bar_y0, dx0 - 0.55, bar_y1)

    # dummy gates onto the ring
    paint.rect("li", dx0 - 0.93, inner_bottom - 0.2, dx0 - 0.60, gates[0] + GATE_LENGTH - 0.1)
    paint.rect("li", dx0 - 0.93, gates[-1] + 0.1, dx0 - 0.60, inner_top + 0.2)

    # strips: dummy outer, vss, R, vss, S, vss, S, vss, R, vss, dummy outer
    nets = ["vss", "vss", "R", "vss", "S", "vss", "S", "vss", "R", "vss", "vss"]
    buses = {"R": r_bus, "S": s_bus, "vss": vss_bus}
    for cy, net in zip(strips, nets):
        strip_right = right_tap + TAP if net == "vss" else dx1 - 0.1
        paint.rect("met1", dx0 + 0.1, cy - 0.5, strip_right, cy + 0.5)
        bus_x1, bus_x2 = buses[net]
        via1(paint, max(bus_x1, dx0 + 0.1), cy - 0.5, min(bus_x2, dx1 - 0.1), cy + 0.5)

    # vss bus onto the right side of the ring
    via1(paint, right_tap, inner_bottom, right_tap + TAP, inner_top)

    # bottom pads on the buses
    for net, (bus_x1, bus_x2) in (("R", r_bus), ("S", s_bus), ("vss", vss_bus)):
        centre = (bus_x1 + min(bus_x2, width - 0.5)) / 2
        px, py = pad(net, snap(centre - PAD / 2), False)
        via2(paint, max(px, bus_x1), py, min(px + PAD, bus_x2), py + PAD)

    pins = {net: [box] for net, box in pins.items()}
    bbox = db.DBox(x0, y0, x0 + snap(width), y0 + snap(height))
    return {"pins": pins, "bbox": bbox}

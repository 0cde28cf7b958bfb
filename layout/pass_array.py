"""Pass and sense pfet array (M1, M5) of the shunt-LDO power stage."""
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import box, cut_array, ring  # noqa: E402

# finger array
GATE_LENGTH = 1.2
FINGER_WIDTH = 5.0
SD_LENGTH = 0.4
PITCH = GATE_LENGTH + SD_LENGTH
ROWS = 7
MIDDLE_ROW = 3
GATES = 62
ROW_PITCH = 6.4
SENSE_DRAIN = 31
TAP_GAPS = (1, 4)
TAP_GAP_EXTRA = 0.8

# cut sizes and spacings
LICON = (0.17, 0.19)
MCON = (0.17, 0.23)
VIA1 = (0.15, 0.2)
VIA2 = (0.2, 0.25)

# placement inside the block
ARRAY_X = 5.0
ARRAY_Y = 11.7
ARRAY_LENGTH = GATES * PITCH + SD_LENGTH
RIGHT_MARGIN = 21.9
TOP_MARGIN = 8.8


def row_offset(row):
    return row * ROW_PITCH + TAP_GAP_EXTRA * sum(1 for gap in TAP_GAPS if gap < row)


def cuts(cell, name, x1, y1, x2, y2, cut, margin):
    cut_array(cell, name, x1, y1, x2, y2, cut[0], cut[1], margin)


def tap_ring(cell, implant, left, bottom, right, top, width=0.6):
    ring(cell, "tap", left, bottom, right, top, width)
    ring(cell, implant, left - 0.15, bottom - 0.15, right + 0.15, top + 0.15, width + 0.3)
    ring(cell, "li", left, bottom, right, top, width)
    ring(cell, "met1", left, bottom, right, top, width)

    # contacts kept off the corners
    for y1 in (bottom, top - width):
        cuts(cell, "licon", left + 0.1, y1, right - 0.1, y1 + width, LICON, 0.2)
        cuts(cell, "mcon", left + 0.3, y1, right - 0.3, y1 + width, MCON, 0.2)
    for x1 in (left, right - width):
        cuts(cell, "licon", x1, bottom + width + 0.1, x1 + width, top - width - 0.1, LICON, 0.2)
        cuts(cell, "mcon", x1, bottom + width + 0.3, x1 + width, top - width - 0.3, MCON, 0.2)


def dummies(row):
    return 4 if row == MIDDLE_ROW else 2


def sd_net(row, index):
    count = dummies(row)
    if index <= count or index >= GATES - count:
        return "vin"
    if row == MIDDLE_ROW and index == SENSE_DRAIN:
        return "d5"
    return "vin" if index % 2 == 0 else "d1"


def draw(cell, x0, y0):
    ox = x0 + ARRAY_X
    oy = y0 + ARRAY_Y
    right = ox + ARRAY_LENGTH
    top_row = oy + row_offset(ROWS - 1)

    def sd_x(index):
        return ox + index * PITCH + SD_LENGTH / 2

    def gate_x(index):
        return ox + SD_LENGTH + index * PITCH

    # right-hand columns
    d5_line = (right + 3.6, right + 4.2)
    d1_trunk = (right + 4.8, right + 10.8)
    pad_column = (right + 11.4, right + 21.4)
    gp_trunk = (ox - 2.0, ox - 1.0)

    # rows
    for row in range(ROWS):
        y = oy + row_offset(row)
        count = dummies(row)
        box(cell, "diff", ox, y, right, y + FINGER_WIDTH)
        box(cell, "psdm", ox - 0.2, y - 0.2, right + 0.2, y + 5.2)

        # gates, all joined along the top edge of the row
        for gate in range(GATES):
            x = gate_x(gate)
            box(cell, "poly", x, y - 0.2, x + GATE_LENGTH, y + 5.3)
            cuts(cell, "licon", x, y + 5.3, x + GATE_LENGTH, y + 5.9, LICON, 0.2)
        bars = [(0, count - 1), (count, GATES - count - 1), (GATES - count, GATES - 1)]
        for first, last in bars:
            box(cell, "poly", gate_x(first), y + 5.3, gate_x(last) + GATE_LENGTH, y + 5.9)
        box(cell, "npc", ox, y + 5.4, right, y + 5.8)

        # dummy gates tied to the outer source strips
        box(cell, "li", sd_x(0) - 0.085, y + 5.5, gate_x(count - 1) + 1.0, y + 5.7)
        box(cell, "li", gate_x(GATES - count) + 0.2, y + 5.5, sd_x(GATES) + 0.085, y + 5.7)

        # gp bar on li and met1
        first_gp = gate_x(count) + 0.2
        last_gp = gate_x(GATES - count - 1) + 1.0
        box(cell, "li", first_gp, y + 5.5, last_gp, y + 5.7)
        for index in range(count + 1, GATES - count, 2):
            x = sd_x(index)
            box(cell, "mcon", x - 0.085, y + 5.515, x + 0.085, y + 5.685)
        box(cell, "met1", gp_trunk[0], y + 5.45, last_gp, y + 5.75)

        # source and drain strips
        for index in range(GATES + 1):
            x = sd_x(index)
            net = sd_net(row, index)
            cuts(cell, "licon", x - 0.085, y + 0.06, x + 0.085, y + 4.94, LICON, 0.0)
            li_top = y + 5.7 if index in (0, GATES) else y + 5.01
            box(cell, "li", x - 0.085, y - 0.01, x + 0.085, li_top)
            cuts(cell, "mcon", x - 0.085, y + 0.15, x + 0.085, y + 4.85, MCON, 0.0)
            box(cell, "met1", x - 0.145, y + 0.1, x + 0.145, y + 4.9)
            if net == "vin":
                cuts(cell, "via1", x - 0.145, y + 0.1, x + 0.145, y + 2.0, VIA1, 0.07)
            elif net == "d1":
                cuts(cell, "via1", x - 0.145, y + 3.1, x + 0.145, y + 4.9, VIA1, 0.07)
            else:
                cuts(cell, "via1", x - 0.145, y + 2.3, x + 0.145, y + 2.8, VIA1, 0.07)

        # n-tap strip above the row, so that no p-diff is more than 15 um from an n-tap
        if row in TAP_GAPS:
            box(cell, "tap", ox, y + 6.3, right, y + 6.8)
            box(cell, "nsdm", ox - 0.15, y + 6.15, right + 0.15, y + 7.0)
            box(cell, "li", ox, y + 6.3, right, y + 6.8)
            box(cell, "met1", ox, y + 6.3, right, y + 6.8)
            cuts(cell, "licon", ox, y + 6.3, right, y + 6.8, LICON, 0.12)
            cuts(cell, "mcon", ox, y + 6.3, right, y + 6.8, MCON, 0.1)
            cuts(cell, "via1", ox, y + 6.3, right, y + 6.8, VIA1, 0.09)

        # met2 buses
        vin_bottom = y - 1.0 if row - 1 in TAP_GAPS else y - 0.55
        box(cell, "met2", ox - 0.2, vin_bottom, pad_column[1], y + 2.0)
        box(cell, "met2", ox - 0.2, y + 3.1, d1_trunk[1], y + 5.55)
        cuts(cell, "via1", right + 0.8, y - 0.55, right + 1.4, y + 2.0, VIA1, 0.09)
        cuts(cell, "via1", d1_trunk[0], y + 3.1, d1_trunk[1], y + 5.55, VIA1, 0.1)
        cuts(cell, "via2", pad_column[0], vin_bottom, pad_column[1], y + 2.0, VIA2, 0.1)

    # d5 track out of the middle row
    y = oy + row_offset(MIDDLE_ROW)
    box(cell, "met2", sd_x(SENSE_DRAIN) - 0.2, y + 2.3, d5_line[1], y + 2.8)
    cuts(cell, "via1", d5_line[0], y + 2.3, d5_line[1], y + 2.8, VIA1, 0.09)

    # n-well and thick-oxide marker
    box(cell, "nwell", ox - 3.5, oy - 1.8, right + 1.8, top_row + 7.2)
    box(cell, "hvi", ox - 4.9, oy - 3.2, right + 3.2, top_row + 8.6)

    # guard rings
    tap_ring(cell, "nsdm", ox - 3.1, oy - 1.4, right + 1.4, top_row + 6.8)
    tap_ring(cell, "psdm", ox - 4.6, oy - 2.9, right + 2.9, top_row + 8.3)

    bottom = y0 + 0.5
    pins = {}

    # gp: trunk at the left, down to a pad on the bottom edge
    box(cell, "met1", gp_trunk[0], oy - 0.6, gp_trunk[1], top_row + 5.75)
    box(cell, "met2", gp_trunk[0], bottom, gp_trunk[1], oy + 0.5)
    cuts(cell, "via1", gp_trunk[0], oy - 0.6, gp_trunk[1], oy + 0.5, VIA1, 0.09)
    pins["gp"] = pad(cell, ox - 3.5, bottom, ox + 0.5, bottom + 4.0)

    # vss: from the bottom side of the p-tap ring
    vss_x = ox + 40.0
    box(cell, "met2", vss_x, bottom, vss_x + 4.0, oy - 2.3)
    cuts(cell, "via1", vss_x, oy - 2.9, vss_x + 4.0, oy - 2.3, VIA1, 0.09)
    pins["vss"] = pad(cell, vss_x, bottom, vss_x + 4.0, bottom + 4.0)

    # d5: met1 line down the right side to a pad on the bottom edge
    box(cell, "met1", d5_line[0], bottom, d5_line[1], y + 2.8)
    cuts(cell, "via1", d5_line[0], bottom, d5_line[1], bottom + 4.0, VIA1, 0.09)
    pins["d5"] = pad(cell, right - 0.2, bottom, d5_line[1], bottom + 4.0)

    # d1: trunk down to a pad at the bottom of the right edge
    box(cell, "met1", d1_trunk[0], bottom, d1_trunk[1], top_row + 5.55)
    box(cell, "met2", d1_trunk[0], bottom, pad_column[1], oy - 0.9)
    cuts(cell, "via1", d1_trunk[0], bottom, d1_trunk[1], oy - 0.9, VIA1, 0.1)
    pins["d1"] = pad(cell, pad_column[0], bottom, pad_column[1], bottom + 10.0)

    # vin: one tall pad over the ends of the source buses
    vin_pad = db.DBox(pad_column[0], oy - 0.55, pad_column[1], top_row + 2.0)
    box(cell, "met3", vin_pad.left, vin_pad.bottom, vin_pad.right, vin_pad.top)
    pins["vin"] = [vin_pad]

    outline = db.DBox(x0, y0, right + RIGHT_MARGIN, top_row + TOP_MARGIN)
    return {"pins": pins, "bbox": outline}


def pad(cell, x1, y1, x2, y2):
    """met3 pad over a met2 plate of the same size."""
    box(cell, "met2", x1, y1, x2, y2)
    box(cell, "met3", x1, y1, x2, y2)
    cuts(cell, "via2", x1, y1, x2, y2, VIA2, 0.1)
    return [db.DBox(x1, y1, x2, y2)]


def source_mismatch(sheet=0.125, total_current=4e-3):
    """Source voltage of M5 minus the mean source voltage of M1 along the met2 vin buses, in volts."""
    finger = total_current / 400
    feed = ARRAY_LENGTH + 11.4
    m1_sum, m1_count, m5 = 0.0, 0, 0.0
    for row in range(ROWS):
        count = dummies(row)
        per_um = sheet / (3.0 if row - 1 in TAP_GAPS else 2.55)
        load = {}
        for gate in range(count, GATES - count):
            source = gate if gate % 2 == 0 else gate + 1
            load[source] = load.get(source, 0.0) + finger
        # current flows from the feed at the right towards the left end
        position = {index: index * PITCH + SD_LENGTH / 2 for index in load}
        drop, current, last = {}, sum(load.values()), feed
        voltage = 0.0
        for index in sorted(load, reverse=True):
            voltage -= current * per_um * (last - position[index])
            drop[index] = voltage
            current -= load[index]
            last = position[index]
        for gate in range(count, GATES - count):
            source = gate if gate % 2 == 0 else gate + 1
            if row == MIDDLE_ROW and gate in (SENSE_DRAIN - 1, SENSE_DRAIN):
                m5 += drop[source] / 2
            else:
                m1_sum += drop[source]
                m1_count += 1
    return m5 - m1_sum / m1_count

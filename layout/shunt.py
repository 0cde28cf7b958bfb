"""Shunt device M4 of the regulator (nfet_g5v0d10v5, 20 x 10 um / 0.6 um) on its own ground pgnd."""
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Painter, cut_positions, layer  # noqa: E402

# Device
GATE_LENGTH = 0.6
FINGER_WIDTH = 10.0
FINGERS = 20
SD_LENGTH = 0.7
PITCH = SD_LENGTH + GATE_LENGTH
GATES = FINGERS + 2
SD_REGIONS = GATES + 1

# Floor plan, block-relative um
DIFF_X = 1.25
DIFF_Y = 1.95
DIFF_RIGHT = DIFF_X + SD_REGIONS * SD_LENGTH + GATES * GATE_LENGTH
DIFF_TOP = DIFF_Y + FINGER_WIDTH
RING = (0.3, 0.3, 32.5, 13.1)
RING_WIDTH = 0.5
HVI = (0.0, 0.0, 32.8, 13.4)
STRIP_HALF = 0.4
PGND_BUS = (0.3, 1.65)
VOUT_BUS = (DIFF_TOP, 13.2)
SOURCE_TOP = DIFF_TOP - 0.35
GATE_BAR = (1.0, 1.6)
GS_LI_END = 31.65
PAD_COLUMN = (32.2, 35.4)
STACK_COLUMN = (32.9, 35.2)
PADS = {
    "pgnd": (0.4, 0.1, 31.0, 3.3),
    "vout": (0.4, 10.1, 31.0, 13.3),
    "gs": (PAD_COLUMN[0], 0.1, PAD_COLUMN[1], 3.3),
    "vss": (PAD_COLUMN[0], 5.1, PAD_COLUMN[1], 8.3),
}

# Cuts: size, space, enclosure by the metal they sit in
LICON = (0.17, 0.17)
MCON = (0.17, 0.19, 0.06)
VIA1 = (0.15, 0.17, 0.085)
VIA2 = (0.2, 0.2, 0.085)


def sd_centre(index):
    return DIFF_X + index * PITCH + SD_LENGTH / 2


def gate_left(index):
    return DIFF_X + SD_LENGTH + index * PITCH


def sd_net(index):
    if index in (0, SD_REGIONS - 1) or index % 2 == 1:
        return "pgnd"
    return "vout"


def draw(cell, x0, y0):
    block = Painter(cell, x0, y0)

    # Thick-oxide device area
    block.rect("hvi", *HVI)
    block.rect("diff", DIFF_X, DIFF_Y, DIFF_RIGHT, DIFF_TOP)
    block.rect("nsdm", DIFF_X - 0.125, DIFF_Y - 0.125, DIFF_RIGHT + 0.125, DIFF_TOP + 0.125)

    # Gates
    for index in range(GATES):
        left = gate_left(index)
        if index in (0, GATES - 1):
            block.rect("poly", left, DIFF_Y - 0.2, left + GATE_LENGTH, DIFF_TOP + 0.45)
        else:
            block.rect("poly", left, GATE_BAR[1] - 0.01, left + GATE_LENGTH, DIFF_TOP + 0.2)

    # Gate bar below the fingers, strapped with li
    first, last = gate_left(1), gate_left(GATES - 2) + GATE_LENGTH
    block.rect("poly", first, GATE_BAR[0], last, GATE_BAR[1])
    contact_y = (GATE_BAR[0] + GATE_BAR[1]) / 2 - LICON[0] / 2
    for index in range(1, GATES - 1):
        centre = gate_left(index) + GATE_LENGTH / 2
        block.rect("licon", centre - 0.085, contact_y, centre + 0.085, contact_y + 0.17)
    block.rect("npc", first, contact_y - 0.1, last, contact_y + 0.27)
    block.rect("li", first + 0.135, contact_y - 0.08, GS_LI_END, contact_y + 0.25)

    # Dummy gates tied to the outer pgnd diffusion at the top
    dummy_y = DIFF_TOP + 0.2
    for index, outer in ((0, 0), (GATES - 1, SD_REGIONS - 1)):
        centre = gate_left(index) + GATE_LENGTH / 2
        block.rect("licon", centre - 0.085, dummy_y, centre + 0.085, dummy_y + 0.17)
        block.rect("npc", centre - 0.185, dummy_y - 0.1, centre + 0.185, dummy_y + 0.27)
        strip = sd_centre(outer)
        block.rect("li", min(centre, strip) - 0.165, dummy_y - 0.08,
                   max(centre, strip) + 0.165, dummy_y + 0.25)
        block.rect("li", strip - 0.165, DIFF_Y + 0.02, strip + 0.165, dummy_y + 0.25)

    # Source and drain strips
    for index in range(SD_REGIONS):
        centre = sd_centre(index)
        net = sd_net(index)
        left, right = centre - STRIP_HALF, centre + STRIP_HALF

        for y in cut_positions(DIFF_Y + 0.1, DIFF_TOP - 0.1, *LICON):
            block.rect("licon", centre - 0.085, y, centre + 0.085, y + 0.17)
        block.rect("li", centre - 0.165, DIFF_Y + 0.02, centre + 0.165, DIFF_TOP - 0.02)

        if net == "vout":
            bottom, top = DIFF_Y, VOUT_BUS[1]
            via_low, via_high = DIFF_Y, VOUT_BUS[0] - 0.15
            mcon_high = DIFF_TOP - 0.02
        else:
            bottom, top = PGND_BUS[0], SOURCE_TOP
            via_low, via_high = PGND_BUS[1] + 0.15, SOURCE_TOP
            mcon_high = SOURCE_TOP - 0.06
        for y in cut_positions(DIFF_Y + 0.1, mcon_high, MCON[0], MCON[1]):
            block.rect("mcon", centre - 0.085, y, centre + 0.085, y + 0.17)
        block.rect("met1", left, bottom, right, top)
        block.rect("met2", left, bottom, right, top)
        block.cuts("via1", left, via_low, right, via_high, *VIA1)

        pad = PADS[net]
        low, high = max(via_low, pad[1]), min(via_high, pad[3])
        if high > low:
            block.cuts("via2", left, low, right, high, *VIA2)

    # Straps under the pads
    strap_left, strap_right = sd_centre(0) - STRIP_HALF, sd_centre(SD_REGIONS - 1) + STRIP_HALF
    for net, (bottom, top) in (("pgnd", PGND_BUS), ("vout", VOUT_BUS)):
        block.rect("met1", strap_left, bottom, strap_right, top)
        block.rect("met2", strap_left, bottom, strap_right, top)
        block.cuts("via1", strap_left, bottom, strap_right, top, *VIA1)
        block.cuts("via2", strap_left, bottom, strap_right, top, *VIA2)

    # Guard ring on vss, the only substrate tap
    x1, y1, x2, y2 = RING
    block.ring("tap", x1, y1, x2, y2, RING_WIDTH)
    block.ring("li", x1, y1, x2, y2, RING_WIDTH)
    block.ring("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125, RING_WIDTH + 0.25)
    inset = RING_WIDTH / 2 - 0.085
    for y in cut_positions(y1 + RING_WIDTH + 0.05, y2 - RING_WIDTH - 0.05, *LICON):
        block.rect("licon", x1 + inset, y, x1 + inset + 0.17, y + 0.17)
        block.rect("licon", x2 - inset - 0.17, y, x2 - inset, y + 0.17)
    for x in cut_positions(x1 + 0.165, x2 - 0.165, *LICON):
        block.rect("licon", x, y1 + inset, x + 0.17, y1 + inset + 0.17)
        block.rect("licon", x, y2 - inset - 0.17, x + 0.17, y2 - inset)

    # gs escape over the ring
    gs_x = GS_LI_END - 0.55
    for x in cut_positions(gs_x, GS_LI_END, MCON[0], MCON[1]):
        block.rect("mcon", x, contact_y, x + 0.17, contact_y + 0.17)
    block.rect("met1", gs_x - 0.1, contact_y - 0.1, STACK_COLUMN[1], contact_y + 0.27)

    # vss tap contacts on the right side of the ring
    vss_pad = PADS["vss"]
    for y in cut_positions(vss_pad[1] + 0.1, vss_pad[3] - 0.1, MCON[0], MCON[1]):
        block.rect("mcon", x2 - inset - 0.17, y, x2 - inset, y + 0.17)
    block.rect("met1", x2 - RING_WIDTH - 0.05, vss_pad[1], STACK_COLUMN[1], vss_pad[3])

    # Pad stacks on the right
    for net in ("gs", "vss"):
        pad = PADS[net]
        stack = (STACK_COLUMN[0], pad[1] + 0.2, STACK_COLUMN[1], pad[3] - 0.2)
        block.rect("met1", *stack)
        block.rect("met2", *stack)
        block.cuts("via1", *stack, *VIA1)
        block.cuts("via2", *stack, *VIA2)

    # Pins
    pins = {}
    for net, pad in PADS.items():
        pins[net] = [block.rect("met3", *pad)]

    return {"pins": pins, "bbox": block.extent}

#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import Block, command, plate, plate_label, resistor  # noqa: E402

# timing_r: rppd segments in series, then the rhigh head, all bodies vertical
SEGMENTS = 4
SEGMENT_WIDTH = 1.0
SEGMENT_LENGTH = 24.96
HEAD_WIDTH = 2.0
HEAD_LENGTH = 4.35
SEGMENT_PITCH = 2.0
HEAD_GAP = 1.5
# resistor outline (pSD and EXTBlock) to the substrate ring
RING_CLEARANCE = 1.0
RING = 0.6
# contact pad centre beyond the body of either pcell, and the pcell's outline beyond the body
PAD_BELOW = 0.28
OUTLINE_END = 0.61
OUTLINE_SIDE = 0.2

# timing_c: four 2.5 pF units in a 2 by 2 array
UNIT = 40.8
# 2 um between units leaves the top plates 2.48 um apart, over TM1.b's 1.64 um
UNIT_GAP = 2.0
# metal5 beyond the units: the 0.6 um of MIM.c, and a wider strip on the left for the b connection
PLATE_MARGIN = 0.6
PLATE_TAB = 3.0
BRIDGE = 4.0


def draw_timing_r(layout):
    block = Block(layout, "timing_r")

    # dummy, four segments, dummy, then the head
    columns = [SEGMENT_PITCH * index for index in range(SEGMENTS + 2)]
    head_x = columns[-1] + SEGMENT_WIDTH + HEAD_GAP
    for x in columns:
        resistor(block, "rppd", SEGMENT_WIDTH, SEGMENT_LENGTH, x, 0.0)
    resistor(block, "rhigh", HEAD_WIDTH, HEAD_LENGTH, head_x, 0.0)
    bottom, top = -PAD_BELOW, SEGMENT_LENGTH + PAD_BELOW
    head_top = HEAD_LENGTH + PAD_BELOW
    centres = [x + SEGMENT_WIDTH / 2 for x in columns]
    segments = centres[1:-1]

    # substrate ring
    left = columns[0] - OUTLINE_SIDE - RING_CLEARANCE - RING
    right = head_x + HEAD_WIDTH + OUTLINE_SIDE + RING_CLEARANCE + RING
    low = -OUTLINE_END - RING_CLEARANCE - RING
    high = SEGMENT_LENGTH + OUTLINE_END + RING_CLEARANCE + RING
    block.tie("p", left, low, right, low + RING)
    block.tie("p", left, high - RING, right, high)
    block.tie("p", left, low + RING, left + RING, high - RING)
    block.tie("p", right - RING, low + RING, right, high - RING)
    for x in (left, right - RING):
        block.rect("m1", x, low, x + RING, high)
    for y in (low, high - RING):
        block.rect("m1", left, y, right, y + RING)

    # series joins alternate between the top and the bottom pads
    for index in range(SEGMENTS - 1):
        y = top if index % 2 == 0 else bottom
        block.rect("m1", segments[index] - 0.48, y - 0.15, segments[index + 1] + 0.48, y + 0.15)

    # last segment's lower pad to the head in metal2, over the dummy's metal1 drop
    head = head_x + HEAD_WIDTH / 2
    block.via("m2", segments[-1], bottom)
    block.via("m2", head, bottom)
    block.rect("m2", segments[-1] - 0.2, bottom - 0.145, head + 0.2, bottom + 0.145)

    # dummies: both pads to the ring
    for x in (centres[0], centres[-1]):
        block.rect("m1", x - 0.3, low + RING - 0.02, x + 0.3, bottom)
        block.rect("m1", x - 0.3, top, x + 0.3, high - RING + 0.02)

    # ports on metal2 pads large enough for M2.d
    for net, x, y in (("a", segments[0], bottom), ("b", head, head_top)):
        block.via("m2", x, y)
        block.label(net, "m2", x, y, size=0.4)
    block.label("vss", "m1", left + RING / 2, (low + high) / 2, size=0.4)
    return block


def draw_timing_c(layout):
    block = Block(layout, "timing_c")
    pitch = UNIT + UNIT_GAP
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
    for column in range(2):
        for row in range(2):
            block.place(cell, column * pitch, row * pitch)
    size = pitch + UNIT

    # one bottom plate under the array
    plate(block, "m5", -PLATE_TAB, -PLATE_MARGIN, size + PLATE_MARGIN, size + PLATE_MARGIN)

    # top plates joined across each gap at the middle of the facing sides
    middle = UNIT / 2
    for offset in (0.0, pitch):
        plate(block, "tm1", UNIT - 0.24, offset + middle - BRIDGE / 2, pitch + 0.24, offset + middle + BRIDGE / 2)
        plate(block, "tm1", offset + middle - BRIDGE / 2, UNIT - 0.24, offset + middle + BRIDGE / 2, pitch + 0.24)

    plate_label(block, "a", "tm1", middle, middle)
    plate_label(block, "b", "m5", -PLATE_TAB / 2, size / 2)
    return block


if __name__ == "__main__":
    command({"timing_r": draw_timing_r, "timing_c": draw_timing_c})

#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import Block, command, riser, row_mos  # noqa: E402

# each cell is the top level's MOS capacitor: gate on the supply, drain, source and bulk on vss
CELLS = {
    "decap_vdd": {"net": "vdd", "thick": True, "w": 40.0, "l": 10.0, "ng": 4, "rows": 1},
    "decap_vddl": {"net": "vddl", "thick": False, "w": 20.0, "l": 5.0, "ng": 4, "rows": 1},
    # 20 fingers of 11 um make 229 um in one row, so the device is split into two rows of ten
    "decap_vmid": {"net": "vmid", "thick": True, "w": 200.0, "l": 11.0, "ng": 20, "rows": 2},
}

SIDE = 0.6
RAIL = (0.0, 0.75)
TIE = (0.3, 0.6)
TIE_INSET = 0.3
FIRST_ROW = 1.3
HALF_STRIP = 0.08
# a substrate tie under a vss bar between rows keeps the upper row's N+ within LU.b of a tie
BAR_GAP = 0.22
BAR = 0.6
ROW_GAP = 0.7
TOP_RAIL = 0.6


def build(layout, name):
    spec = CELLS[name]
    block = Block(layout, name)
    rows, l = spec["rows"], spec["l"]
    ng = spec["ng"] // rows
    w = spec["w"] / rows
    finger = w / ng
    width = SIDE + ng * l + (ng - 1) * 0.38 + 0.68 + SIDE

    # rows of fingers, each with its strips down to a vss bar and its gate pad above
    devices = []
    bars = [RAIL]
    y = FIRST_ROW
    for index in range(rows):
        device = row_mos(block, "nmos", w, l, SIDE, y, ng=ng, thick=spec["thick"], side=1)
        devices.append(device)
        for strip in device.strips:
            block.rect("m1", strip - HALF_STRIP, bars[-1][1], strip + HALF_STRIP, y)
        if index < rows - 1:
            bottom = device.gate_box[3] + BAR_GAP
            bar = (bottom, bottom + BAR)
            block.rect("m1", 0, bar[0], width, bar[1])
            block.tie("p", TIE_INSET, bar[0] + 0.15, width - TIE_INSET, bar[1] - 0.15)
            bars.append(bar)
            y = bar[1] - 0.15 + ROW_GAP
    top_pad = devices[-1].gate_y - 0.145
    height = top_pad + TOP_RAIL

    # vss rail and substrate tie along the bottom, gate rail in metal2 along the top
    block.rect("m1", 0, RAIL[0], width, RAIL[1])
    block.tie("p", TIE_INSET, TIE[0], width - TIE_INSET, TIE[1])
    block.rect("m2", 0, top_pad, width, height)

    # each gate finger rises to the top rail, each strip of the lower rows drops to the bottom rail
    for device in devices:
        vias = [gate.gate_y for gate in devices if gate.y >= device.y]
        for strip in device.strips[:-1]:
            riser(block, strip + 0.19 + l / 2, device.gate_y, height, vias=vias)
    for bar in bars[1:]:
        for x in devices[0].strips:
            riser(block, x, sum(RAIL) / 2, sum(bar) / 2, vias=[sum(RAIL) / 2, sum(bar) / 2])

    if spec["thick"]:
        block.rect("tgo", 0, 0, width, height)
    block.label("vss", "m1", width / 2, sum(RAIL) / 2, size=0.4)
    block.label(spec["net"], "m2", width / 2, height - TOP_RAIL / 2, size=0.4)
    return block


if __name__ == "__main__":
    command({name: lambda layout, name=name: build(layout, name) for name in CELLS})

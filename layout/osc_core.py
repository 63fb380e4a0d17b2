#!/usr/bin/env python3
import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import Block, command, snap  # noqa: E402
import dvccta  # noqa: E402

PORTS = ["vc", "vr", "q", "i1", "i2", "ib1", "ib2", "vmid", "integrator_x", "integrator_xs",
         "schmitt_x", "schmitt_xs", "vdd", "vss"]

# dvccta pins to core nets
INTEGRATOR = {"y1": "vr", "y2": "vmid", "x": "integrator_x", "xs": "integrator_xs", "z": None, "om": "vc",
              "ita": "i1", "idv": "ib1", "vmid": "vmid", "vdd": "vdd", "vss": "vss"}
SCHMITT = {"y1": "vr", "y2": "vc", "x": "schmitt_x", "xs": "schmitt_xs", "z": "schmitt_z", "om": "vr",
           "ita": "i2", "idv": "ib2", "vmid": "vmid", "vdd": "vdd", "vss": "vss"}

# channel tracks, bottom up
TRACKS = ["vss", "vdd", "vmid", "vr", "vc", "ib1", "i1", "integrator_x", "integrator_xs", "ib2", "i2",
          "schmitt_x", "schmitt_xs", "schmitt_z", "buffer_tail", "buffer_mirror", "buffer_out", "rail",
          "inverted", "q"]
POWER = ("vss", "vdd")

# name, w, l, drain, gate, source
NMOS = [
    ("buffer_tail", 2, 2, "buffer_tail", "ib2", "vss"),
    ("buffer_z", 2, 0.5, "buffer_out", "schmitt_z", "buffer_tail"),
    ("buffer_ref", 2, 0.5, "buffer_mirror", "vmid", "buffer_tail"),
    ("rail_down", 4, 2, "rail", "ib2", "vss"),
    ("inverter_n", 1, 0.45, "inverted", "rail", "vss"),
    ("driver_n", 2, 0.45, "q", "inverted", "vss"),
]
PMOS = [
    ("buffer_load", 2, 1, "buffer_mirror", "buffer_mirror", "vdd"),
    ("buffer_load_out", 2, 1, "buffer_out", "buffer_mirror", "vdd"),
    ("rail_up", 2, 0.5, "rail", "buffer_out", "vdd"),
    ("inverter_p", 2, 0.45, "inverted", "rail", "vdd"),
    ("driver_p", 4, 0.45, "q", "inverted", "vdd"),
]

# spacing in um
BLOCK_GAP = 4.0
CHANNEL_CLEARANCE = 2.0
SIGNAL_WIDTH = 0.2
POWER_WIDTH = 1.0
TRACK_SPACE = 0.8
ROW_CLEARANCE = 2.5
DEVICE_GAP = 1.5
TIE_WIDTH = 0.8
TIE_HEIGHT = 2.0
GROUP_GAP = 4.0
WELL_MARGIN = 1.0
OXIDE_MARGIN = 1.2
ROW_MARGIN = 6.0



def device_width(l):
    return l + 0.68


def group_width(devices):
    inner = sum(device_width(l) for _, _, l, *_ in devices) + DEVICE_GAP * (len(devices) - 1)
    return inner + 2 * (TIE_WIDTH + DEVICE_GAP)


def draw_group(core, kind, devices, x, y, landings):
    """one row of devices between two ties, every terminal stubbed down to the channel"""
    tie = "p" if kind == "nmos" else "n"
    rail = "vss" if kind == "nmos" else "vdd"
    for tie_x in (x, x + group_width(devices) - TIE_WIDTH):
        core.tie(tie, tie_x, y, tie_x + TIE_WIDTH, y + TIE_HEIGHT)
        landings[rail].append((tie_x + TIE_WIDTH / 2, y + 0.5))

    position = x + TIE_WIDTH + DEVICE_GAP
    for _, w, l, drain, gate, source in devices:
        device = core.mos(kind, w, l, position, y)
        landings[source].append((device.sources[0], device.strip_bottom))
        landings[drain].append((device.drains[0], device.strip_bottom))
        landings[gate].append((device.gate_x, device.gate_y))
        position += device_width(l) + DEVICE_GAP


def build(layout):
    core = Block(layout, "osc_core")
    block, ports, top = dvccta.draw(layout)
    box = block.cell.dbbox()

    # integrator left, schmitt right
    origins = {"integrator": (snap(-box.left), snap(-box.bottom)),
               "schmitt": (snap(box.width() + BLOCK_GAP - box.left), snap(-box.bottom))}
    for x, y in origins.values():
        core.place(block.cell, x, y)
    left, right = 0.0, 2 * box.width() + BLOCK_GAP
    top += origins["integrator"][1]

    # channel
    track_y = {}
    y = top + CHANNEL_CLEARANCE
    for net in TRACKS:
        half = (POWER_WIDTH if net in POWER else SIGNAL_WIDTH) / 2
        track_y[net] = y + half
        y += 2 * half + TRACK_SPACE
    channel_top = y - TRACK_SPACE

    # dvccta port lines up to their tracks
    spans = defaultdict(list)
    for name, pins in (("integrator", INTEGRATOR), ("schmitt", SCHMITT)):
        x0 = origins[name][0]
        for pin, net in pins.items():
            if net is None:
                continue
            for position in ports[pin]:
                x = x0 + position
                core.rect("m4", x - 0.1, top - 0.2, x + 0.1, track_y[net])
                core.via("m4", x, track_y[net])
                spans[net].append(x)

    # buffer, rail stage and inverters in one row above the channel
    row_y = channel_top + ROW_CLEARANCE
    nmos_width, pmos_width = group_width(NMOS), group_width(PMOS)
    nmos_x = right - ROW_MARGIN - WELL_MARGIN - pmos_width - GROUP_GAP - nmos_width
    pmos_x = right - ROW_MARGIN - WELL_MARGIN - pmos_width
    landings = defaultdict(list)
    draw_group(core, "nmos", NMOS, nmos_x, row_y, landings)
    draw_group(core, "pmos", PMOS, pmos_x, row_y, landings)

    # one well over the pmos group and one oxide marker over the whole row, to avoid notches between
    # the pcells' own shapes
    tallest = max(w for _, w, *_ in NMOS + PMOS)
    gate_top = row_y + tallest + 0.5
    core.rect("nwell", pmos_x - WELL_MARGIN, row_y - WELL_MARGIN,
              pmos_x + pmos_width + WELL_MARGIN, gate_top + WELL_MARGIN)
    core.rect("tgo", nmos_x - OXIDE_MARGIN, row_y - OXIDE_MARGIN,
              pmos_x + pmos_width + OXIDE_MARGIN, gate_top + OXIDE_MARGIN)
    for net, points in landings.items():
        for x, y in points:
            core.stub(x, y, track_y[net])
            spans[net].append(x)

    # tracks and port labels
    # q is labelled on the right, next to its drivers, and every other port on the left edge
    for net in TRACKS:
        width = POWER_WIDTH if net in POWER else SIGNAL_WIDTH
        start, end = min(spans[net]) - 0.5, max(spans[net]) + 0.5
        if net == "q":
            end = right
        elif net in PORTS:
            start = left
        core.track(track_y[net], start, end, width=width)
        if net == "q":
            core.label(net, "m3", right - 0.5, track_y[net], size=width)
        elif net in PORTS:
            core.label(net, "m3", left + 0.5, track_y[net], size=0.8 if net in POWER else width)
    return core, track_y


if __name__ == "__main__":
    command({"osc_core": build})

#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import Block, VIA, VIA_ENCLOSURE, command, snap  # noqa: E402
from dvccta import (EDGE, GAP, NMOS_TIE_GAP, PAD, PITCH, PMOS_TIE_GAP, RING, TIE, TRACK_END, TRACK_START,  # noqa: E402
                    WELL_CLEAR, Part, Row, draw_part, dummy, tie)

GROUP_GAP = 2.0
RING_TOP = 1.0
TRACK_WIDTH = VIA + 2 * VIA_ENCLOSURE


def unit(name, kind, w, l, d, g, s, gap=GAP):
    return Part(name, kind, w, l, d=d, g=g, s=s, gap=gap)


def build_rows():
    # input units (A) and the copy (B) share the row's centre, the steering switches sit beside them
    mirror = {"A": ("input", "ifm"), "B": ("copy", "copy")}
    nmos = [dummy("nmos", 4, 6)]
    nmos += [unit(mirror[key][0], "nmos", 4, 6, mirror[key][1], "ifm", "vss") for key in "AABAA"]
    nmos.append(dummy("nmos", 4, 6))
    nmos[-1].gap = GROUP_GAP
    nmos += [
        unit("dummy_switch", "nmos", 1.5, 0.5, "i1", "dump", "i1"),
        unit("select", "nmos", 2, 0.5, "out", "select", "i1"),
        unit("dump", "nmos", 2, 0.5, "out", "dump", "hold"),
        unit("hold", "nmos", 1, 12, "hold", "hold", "vss"),
    ]

    # reference (R) and source (S) units, then their cascodes (K and C), each pair of sides on one centre
    upper = {"R": ("reference", "pg", "pg", "vdd"), "S": ("source", "node", "pg", "vdd")}
    cascode = {"K": ("reference_cascode", "copy", "copy", "pg"), "C": ("cascode", "out", "copy", "node")}
    pmos = [dummy("pmos", 4, 2)]
    pmos += [unit(upper[key][0], "pmos", 4, 2, *upper[key][1:]) for key in "RSSR"]
    pmos.append(dummy("pmos", 4, 2))
    pmos[-1].gap = GROUP_GAP
    pmos.append(dummy("pmos", 4, 1))
    pmos += [unit(cascode[key][0], "pmos", 4, 1, *cascode[key][1:]) for key in "KCCK"]
    pmos.append(dummy("pmos", 4, 1))
    return Row("nmos", "nmos", nmos), Row("pmos", "pmos", pmos)


# channel tracks from the row up; nets on one level must not overlap
TRACKS = {
    "nmos": [["copy", "hold"], ["out"], ["ifm"], ["select"], ["i1"], ["dump"]],
    "pmos": [["pg"], ["node"], ["copy"], ["out"]],
}
PORTS = ("ifm", "select", "dump", "i1")


def span(row):
    first, last = row.parts[0], row.parts[-1]
    return first.x, last.x + last.width


def channel(block, row, extra):
    """stubs from the row to its tracks, and the tracks; extra adds points that a track must reach"""
    points = {}
    for part, net, x, _ in row.stubs():
        points.setdefault(net, []).append(x)
    for net, x in extra.items():
        points.setdefault(net, []).append(x)

    levels = {net: level for level, nets in enumerate(TRACKS[row.name]) for net in nets}
    assert sorted(levels) == sorted(points), row.name
    first = snap(row.top + TRACK_START)
    row.tracks = {net: first + level * PITCH for net, level in levels.items()}

    intervals = {}
    for net, xs in points.items():
        left, right = min(xs) - PAD, max(xs) + PAD
        if right - left < 0.8:
            left, right = (left + right) / 2 - 0.4, (left + right) / 2 + 0.4
        intervals[net] = (0.0 if net in PORTS else left, right)
    for level in TRACKS[row.name]:
        spans = sorted(intervals[net] for net in level)
        assert all(a[1] + 0.4 <= b[0] for a, b in zip(spans, spans[1:])), (row.name, level)

    for part, net, x, on_gate in row.stubs():
        block.stub(x, part.device.gate_y if on_gate else part.device.strip_top, row.tracks[net])
    for net, (left, right) in intervals.items():
        block.track(row.tracks[net], left, right, width=TRACK_WIDTH)
        if net in PORTS:
            block.label(net, "m3", 0.5, row.tracks[net], size=TRACK_WIDTH)
    return first + (len(TRACKS[row.name]) - 1) * PITCH


def build(layout):
    block = Block(layout, "fm_input")
    nmos, pmos = build_rows()

    # n row on the bottom of the ring, p row above its channel in a well of its own
    ring_bottom = (EDGE, EDGE + RING)
    nmos.tie = ring_bottom
    nmos.y = snap(ring_bottom[1] + NMOS_TIE_GAP)
    nmos.place(EDGE + RING + NMOS_TIE_GAP)
    nmos.top = nmos.y + max(part.finger + 0.48 for part in nmos.parts)
    mirror = nmos.parts[:7]
    middle = (mirror[0].x + mirror[-1].x + mirror[-1].width) / 2
    pmos.center(middle)
    width = snap(span(nmos)[1] + NMOS_TIE_GAP + RING + EDGE)

    # the copy and out lines climb on metal4 from the n channel to the p channel
    copy_x = snap(mirror[3].strips[1])
    cascodes = [part for part in pmos.parts if part.name == "cascode"]
    out_x = snap(cascodes[-1].strips[1] + 2.0)
    verticals = {"copy": copy_x, "out": out_x}

    for part in nmos.parts:
        draw_part(block, nmos, part)
    last = channel(block, nmos, verticals)

    well_bottom = last + TRACK_END
    n_bottom = (well_bottom + WELL_CLEAR, well_bottom + WELL_CLEAR + TIE)
    pmos.tie = n_bottom
    pmos.y = snap(n_bottom[1] + PMOS_TIE_GAP)
    pmos.top = pmos.y + max(part.finger + 0.48 for part in pmos.parts)
    for part in pmos.parts:
        draw_part(block, pmos, part)
    last = channel(block, pmos, verticals)
    n_top = (last + TRACK_END, last + TRACK_END + TIE)
    well_top = n_top[1] + WELL_CLEAR
    ring_top = (well_top + WELL_CLEAR, well_top + WELL_CLEAR + RING_TOP)
    top = snap(ring_top[1] + EDGE)

    for net, x in verticals.items():
        for y in (nmos.tracks[net], pmos.tracks[net]):
            block.via("m4", x, y)
        block.rect("m4", x - 0.1, nmos.tracks[net] - PAD, x + 0.1, pmos.tracks[net] + PAD)

    # substrate ring
    tie(block, "p", (EDGE, ring_bottom[0], width - EDGE, ring_bottom[1]))
    tie(block, "p", (EDGE, ring_top[0], width - EDGE, ring_top[1]))
    for x1 in (EDGE, width - EDGE - RING):
        tie(block, "p", (x1, ring_bottom[1], x1 + RING, ring_top[0]),
            (x1, ring_bottom[1] + 0.3, x1 + RING, ring_top[0] - 0.3))

    # well and its tie frame round the p row
    left, right = span(pmos)
    tie_left, tie_right = left - PMOS_TIE_GAP - TIE, right + PMOS_TIE_GAP + TIE
    block.rect("nwell", tie_left - WELL_CLEAR, well_bottom, tie_right + WELL_CLEAR, well_top)
    tie(block, "n", (tie_left, n_bottom[0], tie_right, n_bottom[1]))
    tie(block, "n", (tie_left, n_top[0], tie_right, n_top[1]))
    for x1 in (tie_left, tie_right - TIE):
        tie(block, "n", (x1, n_bottom[1], x1 + TIE, n_top[0]), (x1, n_bottom[1] + 0.3, x1 + TIE, n_top[0] - 0.3))
    block.rect("tgo", 0, 0, width, top)

    block.label("vss", "m1", EDGE + RING / 2, (ring_bottom[1] + ring_top[0]) / 2, size=0.4)
    block.label("vdd", "m1", tie_left + TIE / 2, (n_bottom[1] + n_top[0]) / 2, size=0.4)
    return block


if __name__ == "__main__":
    command({"fm_input": build})

#!/usr/bin/env python3
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import VIA, VIA_ENCLOSURE, Block, bare_mos, gate_bar, new_layout, picture, save, snap  # noqa: E402
from dvccta import tie  # noqa: E402

PORTS = ["ibias", "t5", "t5b", "t4", "t4b", "t3", "t3b", "t2", "t2b", "t1", "t1b", "t0", "t0b",
         "i1", "i2", "ib1", "ib2", "vdd", "vss"]

# every pmos finger is 1.2 um wide; sites are single-finger pcells a fixed pitch apart
FINGER = 1.2
UNIT_L, BIT_L, CASCODE_L = 12, 23.75, 2.4
SITE_GAP = 0.32
UNIT_PITCH = UNIT_L + 0.68 + SITE_GAP
BIT_PITCH = BIT_L + 0.68 + SITE_GAP
UNIT_SITES, BIT_SITES = 20, 9
WIDTH = (UNIT_SITES + 2) * UNIT_PITCH - SITE_GAP

# groups of the source array: letter, group, drain net of its sources, output of its cascodes
GROUPS = {
    "R": ("reference", "pg", "pc"),
    "B": ("base", "base", "i1"),
    "I": ("i2", "i2_node", "i2"),
    "P": ("ib1", "ib1_node", "ib1"),
    "Q": ("ib2", "ib2_node", "ib2"),
    **{str(bit): (f"bit{bit}", f"node{bit}", f"bit{bit}") for bit in range(6)},
}
NODE = {group: node for group, node, _ in GROUPS.values()}
OUTPUT = {group: output for group, _, output in GROUPS.values()}

# lower half of the source array, bottom row first: 20 unit sites (R, B, I, P, Q, S for a spare) or 9 bit
# sites (the bit number); the end dummies are added to every row
HALF = [
    "BRIPQBRIPQBRIPQBRIPB",
    "545352545",
    "BIRBQPIRBQPIRBQPIRBQ",
    "452545354",
    "PQBRIPQBRIPQBRIPQBBR",
    "BBQPIRBQPIRBQPIRBQPI",
    "545253545",
    "RIPQBRIPQBRIPQBRIPBQ",
    "354515453",
    "PIBRBQPIRBQPIRBQPIRB",
    "QBRIPQBRIPQBRIPQBBRI",
    "535454525",
    "RBBQPIRBQPIRBQPIRBQP",
    "453545154",
    "IPQBRIPQBRIPQBRIBPQB",
    "QPIBRBQPIRBQPIRBQPIR",
    "545503545",
    "SBRIPQBRIBIPQBRIPQBQ",
]

# the upper half is the lower half turned by 180 degrees about the array centre, except where a site of the
# middle row is listed here: its turned copy holds the letter given, so each group with an odd count keeps
# its last finger beside the centre and the three spares end rows
PARTNER = {(17, 9): "R", (17, 10): "P", (17, 19): "S"}

# cascode rows, bottom first: (group, fingers) in segments of one pcell each
CASCODES = [
    [("ib2", 83)],
    [("ib1", 83), ("bit2", 4)],
    [("i2", 83), ("bit3", 8)],
    [("base", 52), ("bit4", 16)],
    [("base", 53), ("bit5", 32)],
    [("reference", 83), ("bit0", 1), ("bit1", 2)],
]
CASCODE_START = 1.0
SEGMENT_GAP = 1.0

# vertical spacing: a tie is shared by two rows whose gate bars face each other 0.3 apart
TIE = 0.6
TIE_GAP = 0.7
BAR = 0.48
PAIR = TIE + 2 * (TIE_GAP + FINGER + BAR) + 0.3
SLOTS = [0.3, 0.85, 1.4, 1.95, 2.5]
RING = 0.6
WELL_CLEAR = 0.62
EDGE = 0.3

# spine of metal4 lines left of the array, one a net
SPINE = ["i1", "i2", "ib1", "ib2", "bit0", "bit1", "bit2", "bit3", "bit4", "bit5", "pg", "base", "i2_node",
         "ib1_node", "ib2_node", "node0", "node1", "node2", "node3", "node4", "node5"]
SPINE_PITCH = 0.7
X0 = EDGE + 1.0 + len(SPINE) * SPINE_PITCH + RING + TIE_GAP + WELL_CLEAR

# nmos row: name, w, l, fingers, strip nets, gate
NMOS = [("mirror", 16, 4, 8, ["vss", "ibias", "vss", "pc", "vss", "pc", "vss", "ibias", "vss"], "ibias"),
        ("hold", 1, 7.5, 1, ["vss", "hold"], "hold")]
for bit in range(6):
    NMOS += [(f"select{bit}", 2, 0.5, 1, ["i1", f"bit{bit}"], f"t{bit}"),
             (f"dummy{bit}", 1.5, 0.5, 1, ["i1", "i1"], f"t{bit}b"),
             (f"dump{bit}", 2, 0.5, 1, ["hold", f"bit{bit}"], f"t{bit}b")]
NMOS_GAP = 1.0
NMOS_FINGER = 2.0
# channel levels above the nmos row, bottom first
LEVELS = [["ibias"] + [f"t{bit}" for bit in range(6)], ["pc"] + [f"t{bit}b" for bit in range(6)], ["hold"],
          ["i1"]] + [[f"bit{bit}"] for bit in range(6)]
LEVEL_PITCH = 0.6
PAD = VIA / 2 + 0.01
PC_X = X0 + 0.4

# the first n-tie of the pmos rows, clear of the nmos channel
Y0 = snap(EDGE + TIE + 0.6 + NMOS_FINGER + 0.48 + 0.45 + (len(LEVELS) - 1) * LEVEL_PITCH + 1.2 + WELL_CLEAR
          + TIE / 2)


class Site:
    def __init__(self, letter, x, l):
        self.letter, self.x, self.l = letter, x, l
        self.dummy = letter in ("D", "S")

    @property
    def strips(self):
        return [snap(self.x + 0.15), snap(self.x + self.l + 0.53)]

    @property
    def center(self):
        return self.x + (self.l + 0.68) / 2


class Row:
    def __init__(self, kind, sites=None, segments=None):
        self.kind, self.sites, self.segments = kind, sites or [], segments or []
        self.tracks = {}


def source_sites(letters):
    """a row's sites with one dummy at each end, centred on the array"""
    bit = letters[0].isdigit()
    pitch, l = (BIT_PITCH, BIT_L) if bit else (UNIT_PITCH, UNIT_L)
    letters = "D" + letters + "D"
    start = X0 + (WIDTH - len(letters) * pitch + SITE_GAP) / 2
    return [Site(letter, snap(start + index * pitch), l) for index, letter in enumerate(letters)]


def source_rows():
    lower = [list(row) for row in HALF]
    upper = [list(reversed(row)) for row in reversed(HALF)]
    for (row, site), letter in PARTNER.items():
        upper[len(HALF) - 1 - row][len(HALF[row]) - 1 - site] = letter
    rows = [Row("source", source_sites("".join(letters))) for letters in lower + upper]
    for row in rows:
        inner = "".join(site.letter for site in row.sites).strip("DS")
        assert "S" not in inner and "D" not in inner
    return rows


def build_rows():
    cascodes = []
    for segments in CASCODES:
        x, placed = X0 + CASCODE_START, []
        for group, count in segments:
            placed.append((group, count, snap(x)))
            x += count * (CASCODE_L + 0.38) + 0.3 + SEGMENT_GAP
        assert x - SEGMENT_GAP <= X0 + WIDTH
        cascodes.append(Row("cascode", segments=placed))
    dummy = "D" * UNIT_SITES
    rows = cascodes + [Row("dummy", source_sites(dummy))] + source_rows() + [Row("dummy", source_sites(dummy))]

    # rows alternate up (tie below, bar above) and down
    for index, row in enumerate(rows):
        row.up = index % 2 == 0
        row.tie = snap(Y0 + (index // 2 + (0 if row.up else 1)) * PAIR)
        offset = TIE / 2 + TIE_GAP
        row.y = row.tie + offset if row.up else row.tie - offset - FINGER
        row.edge, row.side = (row.y + FINGER, 1) if row.up else (row.y, -1)
        row.bar_y = row.edge + row.side * 0.33
    return rows


def slot_y(row, slot):
    return row.tie + SLOTS[slot] if row.up else row.tie - SLOTS[slot]


def far_end(row, y):
    """the via1 spot on a strip farther from y, which keeps every stub long enough for the metal2 area rule"""
    ends = (row.y + VIA / 2 + VIA_ENCLOSURE, row.y + FINGER - VIA / 2 - VIA_ENCLOSURE)
    return max(ends, key=lambda end: abs(end - y))



def to_tie(block, row, x):
    if row.up:
        block.rect("m1", x - 0.08, row.tie + TIE / 2 - 0.1, x + 0.08, row.y + 0.05)
    else:
        block.rect("m1", x - 0.08, row.y + FINGER - 0.05, x + 0.08, row.tie - TIE / 2 + 0.1)


def to_bar(block, row, x):
    block.rect("m1", x - 0.08, row.edge - row.side * 0.05, x + 0.08, row.edge + row.side * 0.3)


def draw_sources(block, row):
    """sites, gate bars over each run of real or dummy sites, and the strips' drops; returns drain stubs"""
    stubs = []
    runs = []
    for site in row.sites:
        bare_mos(block, "pmos", FINGER, site.l, site.x, row.y)
        if runs and runs[-1][0] == site.dummy:
            runs[-1][1].append(site)
        else:
            runs.append((site.dummy, [site]))
        to_tie(block, row, site.strips[0])
        if site.dummy:
            to_tie(block, row, site.strips[1])
            for x in site.strips:
                to_bar(block, row, x)
        else:
            node = NODE[GROUPS[site.letter][0]]
            if node == "pg":
                to_bar(block, row, site.strips[1])
            else:
                stubs.append((node, site.strips[1]))
    for _, sites in runs:
        spans = [(site.x + 0.34, site.x + 0.34 + site.l) for site in sites]
        gate_bar(block, sites[0].x + 0.07, sites[-1].x + sites[-1].l + 0.61, row.edge, row.side, spans)
    return stubs


def draw_cascodes(block, row):
    stubs = []
    for group, count, x in row.segments:
        strips = bare_mos(block, "pmos", count * FINGER, CASCODE_L, x, row.y, ng=count)
        for index, strip in enumerate(strips):
            net = NODE[group] if index % 2 == 0 else OUTPUT[group]
            if net == "pc":
                to_bar(block, row, strip)
            else:
                stubs.append((net, strip))
    first, last = row.segments[0], row.segments[-1]
    spans = [(x + 0.34 + i * (CASCODE_L + 0.38), x + 0.34 + i * (CASCODE_L + 0.38) + CASCODE_L)
             for _, count, x in row.segments for i in range(count)]
    right = last[2] + last[1] * (CASCODE_L + 0.38) + 0.3 - 0.07
    gate_bar(block, first[2] + 0.07, right, row.edge, row.side, spans)

    # the bar's metal1 runs on to the pc column
    y1, y2 = sorted((row.edge + row.side * 0.18, row.edge + row.side * 0.48))
    block.rect("m1", PC_X - 0.15, y1, first[2] + 0.1, y2)
    block.via("m2", PC_X, row.bar_y)
    return stubs


def assign_tracks(row, stubs):
    for net, _ in stubs:
        if net not in row.tracks:
            row.tracks[net] = slot_y(row, len(row.tracks))
    assert len(row.tracks) <= len(SLOTS), row.tracks


def draw(layout):
    block = Block(layout, "bias_dac")
    rows = build_rows()
    spine_x = {net: EDGE + 1.0 + index * SPINE_PITCH for index, net in enumerate(SPINE)}
    spine_hits = {net: [] for net in SPINE}

    # pmos rows and their tracks
    for row in rows:
        stubs = draw_cascodes(block, row) if row.kind == "cascode" else draw_sources(block, row)
        assign_tracks(row, stubs)
        for net, x in stubs:
            y = row.tracks[net]
            block.stub(x, far_end(row, y), y)
        for net, y in row.tracks.items():
            right = max(x for name, x in stubs if name == net)
            block.track(y, spine_x[net] - PAD, right + PAD, width=VIA + 2 * VIA_ENCLOSURE)
            block.via("m4", spine_x[net], y)
            spine_hits[net].append(y)

    # pg: the source rows' bars through two metal2 columns down to a bus in the lower dummy row
    sources = [row for row in rows if row.kind == "source"]
    lower_dummy = rows[len(CASCODES)]
    bus_y = slot_y(lower_dummy, 2)
    columns = [snap(X0 + WIDTH / 2 - UNIT_PITCH / 2), snap(X0 + WIDTH / 2 + UNIT_PITCH / 2)]
    for x in columns:
        top = max(row.bar_y for row in sources)
        block.rect("m2", x - 0.1, bus_y, x + 0.1, top)
        for row in sources:
            block.via("m2", x, row.bar_y)
        block.via("m3", x, bus_y)
    block.track(bus_y, spine_x["pg"] - PAD, columns[-1] + PAD, width=VIA + 2 * VIA_ENCLOSURE)
    block.via("m4", spine_x["pg"], bus_y)
    spine_hits["pg"].append(bus_y)

    # n-tie ring and strips, shared by facing rows, and the well
    ties = sorted({row.tie for row in rows})
    left, right = X0 - TIE_GAP - RING, X0 + WIDTH + TIE_GAP + RING
    for y in ties:
        tie(block, "n", (left, y - TIE / 2, right, y + TIE / 2))
    for low, high in zip(ties, ties[1:]):
        for x in (left, right - RING):
            tie(block, "n", (x, low + TIE / 2, x + RING, high - TIE / 2),
                (x, low + TIE / 2 + 0.3, x + RING, high - TIE / 2 - 0.3))
    well = (left - WELL_CLEAR, ties[0] - TIE / 2 - WELL_CLEAR, right + WELL_CLEAR, ties[-1] + TIE / 2 + WELL_CLEAR)
    block.rect("nwell", *well)

    # nmos row, its substrate tie and its channel
    pc_top = max(row.bar_y for row in rows if row.kind == "cascode")
    ports = draw_nmos(block, spine_x, spine_hits, pc_top)

    # spine lines; the outputs run down to the lower edge as ports
    for net, hits in spine_hits.items():
        bottom = 0.0 if net in PORTS else min(hits) - PAD - VIA_ENCLOSURE
        block.rect("m4", spine_x[net] - 0.1, bottom, spine_x[net] + 0.1, max(hits) + PAD + VIA_ENCLOSURE)
        if net in PORTS:
            ports[net] = (spine_x[net], "m4", 0.3)

    top = well[3] + EDGE
    block.rect("tgo", 0, 0, well[2] + EDGE, top)
    for net, (x, layer, y) in ports.items():
        block.label(net, layer, x, y, size=0.2 if layer == "m4" else 0.4)
    block.label("vdd", "m1", left + RING / 2, (ties[0] + ties[1]) / 2)
    return block, rows


def draw_nmos(block, spine_x, spine_hits, pc_top):
    tie_box = (X0, EDGE, None, EDGE + TIE)
    y = tie_box[3] + 0.6
    row_top = y + NMOS_FINGER + 0.48
    level_y = {net: row_top + 0.45 + index * LEVEL_PITCH for index, nets in enumerate(LEVELS) for net in nets}
    assert level_y[LEVELS[-1][0]] + 1.0 < Y0 - TIE / 2 - WELL_CLEAR

    x = X0 + 1.0
    points = {net: [] for net in level_y}
    ports = {}
    for name, w, l, ng, nets, gate in NMOS:
        device = block.mos("nmos", w, l, x, y, ng)
        x1, y1, x2, y2 = device.gate_box
        for strip, net in zip(device.strips, nets):
            if net == "vss":
                block.rect("m1", strip - 0.08, tie_box[3] - 0.1, strip + 0.08, y + 0.05)
            elif net == gate:
                block.rect("m1", strip - 0.08, y + w / ng - 0.01, strip + 0.08, y2)
                block.rect("m1", min(x1, strip - 0.08), y1, max(x2, strip + 0.08), y2)
            else:
                block.stub(strip, device.strip_top, level_y[net])
                points[net].append(strip)
        block.stub(device.gate_x, device.gate_y, level_y[gate])
        points[gate].append(device.gate_x)
        if gate in PORTS and gate not in ports:
            port_x = snap(device.gate_x + 0.45)
            points[gate].append(port_x)
            block.via("m4", port_x, level_y[gate])
            block.rect("m4", port_x - 0.1, 0.0, port_x + 0.1, level_y[gate] + PAD + VIA_ENCLOSURE)
            ports[gate] = (port_x, "m4", 0.3)
        x += device.strips[-1] - device.strips[0] + 0.3 + NMOS_GAP
    right = x - NMOS_GAP
    tie(block, "p", (tie_box[0], tie_box[1], right, tie_box[3]))
    ports["vss"] = (X0 + 0.5, "m1", EDGE + TIE / 2)

    # links to the spine and to the pc column
    for net in spine_x:
        if net in points:
            points[net].append(spine_x[net])
            block.via("m4", spine_x[net], level_y[net])
            spine_hits[net].append(level_y[net])
    points["pc"].append(PC_X)
    block.via("m3", PC_X, level_y["pc"])
    block.rect("m2", PC_X - 0.1, level_y["pc"], PC_X + 0.1, pc_top)

    spans = {}
    for net, xs in points.items():
        spans.setdefault(level_y[net], []).append((min(xs) - PAD, max(xs) + PAD))
    for level, intervals in spans.items():
        intervals.sort()
        assert all(a[1] + 0.4 <= b[0] for a, b in zip(intervals, intervals[1:])), level
        for left, right in intervals:
            block.track(level, left, right, width=VIA + 2 * VIA_ENCLOSURE)
    return ports


def centroids(rows):
    """(group, finger count, x and y offset of its centroid from the array centre in um)"""
    sources = [row for row in rows if row.kind == "source"]
    middle = len(sources) // 2
    center_y = (sources[middle - 1].y + sources[middle].y) / 2 + FINGER / 2
    center_x = X0 + WIDTH / 2
    found = {}
    for row in sources:
        for site in row.sites:
            if not site.dummy:
                found.setdefault(GROUPS[site.letter][0], []).append((site.center, row.y + FINGER / 2))
    result = []
    for letter, (group, _, _) in GROUPS.items():
        points = found[group]
        result.append((group, len(points), sum(x for x, _ in points) / len(points) - center_x,
                       sum(y for _, y in points) / len(points) - center_y))
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("gds")
    parser.add_argument("--png")
    parser.add_argument("--report", action="store_true")
    args = parser.parse_args()
    if args.cell != "bias_dac":
        parser.error(f"this script draws bias_dac, not {args.cell}")

    layout = new_layout()
    block, rows = draw(layout)
    save(layout, args.gds)
    if args.report:
        box = block.cell.dbbox()
        print(f"area = {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2")
        print(f"{'group':10} {'fingers':>7} {'dx um':>8} {'dy um':>8}")
        for group, count, dx, dy in centroids(rows):
            print(f"{group:10} {count:7d} {dx:8.3f} {dy:8.3f}")
    if args.png:
        picture(args.gds, args.png)


if __name__ == "__main__":
    main()

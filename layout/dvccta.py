import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import VIA, VIA_ENCLOSURE, Block, snap

WIDTH = 129.0
EDGE = 0.3
RING = 0.6
TIE = 0.6
GAP = 1.0
PITCH = 1.0
TRACK_START = 0.45
TRACK_END = 0.4
FINGER_SPACE = 0.38
PAD = VIA / 2 + 0.01
HALF_STRIP = 0.08

# clearances in thick oxide: well to n+ active and to substrate ties, well round p+ active and n ties
WELL_CLEAR = 0.62
WELL_SPACE = 1.8
NMOS_TIE_GAP = 0.6
PMOS_TIE_GAP = 0.7

RING_X = EDGE + RING / 2
WELL_LEFT = EDGE + RING + WELL_CLEAR
WELL_RIGHT = WIDTH - WELL_LEFT
NTIE_LEFT = WELL_LEFT + WELL_CLEAR
NTIE_RIGHT = WIDTH - NTIE_LEFT
NMOS_LEFT = EDGE + RING + NMOS_TIE_GAP
PMOS_LEFT = NTIE_LEFT + TIE + PMOS_TIE_GAP


class Part:
    def __init__(self, name, kind, w, l, ng=1, d=None, g=None, s=None, dummy=False, gap=GAP):
        self.name, self.kind, self.w, self.l, self.ng = name, kind, w, l, ng
        self.d, self.g, self.s = d, g, s
        self.dummy = dummy
        self.gap = gap
        self.x = None
        self.own_well = False
        self.device = None

    @property
    def width(self):
        return self.ng * self.l + (self.ng - 1) * FINGER_SPACE + 0.68

    @property
    def finger(self):
        return self.w / self.ng

    @property
    def strips(self):
        return [snap(self.x + 0.15 + i * (self.l + FINGER_SPACE)) for i in range(self.ng + 1)]

    @property
    def strip_nets(self):
        return [self.s if i % 2 == 0 else self.d for i in range(self.ng + 1)]

    @property
    def gate_stub_x(self):
        finger = (self.ng - 1) // 2
        return snap(self.x + 0.34 + finger * (self.l + FINGER_SPACE) + self.l / 2)

    @property
    def diode(self):
        return not self.dummy and self.d == self.g


class Row:
    def __init__(self, name, kind, parts, array=None):
        self.name, self.kind, self.parts = name, kind, parts
        self.array = array
        self.rail = "vss" if kind == "nmos" else "vdd"
        self.y = None
        self.tracks = {}

    def place(self, x):
        for part in self.parts:
            if part.x is None:
                part.x = snap(x)
            x = part.x + part.width + part.gap

    def center(self, middle):
        span = sum(part.width + part.gap for part in self.parts) - self.parts[-1].gap
        self.place(middle - span / 2)

    def stubs(self):
        """(part, net, x, on gate) for every metal2 stub from this row up to its channel"""
        found = []
        for part in self.parts:
            if part.dummy:
                continue
            if not part.diode:
                found.append((part, part.g, part.gate_stub_x, True))
            for x, net in zip(part.strips, part.strip_nets):
                if net != self.rail or part.own_well:
                    found.append((part, net, x, False))
        return found


def dummy(kind, w, l):
    rail = "vss" if kind == "nmos" else "vdd"
    return Part("dummy", kind, w, l, d=rail, g=rail, s=rail, dummy=True)


def build_rows():
    ta = {"A": ("ta_diode", "ita"), "B": ("ta_copy", "copy_bottom")}
    ta_rows = []
    for index, pattern in enumerate(("AB", "BA")):
        parts = [dummy("nmos", 8, 30)]
        for key in pattern:
            name, drain = ta[key]
            parts.append(Part(name, "nmos", 8, 30, d=drain, g="ita", s="vss"))
        parts.append(dummy("nmos", 8, 30))
        ta_rows.append(Row(f"ta{index}", "nmos", parts, array="ita"))

    sink_rows = []
    for index in range(4):
        parts = [dummy("nmos", 6.5, 22)]
        for key in "TDT":
            name, drain = {"T": ("sink_tail", "pair_tail"), "D": ("sink_diode", "sink_drain")}[key]
            parts.append(Part(name, "nmos", 6.5, 22, d=drain, g="sink_gate", s="vss"))
        parts.append(dummy("nmos", 6.5, 22))
        sink_rows.append(Row(f"sink{index}", "nmos", parts, array="sink_gate"))

    clamp_high = Part("clamp_high", "pmos", 3, 0.45, d="vss", g="vmid", s="z")
    clamp_high.own_well = True
    bias_row = Row("bias", "nmos", [
        Part("limit_leg", "nmos", 2, 2, d="limit_gate", g="idv", s="vss"),
        Part("cascode_leg", "nmos", 2, 2, d="cascode_gate", g="idv", s="vss"),
        Part("bias_diode", "nmos", 4, 2, d="idv", g="idv", s="vss"),
        Part("tail_x", "nmos", 4, 2, d="tail_x", g="idv", s="vss"),
        Part("input_mid", "nmos", 4, 0.45, d="pre_a", g="vmid", s="tail_x"),
        Part("input_xs", "nmos", 4, 0.45, d="pre_b", g="xs", s="tail_x"),
        Part("tail_y", "nmos", 12, 2, ng=3, d="tail_y", g="idv", s="vss"),
        Part("input_y1", "nmos", 12, 0.45, ng=4, d="pre_a", g="y1", s="tail_y"),
        Part("input_y2", "nmos", 12, 0.45, ng=4, d="pre_b", g="y2", s="tail_y"),
        Part("tail_gain", "nmos", 12, 2, ng=3, d="gain_tail", g="idv", s="vss"),
        Part("gain_a", "nmos", 3, 0.45, d="load", g="pre_a", s="gain_tail"),
        Part("gain_b", "nmos", 3, 0.45, d="gain_out", g="pre_b", s="gain_tail"),
        Part("gain_clamp", "nmos", 1, 0.5, d="vdd", g="limit_gate", s="gain_out"),
        Part("sink_x", "nmos", 1, 2, d="x", g="idv", s="vss"),
        Part("clamp_low", "nmos", 3, 0.45, d="vdd", g="vmid", s="z"),
        Part("pair_z", "nmos", 6, 0.45, ng=2, d="vdd", g="z", s="pair_tail"),
        Part("pair_ref", "nmos", 6, 0.45, ng=2, d="om", g="vmid", s="pair_tail"),
        Part("sink_replica", "nmos", 3, 0.45, d="sink_gate", g="vmid", s="sink_drain"),
        Part("ta_copy_cascode", "nmos", 4, 1, d="source_gate", g="copy_gate", s="copy_bottom"),
        Part("copy_stack_top", "nmos", 1.25, 1, d="copy_gate", g="copy_gate", s="copy_stack"),
        Part("copy_stack_bottom", "nmos", 2, 4, d="copy_stack", g="copy_stack", s="vss"),
        Part("sink_z", "nmos", 6, 2, ng=2, d="z", g="idv", s="vss", gap=2 * WELL_CLEAR + TIE + PMOS_TIE_GAP + 0.4),
        clamp_high,
    ])

    load_row = Row("load", "pmos", [
        Part("cascode_diode", "pmos", 1, 4, d="cascode_gate", g="cascode_gate", s="vdd"),
        Part("source_ref_cascode", "pmos", 8, 1, ng=2, d="source_gate", g="cascode_gate", s="source_ref"),
        Part("source_out_cascode", "pmos", 8, 1, ng=2, d="om", g="cascode_gate", s="source_out"),
        Part("source_tail_cascode", "pmos", 8, 1, ng=2, d="sink_gate", g="cascode_gate", s="source_tail"),
        Part("copy_leg", "pmos", 2, 1, d="copy_gate", g="limit_gate", s="vdd"),
        Part("limit_diode", "pmos", 2, 1, d="limit_gate", g="limit_gate", s="vdd"),
        Part("limit_x", "pmos", 2, 1, d="x_limit", g="limit_gate", s="vdd"),
        Part("drive_x", "pmos", 0.5, 0.45, d="x", g="gain_out", s="x_limit"),
        Part("limit_z", "pmos", 12, 1, ng=3, d="z_limit", g="limit_gate", s="vdd"),
        Part("drive_z", "pmos", 3, 0.45, d="z", g="gain_out", s="z_limit"),
        Part("load_diode_limit", "pmos", 12, 1, ng=3, d="load_top", g="limit_gate", s="vdd"),
        Part("load_diode", "pmos", 3, 0.45, d="load", g="load", s="load_top"),
        Part("load_out", "pmos", 3, 0.45, d="gain_out", g="load", s="out_top"),
        Part("load_out_limit", "pmos", 12, 1, ng=3, d="out_top", g="limit_gate", s="vdd"),
        Part("pre_load_a", "pmos", 2, 1, d="pre_a", g="pre_a", s="vdd"),
        Part("pre_load_b", "pmos", 2, 1, d="pre_b", g="pre_b", s="vdd"),
    ])

    source = {"A": "source_ref", "B": "source_out", "C": "source_tail"}
    source_rows = []
    for index, pattern in enumerate(("ABCCBA", "CBAABC")):
        parts = [dummy("pmos", 5, 12)]
        parts += [Part(source[key], "pmos", 5, 12, d=source[key], g="source_gate", s="vdd") for key in pattern]
        parts.append(dummy("pmos", 5, 12))
        source_rows.append(Row(f"source{index}", "pmos", parts, array="source_gate"))

    rows = ta_rows + sink_rows + [bias_row, load_row] + source_rows
    for row in rows:
        if row.array:
            row.center(WIDTH / 2)
    bias_row.place(NMOS_LEFT)
    load_row.place(PMOS_LEFT)
    return rows


# metal3 tracks of each channel from the row up, with the nets that share a level side by side
TRACKS = {
    "ta0": [["ita"], ["copy_bottom"]],
    "ta1": [["ita"], ["copy_bottom"]],
    "sink0": [["sink_gate"], ["pair_tail"], ["sink_drain"]],
    "sink1": [["sink_gate"], ["pair_tail"], ["sink_drain"]],
    "sink2": [["sink_gate"], ["pair_tail"], ["sink_drain"]],
    "sink3": [["sink_gate"], ["pair_tail"], ["sink_drain"]],
    "bias": [["idv", "vss"], ["limit_gate", "x", "z"], ["cascode_gate", "tail_x", "pre_b", "vdd", "om", "sink_drain"],
             ["vmid"], ["pre_a", "pair_tail", "sink_gate", "copy_bottom", "copy_stack"],
             ["xs", "tail_y", "gain_tail", "source_gate"], ["y1", "y2", "load", "copy_gate"], ["gain_out"]],
    "load": [["cascode_gate", "sink_gate"], ["source_ref"], ["source_gate"], ["source_out"], ["om"], ["source_tail"],
             ["limit_gate"], ["copy_gate"], ["x_limit", "x"], ["gain_out"], ["pre_a"], ["z_limit", "z"], ["pre_b"],
             ["load_top", "load"], ["out_top"]],
    "source0": [["source_gate"], ["source_ref"], ["source_out"], ["source_tail"]],
    "source1": [["source_gate"], ["source_tail"], ["source_out"], ["source_ref"]],
}

# metal4 lines: net, lowest and highest channel (10 is the top of the cell), x, and whether it is a port line
# the array gate lines sit on the centre line x = 64.5 or next to it, so they stay symmetric over their arrays
VERTICALS = [
    ("vss", 10, 10, 38.75, True),
    ("vss", 10, 10, 90.25, True),
    ("vdd", 6, 10, 57.75, True),
    ("vdd", 6, 10, 58.75, True),
    ("ita", 0, 10, 64.5, True),
    ("idv", 6, 10, 24.25, True),
    ("vmid", 6, 10, 62.5, True),
    ("z", 6, 10, 59.75, True),
    ("x", 6, 10, 55.5, True),
    ("om", 6, 10, 63.5, True),
    ("y1", 6, 10, 30.25, True),
    ("y2", 6, 10, 35.0, True),
    ("xs", 6, 10, 19.0, True),
    ("cascode_gate", 6, 7, 10.0, False),
    ("copy_bottom", 0, 6, 67.0, False),
    ("copy_gate", 6, 7, 67.75, False),
    ("gain_out", 6, 7, 47.5, False),
    ("limit_gate", 6, 7, 33.75, False),
    ("load", 6, 7, 47.0, False),
    ("pair_tail", 2, 6, 62.0, False),
    ("pre_a", 6, 7, 31.5, False),
    ("pre_b", 6, 7, 36.25, False),
    ("sink_drain", 2, 6, 75.75, False),
    ("sink_gate", 2, 7, 65.0, False),
    ("source_gate", 6, 9, 64.0, False),
    ("source_out", 7, 9, 50.25, False),
    ("source_ref", 7, 9, 63.0, False),
    ("source_tail", 7, 9, 65.5, False),
]


def track_levels(row, intervals):
    """the row's track table, checked against the nets that its channel holds"""
    levels = TRACKS[row.name]
    level_of = {net: level for level, nets in enumerate(levels) for net in nets}
    assert sorted(level_of) == sorted(net for _, _, net in intervals), row.name
    for level in range(len(levels)):
        spans = sorted((left, right) for left, right, net in intervals if level_of[net] == level)
        assert all(a[1] + 0.4 <= b[0] for a, b in zip(spans, spans[1:])), (row.name, level)
    return level_of, len(levels)


def draw(layout):
    block = Block(layout, "dvccta")
    rows = build_rows()

    # channel contents
    channels = []
    for row in rows:
        nets = {}
        for _, net, x, _ in row.stubs():
            nets.setdefault(net, []).append(x)
        if row.array and row.array in nets:
            ends = [part.gate_stub_x for part in (row.parts[0], row.parts[-1])]
            nets[row.array] += ends
        if "vss" in nets:
            nets["vss"].append(drop_x(nets["vss"]))
        channels.append(nets)

    for net, low, high, x, port in VERTICALS:
        for index in range(low, min(high, len(rows) - 1) + 1):
            if net in channels[index]:
                channels[index][net].append(x)

    levels = []
    for row, nets in zip(rows, channels):
        intervals = []
        for net, xs in nets.items():
            left, right = min(xs) - PAD, max(xs) + PAD
            if right - left < 0.8:
                left, right = (left + right) / 2 - 0.4, (left + right) / 2 + 0.4
            intervals.append((left, right, net))
        levels.append((track_levels(row, intervals), intervals))

    # vertical placement
    ring_bottom = (EDGE, EDGE + RING)
    p_strips, n_strips = [], []
    well_bottom = None
    previous = None
    last_track = None
    for row, ((level_of, count), _) in zip(rows, levels):
        if previous is None:
            row.tie = ring_bottom
            row.y = ring_bottom[1] + NMOS_TIE_GAP
        elif row.kind == "nmos":
            row.tie = (last_track + TRACK_END, last_track + TRACK_END + TIE)
            p_strips.append((row, row.tie))
            row.y = row.tie[1] + NMOS_TIE_GAP
        else:
            bottom = last_track + TRACK_END
            if previous.kind == "nmos":
                well_bottom = bottom
                bottom += WELL_CLEAR
            row.tie = (bottom, bottom + TIE)
            n_strips.append(row.tie)
            row.y = row.tie[1] + PMOS_TIE_GAP
        row.y = snap(row.y)
        row.top = row.y + max(part.finger + 0.48 for part in row.parts)
        first = snap(row.top + TRACK_START)
        row.tracks = {net: first + level * PITCH for net, level in level_of.items()}
        last_track = first + (count - 1) * PITCH
        previous = row
    n_top = (last_track + TRACK_END, last_track + TRACK_END + TIE)
    well_top = n_top[1] + WELL_CLEAR
    ring_top = (well_top + WELL_CLEAR, well_top + WELL_CLEAR + 1.0)
    top = snap(ring_top[1] + EDGE)
    for row in rows:
        for part in row.parts:
            if part.own_well:
                assert well_box(part, row)[3] + WELL_SPACE <= well_bottom

    # devices
    for row in rows:
        for part in row.parts:
            draw_part(block, row, part)

    # guard ring, substrate strips and the wells
    tie(block, "p", (EDGE, ring_bottom[0], WIDTH - EDGE, ring_bottom[1]))
    tie(block, "p", (EDGE, ring_top[0], WIDTH - EDGE, ring_top[1]))
    for x1 in (EDGE, WIDTH - EDGE - RING):
        tie(block, "p", (x1, ring_bottom[1], x1 + RING, ring_top[0]),
            (x1, ring_bottom[1] + 0.3, x1 + RING, ring_top[0] - 0.3))
    for row, (y1, y2) in p_strips:
        right = WIDTH - EDGE - RING / 2
        for part in row.parts:
            if part.own_well:
                right = well_box(part, row)[0] - WELL_CLEAR
        tie(block, "p", (RING_X, y1, right, y2), (EDGE + RING + 0.3, y1, min(right, WIDTH - EDGE - RING - 0.3), y2))
    block.rect("nwell", WELL_LEFT, well_bottom, WELL_RIGHT, well_top)
    n_bottom = n_strips[0]
    tie(block, "n", (NTIE_LEFT, n_bottom[0], NTIE_RIGHT, n_bottom[1]))
    tie(block, "n", (NTIE_LEFT, n_top[0], NTIE_RIGHT, n_top[1]))
    for x1 in (NTIE_LEFT, NTIE_RIGHT - TIE):
        tie(block, "n", (x1, n_bottom[1], x1 + TIE, n_top[0]), (x1, n_bottom[1] + 0.3, x1 + TIE, n_top[0] - 0.3))
    for y1, y2 in n_strips[1:]:
        tie(block, "n", (NTIE_LEFT + TIE / 2, y1, NTIE_RIGHT - TIE / 2, y2), (NTIE_LEFT + TIE + 0.3, y1, NTIE_RIGHT - TIE - 0.3, y2))
    block.rect("tgo", 0, 0, WIDTH, top)

    # stubs and tracks
    for row, nets, (_, intervals) in zip(rows, channels, levels):
        for part, net, x, on_gate in row.stubs():
            block.stub(x, part.device.gate_y if on_gate else part.device.strip_top, row.tracks[net])

        # tracks as tall as the via pads, so two pads of one net close together leave no notch
        for left, right, net in intervals:
            block.track(row.tracks[net], left, right, width=VIA + 2 * VIA_ENCLOSURE)
        if "vss" in row.tracks:
            block.stub(drop_x(nets["vss"]), row.tracks["vss"] - 0.6, row.tracks["vss"])

    # metal4 verticals and ports
    ports = {}
    for net, low, high, x, port in VERTICALS:
        hits = [rows[index].tracks[net] for index in range(low, min(high, len(rows) - 1) + 1)
                if net in rows[index].tracks]
        for y in hits:
            block.via("m4", x, y)
        if net == "vdd":
            stack(block, x, (n_top[0] + n_top[1]) / 2)
        if net == "vss":
            y = (ring_top[0] + ring_top[1]) / 2 - 0.1
            stack(block, x, y)
            hits = [y - 0.3]
        bottom = min(hits) - PAD - VIA_ENCLOSURE
        if port:
            block.rect("m4", x - 0.1, bottom, x + 0.1, top)
            ports.setdefault(net, []).append(x)
        else:
            block.rect("m4", x - 0.1, bottom, x + 0.1, max(hits) + PAD + VIA_ENCLOSURE)
    return block, ports, top


def drop_x(points):
    """the side of the guard ring nearer to a channel's vss stubs"""
    return RING_X if min(points) < WIDTH / 2 else WIDTH - RING_X


def draw_part(block, row, part):
    device = part.device = block.mos(part.kind, part.w, part.l, part.x, row.y, part.ng)
    assert device.strips == part.strips, part.name
    x1, y1, x2, y2 = device.gate_box
    strip_end = row.y + part.finger - 0.01

    # dummies short every terminal to the rail, diodes tie their drains to the gate pad
    if part.dummy:
        for x in part.strips:
            block.rect("m1", x - HALF_STRIP, strip_end, x + HALF_STRIP, y2)
        block.rect("m1", part.strips[0] - HALF_STRIP, y1, part.strips[-1] + HALF_STRIP, y2)
    elif part.diode:
        for x in part.strips[1::2]:
            block.rect("m1", x - HALF_STRIP, strip_end, x + HALF_STRIP, y2)
            block.rect("m1", min(x1, x - HALF_STRIP), y1, max(x2, x + HALF_STRIP), y2)

    if part.own_well:
        draw_own_well(block, row, part)
        return

    # terminals on the row's rail drop to the tie strip below
    for x, net in zip(part.strips, part.strip_nets):
        if net == row.rail:
            block.rect("m1", x - HALF_STRIP, row.tie[1] - 0.1, x + HALF_STRIP, row.y + 0.05)


def well_box(part, row):
    tie_left = part.x - PMOS_TIE_GAP - TIE
    return (tie_left - WELL_CLEAR, row.y - WELL_CLEAR, part.x + part.width + WELL_CLEAR,
            row.y + part.finger + WELL_CLEAR)


def draw_own_well(block, row, part):
    """the high clamp keeps its bulk on its source, so it sits in a well of its own with its own tie"""
    tie_left = part.x - PMOS_TIE_GAP - TIE
    tie(block, "n", (tie_left, row.y, tie_left + TIE, row.y + part.finger))
    block.rect("m1", tie_left + TIE - 0.05, row.y + 0.2, part.strips[0] + HALF_STRIP, row.y + part.finger / 2)
    block.rect("nwell", *well_box(part, row))


def tie(block, kind, box, contacts=None):
    """tie strip with contacts inside contacts (default the strip), so abutting strips keep their cuts apart"""
    x1, y1, x2, y2 = (snap(value) for value in box)
    block.rect("activ", x1, y1, x2, y2)
    if kind == "p":
        block.rect("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    block.rect("m1", x1, y1, x2, y2)
    block.contacts(*(contacts or (x1, y1, x2, y2)))


def stack(block, x, y):
    """metal1 to metal4 on one spot, with metal2 and metal3 pads large enough for the area rule"""
    for upper in ("m2", "m3", "m4"):
        block.via(upper, x, y)
    for metal in ("m2", "m3"):
        block.rect(metal, x - 0.15, y - 0.3, x + 0.15, y + 0.3)

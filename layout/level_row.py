import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from draw import VIA, Block, WIRE, riser, row_mos  # noqa: E402

# heights shared by level_up and level_down, which abut in one row
HEIGHT = 15.7
VSS_RAIL = (0.0, 0.75)
VSS_TIE = (0.3, 0.6)
VDDL_RAIL = (8.5, 9.1)
VDDL_TIE = (8.65, 8.95)
VDDL_WELL = (5.3, 9.6)
VDD_RAIL = (14.6, HEIGHT)
VDD_TIE = (14.75, 15.05)
VDD_WELL = (11.45, HEIGHT)

# the n row has its gate pads above, both p rows below, each facing a channel of metal1 tracks
BANDS = {
    "n": {"y": 1.3, "side": 1, "rail": "vss", "rail_edge": VSS_RAIL[1]},
    "l": {"y": 6.0, "side": -1, "rail": "vddl", "rail_edge": VDDL_RAIL[0]},
    "d": {"y": 12.1, "side": -1, "rail": "vdd", "rail_edge": VDD_RAIL[0]},
}
TRACKS = {1: (4.15, 4.65, 5.15), 2: (9.5, 10.0, 10.5, 11.0)}

# n ties stay 0.62 inside the well, as thick oxide asks, so the well can end at the cell's sides
WELL_TIE_INSET = 0.7
SUBSTRATE_TIE_INSET = 0.3
# thin-oxide islands keep 0.42 round their active; TGO.b needs 0.27 and TGO.d 0.34 at the gates
ISLAND_MARGIN = 0.42
PAD = VIA / 2 + 0.01
HALF_STRIP = 0.08
PIN_PAD = 0.45
# pSD gaps under pSD.b between neighbouring p devices are filled
PSD_GAP = 0.31


class Shifter:
    def __init__(self, layout, name, width):
        self.block = Block(layout, name)
        self.width = width
        self.devices = {}
        self.tracks = {}
        self.islands = []

    def device(self, name, band, kind, w, l, x, nets, gate, ng=1, thick=True, gate_x=None):
        row = BANDS[band]
        device = row_mos(self.block, kind, w, l, x, row["y"], ng=ng, thick=thick, side=row["side"], gate_x=gate_x)
        device.band, device.nets, device.gate = band, nets, gate
        device.via_x = gate_x if gate_x is not None else device.gate_x
        assert len(nets) == ng + 1, name
        self.devices[name] = device

        # strips on the row's rail run straight to it in metal1
        finger = w / ng
        top = row["y"] + finger
        # the others get a via pad long enough for M1.d on the narrowest fingers
        for strip, net in zip(device.strips, nets):
            if net == row["rail"]:
                if row["side"] > 0:
                    self.block.rect("m1", strip - HALF_STRIP, row["rail_edge"], strip + HALF_STRIP, row["y"])
                else:
                    self.block.rect("m1", strip - HALF_STRIP, top, strip + HALF_STRIP, row["rail_edge"])
            elif row["side"] > 0:
                self.block.rect("m1", strip - PAD, top - PIN_PAD, strip + PAD, top)
            else:
                self.block.rect("m1", strip - PAD, row["y"], strip + PAD, row["y"] + PIN_PAD)
        if not thick:
            self.islands.append((x, row["y"], x + ng * l + (ng - 1) * 0.38 + 0.68, top))
        return device

    def pin(self, name, terminal):
        """the via1 centre of a device's gate ("g") or of one of its strips, at the end facing its channel"""
        device = self.devices[name]
        if terminal == "g":
            return device.via_x, device.gate_y, device.gate
        x = device.strips[terminal]
        net = device.nets[terminal]
        if BANDS[device.band]["side"] > 0:
            return x, device.strip_top, net
        return x, device.strip_bottom, net

    def wire(self, net, x, pins=(), tracks=(), edge=None):
        """a metal2 riser at x joining pins, channel tracks and a cell edge"""
        ys = []
        for name, terminal in pins:
            pin_x, pin_y, pin_net = self.pin(name, terminal)
            assert abs(pin_x - x) < 1e-6 and pin_net == net, (net, name, terminal)
            ys.append(pin_y)
        for channel, level in tracks:
            y = TRACKS[channel][level]
            ys.append(y)
            self.tracks.setdefault((channel, level, net), []).append(x)
        ends = list(ys)
        if edge == "bottom":
            ends.append(0.0)
        elif edge == "top":
            ends.append(HEIGHT)
        riser(self.block, x, min(ends), max(ends), vias=ys)
        if edge:
            self.block.label(net, "m2", x, WIRE / 2 if edge == "bottom" else HEIGHT - WIRE / 2, size=WIRE)

    def finish(self):
        block, width = self.block, self.width

        # channel tracks, with no two nets on one level
        spans = {}
        for (channel, level, net), xs in self.tracks.items():
            left, right = min(xs) - PAD, max(xs) + PAD
            block.track(TRACKS[channel][level], left, right, layer="m1")
            spans.setdefault((channel, level), []).append((left, right, net))
        for key, found in spans.items():
            found.sort()
            assert all(a[1] + 0.29 <= b[0] for a, b in zip(found, found[1:])), key

        # rails, ties and wells
        block.rect("m1", 0, VSS_RAIL[0], width, VSS_RAIL[1])
        block.tie("p", SUBSTRATE_TIE_INSET, VSS_TIE[0], width - SUBSTRATE_TIE_INSET, VSS_TIE[1])
        for rail, tie, well in ((VDDL_RAIL, VDDL_TIE, VDDL_WELL), (VDD_RAIL, VDD_TIE, VDD_WELL)):
            block.rect("m1", 0, rail[0], width, rail[1])
            block.tie("n", WELL_TIE_INSET, tie[0], width - WELL_TIE_INSET, tie[1])
            block.rect("nwell", 0, well[0], width, well[1])

        # thick oxide everywhere but the thin devices' islands
        oxide = db.Region(block.box(0, 0, width, HEIGHT))
        for x1, y1, x2, y2 in self.islands:
            oxide -= db.Region(block.box(x1 - ISLAND_MARGIN, y1 - ISLAND_MARGIN,
                                         x2 + ISLAND_MARGIN, y2 + ISLAND_MARGIN))
        block.cell.shapes(block.layers["tgo"]).insert(oxide)

        psd_layer = block.layout.layer(14, 0)
        psd = db.Region(block.cell.begin_shapes_rec(psd_layer)).merged()
        grow = round(PSD_GAP / 2 / block.layout.dbu)
        block.cell.shapes(psd_layer).insert(psd.sized(grow).sized(-grow) - psd)

        block.label("vss", "m1", width / 2, sum(VSS_RAIL) / 2, size=0.4)
        block.label("vddl", "m1", width / 2, sum(VDDL_RAIL) / 2, size=0.4)
        block.label("vdd", "m1", width / 2, sum(VDD_RAIL) / 2, size=0.4)
        return block

#!/usr/bin/env python3
import argparse
import atexit
import os
import shutil
import sys
import tempfile

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db

# the kit's pcell library writes and deletes one fixed file name in the temporary folder while it loads, so
# layout builds that run at once would remove each other's file; each build gets a folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}
GRID = 0.005

# wire widths and the cut stacks between metals
WIRE = 0.2
VIA = 0.19
VIA_ENCLOSURE = 0.05
CONTACT = 0.16
CONTACT_PITCH = 0.36


def snap(value):
    return round(value / GRID) * GRID


class Device:
    def __init__(self, kind, w, l, ng, x, y, strips, gate_box):
        self.kind, self.w, self.l, self.ng, self.x, self.y = kind, w, l, ng, x, y
        self.strips = strips
        self.gate_box = gate_box

    # even strips are sources, odd strips drains, as the pcell draws them
    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]

    @property
    def gate_x(self):
        return (self.gate_box[0] + self.gate_box[2]) / 2

    @property
    def gate_y(self):
        return (self.gate_box[1] + self.gate_box[3]) / 2

    # via1 centres at either end of a source or drain strip
    @property
    def strip_top(self):
        return self.y + self.w / self.ng - VIA / 2 - VIA_ENCLOSURE

    @property
    def strip_bottom(self):
        return self.y + VIA / 2 + VIA_ENCLOSURE


class Block:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.pins = {key: layout.layer(*value) for key, value in PIN.items()}
        self.texts = {key: layout.layer(*value) for key, value in TEXT.items()}

    def box(self, x1, y1, x2, y2):
        dbu = self.layout.dbu
        return db.Box(round(snap(min(x1, x2)) / dbu), round(snap(min(y1, y2)) / dbu),
                      round(snap(max(x1, x2)) / dbu), round(snap(max(y1, y2)) / dbu))

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(self.box(x1, y1, x2, y2))

    def place(self, cell, x, y):
        dbu = self.layout.dbu
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(round(snap(x) / dbu), round(snap(y) / dbu))))

    # transistors

    def mos(self, kind, w, l, x, y, ng=1):
        """places a pcell with its active's lower left at (x, y); a poly pad over the fingers above the
        active carries the gate contacts"""
        name = {"nmos": "nmosHV", "pmos": "pmosHV"}[kind]
        cell = self.layout.create_cell(name, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        self.place(cell, x, y)
        finger = w / ng
        pitch = l + 0.38 if ng > 1 else 0.0
        strips = [snap(x + 0.15 + i * (l + 0.38)) for i in range(ng + 1)]
        poly_left, poly_right = x + 0.34, x + 0.34 + (ng - 1) * pitch + l

        # gate pad, 0.18 clear of the source and drain strips' metal and tall enough for a via1 pad
        contact_bottom = y + finger + 0.25
        self.rect("poly", poly_left, y + finger + 0.1, poly_right, contact_bottom + CONTACT + 0.07)
        count = max(1, int((poly_right - poly_left - 0.14 - CONTACT) // CONTACT_PITCH) + 1)
        span = (count - 1) * CONTACT_PITCH + CONTACT
        start = (poly_left + poly_right - span) / 2
        for i in range(count):
            cx = start + i * CONTACT_PITCH
            self.rect("cont", cx, contact_bottom, cx + CONTACT, contact_bottom + CONTACT)
        gate_box = (min(start - 0.05, poly_left), contact_bottom - 0.07,
                    max(start + span + 0.05, poly_right), contact_bottom + CONTACT + 0.07)
        self.rect("m1", *gate_box)
        return Device(kind, w, l, ng, x, y, strips, gate_box)

    # cuts

    def via(self, upper, x, y):
        """a cut from the metal below upper to upper, centred at (x, y), with both metals' pads"""
        lower = {"m2": "m1", "m3": "m2", "m4": "m3"}[upper]
        cut = {"m2": "via1", "m3": "via2", "m4": "via3"}[upper]
        half = VIA / 2
        self.rect(cut, x - half, y - half, x + half, y + half)
        for metal in (lower, upper):
            self.rect(metal, x - half - 0.01, y - half - VIA_ENCLOSURE, x + half + 0.01, y + half + VIA_ENCLOSURE)

    def stub(self, x, y_from, y_to):
        """metal2 from a via1 on a metal1 strip or pad at (x, y_from) to a via2 on a metal3 track at y_to"""
        self.via("m2", x, y_from)
        self.rect("m2", x - WIRE / 2, min(y_from, y_to) - VIA_ENCLOSURE - VIA / 2,
                  x + WIRE / 2, max(y_from, y_to) + VIA_ENCLOSURE + VIA / 2)
        self.via("m3", x, y_to)

    def track(self, y, x1, x2, layer="m3", width=WIRE):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    # wells and ties

    def tie(self, kind, x1, y1, x2, y2):
        """a substrate (p) or well (n) tie strip with its contacts and metal1"""
        self.rect("activ", x1, y1, x2, y2)
        if kind == "p":
            self.rect("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.contacts(x1, y1, x2, y2)
        self.rect("m1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)

    def contacts(self, x1, y1, x2, y2):
        """as many contacts as fit in the box with 0.07 um all round, centred"""
        nx = max(1, int((x2 - x1 - 0.14 - CONTACT) // CONTACT_PITCH) + 1)
        ny = max(1, int((y2 - y1 - 0.14 - CONTACT) // CONTACT_PITCH) + 1)
        sx = (x1 + x2 - ((nx - 1) * CONTACT_PITCH + CONTACT)) / 2
        sy = (y1 + y2 - ((ny - 1) * CONTACT_PITCH + CONTACT)) / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = sx + i * CONTACT_PITCH, sy + j * CONTACT_PITCH
                self.rect("cont", cx, cy, cx + CONTACT, cy + CONTACT)

    def label(self, net, layer, x, y, size=0.4):
        """a port: a pin shape and its text over drawn metal of this cell"""
        box = self.box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.cell.shapes(self.layers[layer]).insert(box)
        self.cell.shapes(self.pins[layer]).insert(box)
        dbu = self.layout.dbu
        self.cell.shapes(self.texts[layer]).insert(db.Text(net, db.Trans(round(snap(x) / dbu), round(snap(y) / dbu))))


def new_layout():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


# resistors and the capacitor plates

PLATES = {"m5": (67, 0), "tm1": (126, 0)}
PLATE_PINS = {"m5": (67, 2), "tm1": (126, 2)}
PLATE_TEXTS = {"m5": (67, 25), "tm1": (126, 25)}


def resistor(block, kind, w, l, x, y):
    """a straight rppd or rhigh pcell with its body's lower left at (x, y)"""
    cell = block.layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u"})
    block.place(cell, x, y)
    return cell


def plate(block, layer, x1, y1, x2, y2):
    block.cell.shapes(block.layout.layer(*PLATES[layer])).insert(block.box(x1, y1, x2, y2))


def plate_label(block, net, layer, x, y, size=1.0):
    """a port on metal5 or topmetal1, as Block.label does on the lower metals"""
    box = block.box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    block.cell.shapes(block.layout.layer(*PLATES[layer])).insert(box)
    block.cell.shapes(block.layout.layer(*PLATE_PINS[layer])).insert(box)
    dbu = block.layout.dbu
    text = db.Text(net, db.Trans(round(snap(x) / dbu), round(snap(y) / dbu)))
    block.cell.shapes(block.layout.layer(*PLATE_TEXTS[layer])).insert(text)


# rows of bare pcells joined by a gate bar of their own

def bare_mos(block, kind, w, l, x, y, ng=1):
    """a pcell with its active's lower left at (x, y) and no gate pad; returns the centres of its strips"""
    name = {"nmos": "nmosHV", "pmos": "pmosHV"}[kind]
    cell = block.layout.create_cell(name, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
    block.place(cell, x, y)
    return [snap(x + 0.15 + i * (l + 0.38)) for i in range(ng + 1)]


def gate_bar(block, x1, x2, edge, side, spans):
    """poly and metal1 along the gate ends beside the active edge at y = edge, above it for side 1 and below
    it for side -1, with contacts over each (left, right) poly span; returns the metal1 box"""
    def band(near, far):
        return sorted((edge + side * near, edge + side * far))

    block.rect("poly", x1, band(0.1, 0.48)[0], x2, band(0.1, 0.48)[1])
    bottom, top = band(0.25, 0.25 + CONTACT)
    for left, right in spans:
        count = max(1, min(4, int((right - left - 0.14 - CONTACT) // CONTACT_PITCH) + 1))
        start = (left + right - (count - 1) * CONTACT_PITCH - CONTACT) / 2
        for i in range(count):
            cx = start + i * CONTACT_PITCH
            block.rect("cont", cx, bottom, cx + CONTACT, top)
    y1, y2 = band(0.18, 0.48)
    block.rect("m1", x1, y1, x2, y2)
    return x1, y1, x2, y2


# output

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                   "sg13g2.lyp")


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 600)


def save(layout, gds, png=None):
    """the GDS, and its picture where png names one"""
    os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
    layout.write(gds)
    if png:
        picture(gds, png)


def command(builders):
    """the command line of a layout script, CELL GDS [--png PNG], for the cells that builders draws"""
    parser = argparse.ArgumentParser()
    parser.add_argument("cell", choices=sorted(builders))
    parser.add_argument("gds")
    parser.add_argument("--png")
    args = parser.parse_args()

    layout = new_layout()
    builders[args.cell](layout)
    save(layout, args.gds, args.png)


# thin and thick devices with the gate pad on either side

PCELLS = {("nmos", True): "nmosHV", ("pmos", True): "pmosHV", ("nmos", False): "nmos", ("pmos", False): "pmos"}


def row_mos(block, kind, w, l, x, y, ng=1, thick=True, side=1, gate_x=None):
    """a pcell with its active's lower left at (x, y) and a contacted poly pad across its gates, above the
    active for side 1 and below it for side -1; the pad reaches out to gate_x where a via1 is meant to land"""
    cell = block.layout.create_cell(PCELLS[kind, thick], "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
    block.place(cell, x, y)
    finger = w / ng
    strips = [snap(x + 0.15 + i * (l + 0.38)) for i in range(ng + 1)]
    poly_left, poly_right = x + 0.34, x + 0.34 + (ng - 1) * (l + 0.38) + l
    if gate_x is None:
        gate_x = (poly_left + poly_right) / 2
    left = min(poly_left, gate_x - VIA / 2 - 0.01)
    right = max(poly_right, gate_x + VIA / 2 + 0.01)
    if right - left < CONTACT + 0.14:
        middle = (left + right) / 2
        left, right = middle - CONTACT / 2 - 0.07, middle + CONTACT / 2 + 0.07

    edge = y + finger if side > 0 else y

    def band(near, far):
        return sorted((edge + side * near, edge + side * far))

    block.rect("poly", left, band(0.1, 0.48)[0], right, band(0.1, 0.48)[1])
    bottom, top = band(0.25, 0.25 + CONTACT)
    count = max(1, int((right - left - 0.14 - CONTACT) // CONTACT_PITCH) + 1)
    start = (left + right - (count - 1) * CONTACT_PITCH - CONTACT) / 2
    for i in range(count):
        # snapped before the width is added, so that rounding never leaves a 0.165 um cut, which is a bar
        cx = snap(start + i * CONTACT_PITCH)
        block.rect("cont", cx, bottom, cx + CONTACT, top)
    y1, y2 = band(0.18, 0.48)
    block.rect("m1", left, y1, right, y2)
    return Device(kind, w, l, ng, x, y, strips, (left, y1, right, y2))


def riser(block, x, y1, y2, vias=()):
    """a vertical metal2 wire from y1 to y2 with a via1 at each of vias"""
    block.rect("m2", x - WIRE / 2, min(y1, y2), x + WIRE / 2, max(y1, y2))
    for y in vias:
        block.via("m2", x, y)

#!/usr/bin/env python3
import argparse
import os
import sys
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402
from draw import new_layout, save, snap  # noqa: E402

# metals and the cuts between neighbours, bottom up
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
METAL = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126}
CUT = {"m1": 19, "m2": 29, "m3": 49, "m4": 66, "m5": 125}
DRAWING, PIN, TEXT = 0, 2, 25

# cut size, pitch in arrays, and the metal beyond the cut on either side
CUT_SIZE = {"m1": 0.19, "m2": 0.19, "m3": 0.19, "m4": 0.19, "m5": 0.42}
CUT_PITCH = {"m1": 0.5, "m2": 0.5, "m3": 0.5, "m4": 0.5, "m5": 0.84}
BELOW = {"m1": 0.05, "m2": 0.05, "m3": 0.05, "m4": 0.05, "m5": 0.1}
ABOVE = {"m1": 0.05, "m2": 0.05, "m3": 0.05, "m4": 0.05, "m5": 0.42}
# a pad that no wire continues must hold the smallest metal area (0.144 um2 on Metal2 to 5)
LONE_PAD = 0.4
MIN_WIDTH = {"tm1": 1.64}

SIGNAL = 0.2
STRAP = 1.0
PITCH = 0.6
PIN_LENGTH = 1.0

# top ports in the subcircuit's order: LEF direction and use, and the macro edge that carries each
PORTS = [
    ("vdd", "INOUT", "POWER", "left"),
    ("vss", "INOUT", "GROUND", "left"),
    ("vddl", "INOUT", "POWER", "right"),
    ("ibias", "INPUT", "ANALOG", "left"),
    ("vmid", "INPUT", "ANALOG", "left"),
    ("ifm", "INPUT", "ANALOG", "left"),
    ("trim5", "INPUT", "SIGNAL", "right"),
    ("trim4", "INPUT", "SIGNAL", "right"),
    ("trim3", "INPUT", "SIGNAL", "right"),
    ("trim2", "INPUT", "SIGNAL", "right"),
    ("trim1", "INPUT", "SIGNAL", "right"),
    ("trim0", "INPUT", "SIGNAL", "right"),
    ("fm", "INPUT", "SIGNAL", "right"),
    ("clk", "OUTPUT", "SIGNAL", "right"),
]

# level shifters from left to right: instance, input, outputs (y, yb) or output
SHIFTERS = [("xup_fm", "fm", ("fm_select", "fm_dump"))] + \
    [(f"xup{bit}", f"trim{bit}", (f"t{bit}", f"t{bit}b")) for bit in range(6)]
DOWN = ("xdown", "q", "clk")

# floorplan, um
CORE_X = 24.0
CORE_Y = 2.0
DAC_X = 3.0
BAND_GAP = 1.0
FM_GAP = 4.4
ROW_GAP = 3.0
CHANNEL_A_START = 1.6
CHANNEL_B_GAP = 1.2
DAC_GAP = 2.4
RIGHT_MARGIN = 2.6

# left channel columns on metal4, left to right; i1 and i2 between vss shields, ib1 and ib2 beside them
SHIELD_LEFT, I1_X, I2_X, SHIELD_MIDDLE, IB1_X, IB2_X, SHIELD_RIGHT, VMID_X = 3.6, 4.3, 5.0, 5.7, 7.1, 7.8, 8.5, 9.5
VDD_TRUNK = (0.3, 1.7)

# bias lines: dac pin, core port, column, and the jog below the dac's edge where the column is not under the pin;
# ib1 and ib2 step right to make room for the shield beside i2
BIAS_LINES = [
    ("i1", "i1", I1_X, None),
    ("i2", "i2", I2_X, None),
    ("ib1", "ib1", IB1_X, 1.4),
    ("ib2", "ib2", IB2_X, 0.6),
]
VC_DROP_X = 21.7
VC_LEAD = 2.0

# the gap right of the capacitor: vss and vdd columns for the decoupling cells, then the fm steering lines,
# all on metal4, at these offsets from the capacitor's edge
VSS_COLUMN, VDD_COLUMN, SELECT_COLUMN, DUMP_COLUMN = 1.0, 1.8, 2.6, 3.4

# decoupling cells, their left ends over the steering lines
DECAP_OFFSET = 2.4
DECAP_GAP = 1.5
DECAP_TOP = 0.6
DECAP_GATE_X = 2.0


@dataclass
class Route:
    """one net's straight segments, each point (layer, x, y); two points at one place on different layers
    are joined by a stack of cuts"""
    net: str
    width: float
    points: list


class Placed:
    """a block read from its own GDS, copied into the top layout and placed by a transformation"""

    def __init__(self, top, path, name, trans, copies):
        # one copy of each GDS serves every instance of it
        if path not in copies:
            source = db.Layout()
            source.read(path)
            if source.cell(name) is None:
                raise SystemExit(f"aboard_tick: no cell {name} in {path}")
            copy = top.create_cell(name)
            copy.copy_tree(source.cell(name))
            copies[path] = (source, copy)
        source, copy = copies[path]
        cell = source.cell(name)
        self.copy, self.trans = copy, trans
        self.source, self.cell = source, cell
        self.box = trans * cell.dbbox()
        self.labels = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            if info.datatype != TEXT:
                continue
            metal = next((key for key, value in METAL.items() if value == info.layer), None)
            for shape in cell.shapes(index).each():
                if shape.is_text() and metal:
                    point = trans * shape.dtext.trans.disp.to_p()
                    self.labels.setdefault(shape.text_string, []).append((metal, point))

    def port(self, net):
        if net not in self.labels:
            raise SystemExit(f"aboard_tick: {self.cell.name} has no label {net}")
        return self.labels[net][0][1]

    def strip(self, net, side):
        """the straight run of the labelled metal shape along its own bottom, top, left or right edge"""
        metal, point = self.labels[net][0]
        dbu = self.source.dbu
        region = db.Region(self.cell.begin_shapes_rec(self.source.layer(METAL[metal], DRAWING))).merged()
        local = self.trans.inverted() * point
        probe = db.Region(db.DBox(local.x - 0.01, local.y - 0.01, local.x + 0.01, local.y + 0.01).to_itype(dbu))
        shape = region.interacting(probe)
        box = shape.bbox().to_dtype(dbu)
        middle = box.center()

        # the run's thickness is read where the edge is crossed at its middle
        if side in ("bottom", "top"):
            window = db.DBox(middle.x - 0.01, box.bottom, middle.x + 0.01, box.top)
        else:
            window = db.DBox(box.left, middle.y - 0.01, box.right, middle.y + 0.01)
        pieces = sorted((shape & db.Region(window.to_itype(dbu))).merged().each(),
                        key=lambda polygon: polygon.bbox().center().y if side in ("bottom", "top")
                        else polygon.bbox().center().x)
        if not pieces:
            raise SystemExit(f"aboard_tick: no {side} run of {net} in {self.cell.name}")
        piece = (pieces[0] if side in ("bottom", "left") else pieces[-1]).bbox().to_dtype(dbu)
        if side in ("bottom", "top"):
            run = db.DBox(box.left, piece.bottom, box.right, piece.top)
        else:
            run = db.DBox(piece.left, box.bottom, piece.right, box.top)
        return self.trans * run

    def rail(self, net):
        """a labelled rail that runs across the whole cell, read at the cell's left edge, where nothing else
        joins it"""
        metal, point = self.labels[net][0]
        dbu = self.source.dbu
        region = db.Region(self.cell.begin_shapes_rec(self.source.layer(METAL[metal], DRAWING))).merged()
        local = self.trans.inverted() * point
        box = self.cell.dbbox()
        window = db.DBox(box.left, box.bottom, box.left + 0.05, box.top)
        for piece in (region & db.Region(window.to_itype(dbu))).merged().each():
            run = piece.bbox().to_dtype(dbu)
            if run.bottom <= local.y <= run.top:
                return self.trans * db.DBox(box.left, run.bottom, box.right, run.top)
        raise SystemExit(f"aboard_tick: the {net} rail of {self.cell.name} does not reach its left edge")


class Top:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.right = None
        self.copies = {}

    def layer(self, metal, datatype=DRAWING):
        return self.layout.layer(METAL[metal], datatype)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(layer).insert(box)

    def metal(self, metal, x1, y1, x2, y2):
        # wires that run to a pin end exactly at the macro edge
        x1, x2 = max(min(x1, x2), 0.0), max(x1, x2)
        if self.right is not None:
            x2 = min(x2, self.right)
        self.rect(self.layer(metal), x1, y1, x2, y2)

    def place(self, path, name, trans):
        placed = Placed(self.layout, path, name, trans, self.copies)
        self.cell.insert(db.DCellInstArray(placed.copy.cell_index(), trans))
        return placed

    def cuts(self, lower, x1, y1, x2, y2):
        """as many cuts from lower to the metal above as fit in the box, centred"""
        size, pitch = CUT_SIZE[lower], CUT_PITCH[lower]
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2 - (columns - 1) * pitch - size) / 2
        y0 = (y1 + y2 - (rows - 1) * pitch - size) / 2
        layer = self.layout.layer(CUT[lower], DRAWING)
        for i in range(columns):
            for j in range(rows):
                x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, low, high, x, y, width, height):
        """cuts from metal low to metal high over a width by height box at (x, y), with a pad on every metal"""
        first, last = METALS.index(low), METALS.index(high)
        if first > last:
            first, last = last, first
        for index in range(first, last + 1):
            metal = METALS[index]
            lower_cut = METALS[index - 1] if index > first else None
            upper_cut = metal if index < last else None
            margin = max(ABOVE[lower_cut] if lower_cut else 0.0, BELOW[upper_cut] if upper_cut else 0.0)
            size = max(CUT_SIZE[lower_cut] if lower_cut else 0.0, CUT_SIZE[upper_cut] if upper_cut else 0.0)
            w = max(width, size + 2 * margin, MIN_WIDTH.get(metal, 0.0))
            h = max(height, size + 2 * margin, MIN_WIDTH.get(metal, 0.0))
            if first < index < last:
                w, h = max(w, LONE_PAD), max(h, LONE_PAD)
            self.metal(metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        for index in range(first, last):
            lower = METALS[index]
            margin = max(BELOW[lower], 0.0)
            w = max(width, CUT_SIZE[lower] + 2 * margin) - 2 * margin
            h = max(height, CUT_SIZE[lower] + 2 * margin) - 2 * margin
            if lower == "m5":
                w = h = CUT_SIZE[lower]
            self.cuts(lower, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def route(self, route):
        half = route.width / 2
        for (layer, x1, y1), (other, x2, y2) in zip(route.points, route.points[1:]):
            if (x1, y1) == (x2, y2):
                if layer != other:
                    self.stack(layer, other, x1, y1, route.width, route.width)
                continue
            if layer != other or (x1 != x2 and y1 != y2):
                raise SystemExit(f"aboard_tick: route {route.net} bends or changes layer between "
                                 f"({x1}, {y1}) and ({x2}, {y2})")
            self.metal(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def pin(self, net, metal, box):
        """a port label: pin shape and text over drawn metal at the macro edge"""
        self.metal(metal, box.left, box.bottom, box.right, box.top)
        self.rect(self.layer(metal, PIN), box.left, box.bottom, box.right, box.top)
        center = box.center()
        text = db.DText(net, db.DTrans(snap(center.x), snap(center.y)))
        self.cell.shapes(self.layer(metal, TEXT)).insert(text)


def cell_box(path, name):
    layout = db.Layout()
    layout.read(path)
    return layout.cell(name).dbbox()


def packed_levels(spans, clearance=1.0):
    """first-fit of horizontal spans (name, left, right) onto levels; returns name -> level index"""
    levels, found = [], {}
    for name, left, right in sorted(spans, key=lambda span: (span[1], span[2])):
        for index, taken in enumerate(levels):
            if all(right + clearance < a or left - clearance > b for a, b in taken):
                taken.append((left, right))
                found[name] = index
                break
        else:
            levels.append([(left, right)])
            found[name] = len(levels) - 1
    return found, len(levels)


def build(layout, blocks):
    top = Top(layout, "aboard_tick")
    gds = {name: os.path.join(blocks, f"{name}.gds") for name in
           ("osc_core", "bias_dac", "fm_input", "timing_r", "timing_c", "level_up", "level_down",
            "decap_vdd", "decap_vddl", "decap_vmid")}
    for path in gds.values():
        if not os.path.exists(path):
            raise SystemExit(f"aboard_tick: {path} is missing")
    routes = []

    # core, with its port rows on the left edge
    core = top.place(gds["osc_core"], "osc_core", db.DTrans(CORE_X, CORE_Y))
    row_y = {net: core.port(net).y for net in core.labels}

    # timing resistor turned over in the channel under the port rows, so its pads face up
    r_box = cell_box(gds["timing_r"], "timing_r")
    r_top = row_y["vss"] - 3.0
    resistor = top.place(gds["timing_r"], "timing_r",
                         db.DTrans(db.DTrans.R180, db.DVector(CORE_X - 2.0 + r_box.left, r_top + r_box.bottom)))

    # band over the core: the capacitor next to the channel, the fm mirror, then the shifter row
    band = core.box.top + BAND_GAP
    c_box = cell_box(gds["timing_c"], "timing_c")
    capacitor = top.place(gds["timing_c"], "timing_c",
                          db.DTrans(CORE_X + 1.0 - c_box.left, band - c_box.bottom))
    fm = top.place(gds["fm_input"], "fm_input", db.DTrans(capacitor.box.right + FM_GAP, band))

    channel_a = {net: band + CHANNEL_A_START + index * PITCH
                 for index, net in enumerate([net for _, net, _ in SHIFTERS] + [DOWN[2]])}
    row_bottom = snap(max(channel_a.values()) + 0.6)
    x = fm.box.right + ROW_GAP
    shifters = {}
    box = cell_box(gds["level_up"], "level_up")
    for instance, _, _ in SHIFTERS:
        shifters[instance] = top.place(gds["level_up"], "level_up", db.DTrans(x - box.left, row_bottom - box.bottom))
        x = shifters[instance].box.right
    box = cell_box(gds["level_down"], "level_down")
    down = top.place(gds["level_down"], "level_down", db.DTrans(x - box.left, row_bottom - box.bottom))
    row_left, row_right = shifters["xup_fm"].box.left, down.box.right
    row_top = down.box.top

    # decoupling: vdd over the fm mirror, vddl over the row's left end, vmid under channel b beside the
    # capacitor, all three with their left ends on the supply columns beside the capacitor
    decap_x = snap(capacitor.box.right + DECAP_OFFSET)
    decaps = {}
    for name, x, y, anchor in (("decap_vdd", decap_x, fm.box.top + DECAP_GAP, "bottom"),
                               ("decap_vddl", row_left, row_top + DECAP_GAP, "bottom"),
                               ("decap_vmid", decap_x, capacitor.box.top - DECAP_TOP, "top")):
        box = cell_box(gds[name], name)
        y = y - box.bottom if anchor == "bottom" else y - box.top
        decaps[name] = top.place(gds[name], name, db.DTrans(x - box.left, y))
    if decaps["decap_vmid"].box.bottom < max(decaps["decap_vdd"].box.top, decaps["decap_vddl"].box.top) + 1.0:
        raise SystemExit("aboard_tick: decap_vmid does not fit over the other decoupling cells")

    # right strip: q's column, the vddl drop and the vdd trunk, then the edge
    q_x = snap(max(core.box.right, row_right) + 1.5)
    vddl_x = q_x + 2.0
    width = snap(max(DAC_X + 305.82, vddl_x + 1.0) + RIGHT_MARGIN)

    # channel b: every horizontal between the dac's lower edge and the band
    band_top = max(capacitor.box.top, fm.box.top, row_top)
    dac_source = db.Layout()
    dac_source.read(gds["bias_dac"])
    dac_box = dac_source.cell("bias_dac").dbbox()
    dac_pin = {}
    for index in dac_source.layer_indexes():
        if dac_source.get_info(index).datatype == TEXT:
            for shape in dac_source.cell("bias_dac").shapes(index).each():
                if shape.is_text():
                    dac_pin[shape.text_string] = DAC_X - dac_box.left + shape.dtext.trans.disp.x
    select_x = {"fm_select": snap(capacitor.box.right + SELECT_COLUMN),
                "fm_dump": snap(capacitor.box.right + DUMP_COLUMN)}
    spans = [("ibias", 0.0, dac_pin["ibias"])]
    for instance, _, outputs in SHIFTERS:
        for pin, net in zip(("y", "yb"), outputs):
            stub = shifters[instance].port(pin).x
            source = dac_pin[net] if net in dac_pin else select_x[net]
            spans.append((net, min(stub, source), max(stub, source)))
    spans.append(("q", down.port("a").x, q_x))
    level, count = packed_levels(spans)
    channel_b = {net: snap(band_top + CHANNEL_B_GAP + index * PITCH) for net, index in level.items()}
    dac_y = snap(band_top + CHANNEL_B_GAP + (count - 1) * PITCH + DAC_GAP + 1.0)
    dac = top.place(gds["bias_dac"], "bias_dac", db.DTrans(DAC_X - dac_box.left, dac_y - dac_box.bottom))
    top.right = width

    # bias lines down the left channel to the core's rows
    edge = dac.box.bottom
    for net, port, x_column, jog in BIAS_LINES:
        x_pin = dac.port(net).x
        path = [("m4", x_pin, edge + 0.3)]
        if jog is not None:
            path += [("m4", x_pin, edge - jog), ("m3", x_pin, edge - jog), ("m3", x_column, edge - jog),
                     ("m4", x_column, edge - jog)]
        path += [("m4", x_column, row_y[port]), ("m3", x_column, row_y[port]), ("m3", CORE_X + 0.5, row_y[port])]
        routes.append(Route(net, SIGNAL, path))
    for x_column, start in ((SHIELD_MIDDLE, edge - 2.0), (SHIELD_RIGHT, edge - 2.0)):
        routes.append(Route("vss", SIGNAL, [("m4", x_column, start), ("m4", x_column, row_y["vss"]),
                                            ("m3", x_column, row_y["vss"])]))

    # vss: the dac's lower tie, the left shield, the bus under the band and the core's row
    dac_vss = dac.strip("vss", "bottom")
    bus_y = fm.strip("vss", "bottom").center().y
    routes.append(Route("vss", 0.6, [("m2", SHIELD_LEFT, dac_vss.center().y), ("m2", dac_vss.right - 0.3,
                                                                                  dac_vss.center().y)]))
    top.cuts("m1", dac_vss.left + 0.2, dac_vss.center().y - 0.1, dac_vss.right - 0.2, dac_vss.center().y + 0.1)
    routes.append(Route("vss", SIGNAL, [
        ("m2", SHIELD_LEFT, dac_vss.center().y), ("m4", SHIELD_LEFT, dac_vss.center().y),
        ("m4", SHIELD_LEFT, row_y["vss"]), ("m3", SHIELD_LEFT, row_y["vss"])]))
    routes.append(Route("vss", SIGNAL, [("m4", SHIELD_LEFT, bus_y), ("m2", SHIELD_LEFT, bus_y)]))
    routes.append(Route("vss", 0.6, [("m2", SHIELD_LEFT, bus_y), ("m2", row_left - 1.0, bus_y)]))
    fm_vss = fm.strip("vss", "bottom")
    top.cuts("m1", fm_vss.left + 0.2, bus_y - 0.1, fm_vss.right - 0.2, bus_y + 0.1)
    routes.append(Route("vss", STRAP, [("m3", 0.0, row_y["vss"]), ("m3", CORE_X + 0.5, row_y["vss"])]))

    # the shifter row's vss rail from the bus, its vdd rail from the right trunk
    rail = {net: shifters["xup_fm"].rail(net) for net in ("vss", "vddl", "vdd")}
    rail_y = {net: box.center().y for net, box in rail.items()}
    top.metal("m1", row_left - 1.5, rail["vss"].bottom, row_left + 0.5, rail["vss"].top)
    routes.append(Route("vss", 0.4, [("m2", row_left - 1.0, bus_y), ("m2", row_left - 1.0, rail_y["vss"]),
                                     ("m1", row_left - 1.0, rail_y["vss"])]))

    # resistor: vss ring up to the core's row, vr pad up to its row, vmid from the vmid column
    r_vss = resistor.port("vss")
    routes.append(Route("vss", SIGNAL, [("m1", r_vss.x, r_vss.y), ("m3", r_vss.x, r_vss.y),
                                        ("m3", r_vss.x, row_y["vss"])]))
    r_a, r_b = resistor.port("a"), resistor.port("b")
    routes.append(Route("vr", SIGNAL, [("m2", r_a.x, r_a.y), ("m2", r_a.x, row_y["vr"]), ("m3", r_a.x, row_y["vr"]),
                                       ("m3", CORE_X + 0.5, row_y["vr"])]))

    # vmid: the column joins the core's vmid row (the pin), the four x rows, the resistor and the capacitor plate
    plate_x = capacitor.box.left + 1.5
    plate_y = snap(band + 60.0)
    routes.append(Route("vmid", SIGNAL, [
        ("m2", r_b.x, r_b.y), ("m3", r_b.x, r_b.y), ("m3", VMID_X, r_b.y), ("m4", VMID_X, r_b.y),
        ("m4", VMID_X, plate_y), ("m3", VMID_X, plate_y), ("m3", plate_x, plate_y), ("m5", plate_x, plate_y)]))
    for net in ("vmid", "integrator_x", "integrator_xs", "schmitt_x", "schmitt_xs"):
        start = 0.0 if net == "vmid" else VMID_X
        routes.append(Route("vmid", SIGNAL, [("m3", start, row_y[net]), ("m3", CORE_X + 0.5, row_y[net])]))
        routes.append(Route("vmid", SIGNAL, [("m4", VMID_X, row_y[net]), ("m3", VMID_X, row_y[net])]))

    # vc: a topmetal1 lead from the capacitor's top plate down to a stack beside the core's vc row
    lead_y = snap(band + 20.0)
    routes.append(Route("vc", VC_LEAD, [
        ("tm1", capacitor.box.left + 5.0, lead_y), ("tm1", VC_DROP_X, lead_y), ("tm1", VC_DROP_X, row_y["vc"])]))
    routes.append(Route("vc", SIGNAL, [("tm1", VC_DROP_X, row_y["vc"]), ("m3", VC_DROP_X, row_y["vc"]),
                                       ("m3", CORE_X + 0.5, row_y["vc"])]))

    # vdd: the core's row (the pin), the left trunk to the dac's upper ring, the fm mirror's well ring,
    # and the right trunk down to the shifter row
    routes.append(Route("vdd", STRAP, [("m3", 0.0, row_y["vdd"]), ("m3", CORE_X + 0.5, row_y["vdd"])]))
    trunk_x = sum(VDD_TRUNK) / 2
    trunk_width = VDD_TRUNK[1] - VDD_TRUNK[0]
    dac_vdd = dac.strip("vdd", "top")
    routes.append(Route("vdd", trunk_width, [("m3", trunk_x, row_y["vdd"]), ("m2", trunk_x, row_y["vdd"]),
                                             ("m2", trunk_x, dac_vdd.center().y)]))
    right_trunk = width - RIGHT_MARGIN + 0.9
    routes.append(Route("vdd", STRAP, [("m2", trunk_x, dac_vdd.center().y), ("m2", right_trunk, dac_vdd.center().y)]))
    top.cuts("m1", dac_vdd.left + 0.2, dac_vdd.center().y - 0.1, dac_vdd.right - 0.2, dac_vdd.center().y + 0.1)
    routes.append(Route("vdd", STRAP, [("m2", right_trunk, dac_vdd.center().y), ("m2", right_trunk, rail_y["vdd"]),
                                       ("m1", right_trunk, rail_y["vdd"])]))
    top.metal("m1", row_right - 0.5, rail["vdd"].bottom, right_trunk + STRAP / 2, rail["vdd"].top)
    fm_vdd = fm.port("vdd")
    routes.append(Route("vdd", 0.6, [("m2", trunk_x, fm_vdd.y), ("m2", fm_vdd.x, fm_vdd.y), ("m1", fm_vdd.x, fm_vdd.y)]))

    # decoupling supplies: the cuts land on rail stubs left of the cells, clear of the cells' own risers
    vss_x, vdd_x = capacitor.box.right + VSS_COLUMN, capacitor.box.right + VDD_COLUMN
    rails = {name: (cell.rail("vss").center().y, cell.rail(gate).center().y)
             for (name, cell), gate in zip(decaps.items(), ("vdd", "vddl", "vmid"))}
    for name in ("decap_vdd", "decap_vmid"):
        box = decaps[name].rail("vss")
        top.metal("m1", vss_x - 0.2, box.bottom, decap_x + 0.3, box.top)
    box = decaps["decap_vdd"].rail("vdd")
    top.metal("m2", vdd_x - 0.2, box.bottom, decap_x + 0.3, box.top)
    routes.append(Route("vss", 0.4, [("m2", vss_x, bus_y), ("m4", vss_x, bus_y),
                                     ("m4", vss_x, rails["decap_vmid"][0]), ("m1", vss_x, rails["decap_vmid"][0])]))
    routes.append(Route("vss", 0.4, [("m4", vss_x, rails["decap_vdd"][0]), ("m1", vss_x, rails["decap_vdd"][0])]))
    routes.append(Route("vdd", 0.4, [("m2", vdd_x, fm_vdd.y), ("m4", vdd_x, fm_vdd.y),
                                     ("m4", vdd_x, rails["decap_vdd"][1]), ("m2", vdd_x, rails["decap_vdd"][1])]))
    gate_x = decap_x + DECAP_GATE_X
    routes.append(Route("vmid", 0.6, [("m2", gate_x, rails["decap_vmid"][1]), ("m5", gate_x, rails["decap_vmid"][1]),
                                      ("m5", capacitor.box.right - 1.0, rails["decap_vmid"][1])]))

    # decap_vddl: its vss rail from the row's vss riser, its gate rail from the row's vddl rail
    vddl_cell = decaps["decap_vddl"]
    vddl_rails = rails["decap_vddl"]
    top.metal("m1", row_left - 1.5, vddl_cell.rail("vss").bottom, row_left + 0.5, vddl_cell.rail("vss").top)
    routes.append(Route("vss", 0.4, [("m2", row_left - 1.0, rail_y["vss"]), ("m2", row_left - 1.0, vddl_rails[0]),
                                     ("m1", row_left - 1.0, vddl_rails[0])]))
    top.metal("m1", row_left - 2.4, rail["vddl"].bottom, row_left + 0.5, rail["vddl"].top)
    routes.append(Route("vddl", 0.4, [("m1", row_left - 2.0, rail_y["vddl"]), ("m3", row_left - 2.0, rail_y["vddl"]),
                                      ("m3", row_left - 2.0, vddl_rails[1]), ("m3", row_left + 0.6, vddl_rails[1]),
                                      ("m2", row_left + 0.6, vddl_rails[1])]))

    # vddl: the row's middle rail out to the right edge
    top.metal("m1", row_right - 0.5, rail["vddl"].bottom, vddl_x + 0.3, rail["vddl"].top)
    routes.append(Route("vddl", 0.6, [("m1", vddl_x, rail_y["vddl"]), ("m3", vddl_x, rail_y["vddl"]),
                                      ("m3", width, rail_y["vddl"])]))

    # fm mirror: ifm to the left edge, its i1 to the i1 column, select and dump down the gap beside the capacitor
    ifm, fm_i1 = fm.port("ifm"), fm.port("i1")
    routes.append(Route("ifm", SIGNAL, [("m3", fm.box.left + 0.6, ifm.y), ("m3", 0.0, ifm.y)]))
    routes.append(Route("i1", SIGNAL, [("m3", fm.box.left + 0.6, fm_i1.y), ("m3", I1_X, fm_i1.y),
                                       ("m4", I1_X, fm_i1.y)]))

    # ibias to the left edge
    routes.append(Route("ibias", SIGNAL, [("m4", dac.port("ibias").x, edge + 0.3), ("m4", dac.port("ibias").x,
                                                                                       channel_b["ibias"]),
                                          ("m3", dac.port("ibias").x, channel_b["ibias"]),
                                          ("m3", 0.0, channel_b["ibias"])]))

    # shifter outputs up to channel b, then to the dac's trim pins or down to the fm mirror
    for instance, source, outputs in SHIFTERS:
        cell = shifters[instance]
        for pin, net in zip(("y", "yb"), outputs):
            stub = cell.port(pin)
            level_y = channel_b[net]
            path = [("m2", stub.x, stub.y), ("m4", stub.x, stub.y), ("m4", stub.x, level_y), ("m3", stub.x, level_y)]
            if net in dac_pin:
                x_pin = dac.port(net).x
                path += [("m3", x_pin, level_y), ("m4", x_pin, level_y), ("m4", x_pin, edge + 0.3)]
            else:
                target = fm.port({"fm_select": "select", "fm_dump": "dump"}[net])
                path += [("m3", select_x[net], level_y), ("m4", select_x[net], level_y),
                         ("m4", select_x[net], target.y), ("m3", select_x[net], target.y),
                         ("m3", fm.box.left + 0.6, target.y)]
            routes.append(Route(net, SIGNAL, path))

        # input from the right edge through channel a
        a = cell.port("a")
        routes.append(Route(source, SIGNAL, [("m2", a.x, a.y), ("m2", a.x, channel_a[source]),
                                             ("m3", a.x, channel_a[source]), ("m3", width, channel_a[source])]))

    # q from the core's right edge up the right strip to the level_down input; clk out to the right edge
    q = core.port("q")
    a = down.port("a")
    routes.append(Route("q", SIGNAL, [("m3", q.x, q.y), ("m3", q_x, q.y), ("m4", q_x, q.y), ("m4", q_x, channel_b["q"]),
                                      ("m3", q_x, channel_b["q"]), ("m3", a.x, channel_b["q"]),
                                      ("m2", a.x, channel_b["q"]), ("m2", a.x, a.y)]))
    clk = down.port("clk")
    routes.append(Route("clk", SIGNAL, [("m2", clk.x, clk.y), ("m2", clk.x, channel_a["clk"]),
                                        ("m3", clk.x, channel_a["clk"]), ("m3", width, channel_a["clk"])]))

    for route in routes:
        top.route(route)

    # pins on the macro edge
    pin_y = {"vdd": row_y["vdd"], "vss": row_y["vss"], "vmid": row_y["vmid"], "ifm": ifm.y,
             "ibias": channel_b["ibias"], "vddl": rail_y["vddl"], "clk": channel_a["clk"]}
    pin_y.update({source: channel_a[source] for _, source, _ in SHIFTERS})
    pin_width = {"vdd": STRAP, "vss": STRAP, "vddl": 0.6}
    for net, _, _, side in PORTS:
        w = pin_width.get(net, SIGNAL)
        x1, x2 = (0.0, PIN_LENGTH) if side == "left" else (width - PIN_LENGTH, width)
        top.pin(net, "m3", db.DBox(x1, pin_y[net] - w / 2, x2, pin_y[net] + w / 2))
    return top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell", choices=["aboard_tick"])
    parser.add_argument("gds")
    parser.add_argument("--png")
    parser.add_argument("--blocks", help="folder of the blocks' GDS, by default that of the output")
    args = parser.parse_args()

    layout = new_layout()
    build(layout, args.blocks or os.path.dirname(os.path.abspath(args.gds)))
    save(layout, args.gds, args.png)


if __name__ == "__main__":
    main()

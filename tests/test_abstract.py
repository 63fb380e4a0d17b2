import json
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "abstract.py"
SUBCIRCUIT = re.compile(r"^\.subckt aboard_tick (.*)$", re.M)

DRAW = """
import json
import sys
import klayout.db as db

for path, (labels, boxes) in json.load(sys.stdin).items():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("aboard_tick")
    for layer, left, bottom, right, top_edge in boxes:
        top.shapes(layout.layer(layer, 0)).insert(db.DBox(left, bottom, right, top_edge))
    for name, layer, left, bottom, right, top_edge in labels:
        box = db.DBox(left, bottom, right, top_edge)
        top.shapes(layout.layer(layer, 0)).insert(box)
        top.shapes(layout.layer(layer, 2)).insert(box)
        top.shapes(layout.layer(layer, 25)).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))
    layout.write(path)
"""

PORTS = SUBCIRCUIT.search((ROOT / "cells" / "aboard_tick.spice").read_text()).group(1).split()
USE = {"vdd": "POWER", "vddl": "POWER", "vss": "GROUND", "ibias": "ANALOG", "vmid": "ANALOG", "ifm": "ANALOG"}
METAL1, METAL3 = 8, 30


def edge_pins(ports):
    # every port on metal3 at the left edge, 1 um apart, with a wire running in from it
    return [[name, METAL3, 0.0, 1.0 + index, 1.0, 1.2 + index] for index, name in enumerate(ports)]


CASES = {
    "good": (edge_pins(PORTS), [[METAL1, 2.0, 2.0, 20.0, 16.0], [METAL3, 1.0, 1.0, 6.0, 1.2]]),
    "missing": (edge_pins([port for port in PORTS if port != "ifm"]), []),
    "inner": (edge_pins(PORTS[:-1]) + [[PORTS[-1], METAL3, 5.0, 15.0, 6.0, 15.2]], [[METAL1, 0, 0, 20, 16]]),
    "extra": (edge_pins(PORTS + ["spare"]), []),
}

python_exe = None
problem = ""
folder = None


def setUpModule():
    global python_exe, problem, folder
    python_exe = os.environ.get("PYTHON_EXE")
    if not python_exe:
        problem = "PYTHON_EXE is not set, so there is no Python with the klayout module to run the script"
        return
    folder = tempfile.TemporaryDirectory(prefix="abstract_")
    drawings = {str(Path(folder.name) / f"{name}.gds"): case for name, case in CASES.items()}
    try:
        result = subprocess.run([python_exe, "-c", DRAW], input=json.dumps(drawings), capture_output=True,
                                text=True, timeout=60)
    except OSError as error:
        problem = f"PYTHON_EXE={python_exe} cannot be run: {error}"
        return
    if result.returncode != 0:
        problem = f"drawing the test layouts failed: {result.stderr.strip()}"


def tearDownModule():
    if folder is not None:
        folder.cleanup()


def rects(text):
    return [tuple(float(value) for value in match) for match in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", text)]


def overlap(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


class AbstractCase(unittest.TestCase):
    def setUp(self):
        if problem:
            self.fail(problem)

    def run_script(self, case, gds=None):
        base = Path(folder.name) / case
        lef, verilog = base.with_suffix(".lef"), base.with_suffix(".v")
        result = subprocess.run([python_exe, str(SCRIPT), str(gds or base.with_suffix(".gds")), str(lef),
                                 str(verilog)], capture_output=True, text=True, timeout=120)
        return result, lef, verilog

    def test_pins_size_and_obstructions(self):
        result, lef, verilog = self.run_script("good")
        self.assertEqual(result.returncode, 0, result.stderr)
        text = lef.read_text()
        self.assertIn("CLASS BLOCK ;", text)
        self.assertIn("SIZE 20 BY 16 ;", text)
        for index, port in enumerate(PORTS):
            pin = re.search(rf"PIN {port}\n(.*?)END {port}\n", text, re.S)
            self.assertIsNotNone(pin, port)
            self.assertIn("LAYER Metal3 ;", pin.group(1))
            self.assertEqual(rects(pin.group(1)), [(0.0, 1.0 + index, 1.0, 1.2 + index)])
            self.assertIn(f"USE {USE.get(port, 'SIGNAL')} ;", pin.group(1))
        self.assertIn("DIRECTION OUTPUT ;", re.search(r"PIN clk\n(.*?)END clk", text, re.S).group(1))

        # every metal layer is blocked over the whole macro except under the pins
        obstruction = text[text.index("  OBS"):]
        layers = re.split(r"LAYER (\w+) ;", obstruction)[1:]
        blocked = dict(zip(layers[0::2], (rects(part) for part in layers[1::2])))
        self.assertEqual(blocked["Metal1"], [(0.0, 0.0, 20.0, 16.0)])
        pins = [(0.0, 1.0 + index, 1.0, 1.2 + index) for index in range(len(PORTS))]
        area = sum((right - left) * (top - bottom) for left, bottom, right, top in blocked["Metal3"])
        self.assertAlmostEqual(area, 20 * 16 - len(PORTS) * 0.2, places=3)
        for box in blocked["Metal3"]:
            self.assertFalse(any(overlap(box, pin) for pin in pins), box)
        self.assertNotIn("Metal2", blocked)

    def test_verilog_ports_in_order(self):
        result, _, verilog = self.run_script("good")
        self.assertEqual(result.returncode, 0, result.stderr)
        text = verilog.read_text()
        self.assertIn("(* blackbox *)", text)
        found = re.findall(r"^\s+(input|output|inout) (\w+)", text, re.M)
        self.assertEqual([name for _, name in found], PORTS)
        kinds = dict((name, kind) for kind, name in found)
        self.assertEqual((kinds["vdd"], kinds["vss"], kinds["clk"], kinds["trim0"]),
                         ("inout", "inout", "output", "input"))

    def test_missing_port_fails(self):
        result, lef, _ = self.run_script("missing")
        self.assertEqual(result.returncode, 2)
        self.assertIn("ifm", result.stderr)
        self.assertFalse(lef.exists())

    def test_pin_off_the_edge_fails(self):
        result, _, _ = self.run_script("inner")
        self.assertEqual(result.returncode, 2)
        self.assertIn("does not reach the macro's edge", result.stderr)

    def test_extra_label_fails(self):
        result, _, _ = self.run_script("extra")
        self.assertEqual(result.returncode, 2)
        self.assertIn("spare", result.stderr)

    def test_missing_gds_fails(self):
        result, _, _ = self.run_script("absent", gds=Path(folder.name) / "absent.gds")
        self.assertEqual(result.returncode, 2)
        self.assertIn("cannot read", result.stderr)


if __name__ == "__main__":
    unittest.main()

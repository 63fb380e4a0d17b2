import json
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "layout_rules.py"
FIGURE = re.compile(r"^(rules\.\w+) = (\S+)$", re.M)

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)

DRAW = """
import json
import sys
import klayout.db as db

for path, shapes in json.load(sys.stdin).items():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, datatype, left, bottom, right, top_edge in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(left, bottom, right, top_edge))
    layout.write(path)
"""


def nm(value):
    length = round(value * 1000)
    assert length % 5 == 0, f"{value} um is off the 5 nm grid"
    return length


def box(layer, left, bottom, right, top):
    return [[*layer, nm(left), nm(bottom), nm(right), nm(top)]]


def tie(left, bottom, right, top):
    return box(ACTIV, left, bottom, right, top) + box(PSD, left, bottom, right, top)


# a lone tie gives the metal cases some Activ while LU.b holds
LONE_TIE = tie(-10, -10, -8, -8)

CASES = {
    "lu_exact": tie(0, 0, 2, 10) + box(ACTIV, 2, 0, 22, 10),
    "lu_beyond": tie(0, 0, 2, 10) + box(ACTIV, 5, 0, 22.5, 10),
    "lu_strip": tie(0, 0, 2, 2) + tie(78, 0, 80, 2) + box(ACTIV, 3, 0.5, 77, 1.5),
    "lu_diagonal": tie(0, 0, 2, 2) + box(ACTIV, 16, 16, 17, 17),
    "lu_slanted": tie(0, 0, 2, 2) + box(ACTIV, 16, 9, 17, 10),
    "lu_nwell": tie(0, 0, 2, 10) + box(ACTIV, 5, 0, 40, 10) + box(NWELL, 4, -1, 41, 11),
    "lu_pmos": tie(0, 0, 2, 10) + box(ACTIV, 5, 0, 22.5, 10) + tie(24, 0, 26, 10) + box(NWELL, 23, -1, 27, 11),
    "lu_no_tie": box(ACTIV, 0, 0, 5, 5),
    "lu_gate": tie(0, 0, 2, 10) + box(ACTIV, 5, 0, 30, 10) + box(GATPOLY, 21, -1, 31, 11),
    "no_activ": box(METAL1, 0, 0, 1, 1),
    "m1_hold": LONE_TIE + box(METAL1, 0, 0, 0.31, 5) + box(METAL1, 0.53, 1, 0.73, 3),
    "m1_break": LONE_TIE + box(METAL1, 0, 0, 0.31, 5) + box(METAL1, 0.52, 1, 0.72, 3),
    "m1_short_run": LONE_TIE + box(METAL1, 0, 0, 0.31, 5) + box(METAL1, 0.52, 1, 0.72, 1.8),
    "m1_run_1um": LONE_TIE + box(METAL1, 0, 0, 0.31, 5) + box(METAL1, 0.52, 1, 0.72, 2),
    "m1_narrow": LONE_TIE + box(METAL1, 0, 0, 0.3, 5) + box(METAL1, 0.5, 1, 0.7, 3),
    "m1_notch": LONE_TIE + box(METAL1, 0, 0, 0.4, 3) + box(METAL1, 0, 0, 1.01, 0.4) + box(METAL1, 0.61, 0, 1.01, 3),
    "m2_hold": LONE_TIE + box(METAL2, 0, 0, 0.4, 5) + box(METAL2, 0.64, 1, 0.84, 3),
    "m2_break": LONE_TIE + box(METAL2, 0, 0, 0.4, 5) + box(METAL2, 0.63, 1, 0.83, 3),
    "m2_extra_hold": LONE_TIE + box(METAL2, 0, 0, 11, 20) + box(METAL2, 11.6, 4, 12.6, 16),
    "m2_extra_break": LONE_TIE + box(METAL2, 0, 0, 11, 20) + box(METAL2, 11.55, 4, 12.55, 16),
    "tm2_hold": LONE_TIE + box(TOPMETAL2, 0, 0, 6, 80) + box(TOPMETAL2, 11, 10, 14, 70),
    "tm2_break": LONE_TIE + box(TOPMETAL2, 0, 0, 6, 80) + box(TOPMETAL2, 10.9, 10, 13.9, 70),
    "plates_break": box(TOPMETAL2, 0, 0, 6, 80) + box(TOPMETAL2, 10.9, 10, 13.9, 70),
}

python_exe = None
problem = ""
folder = None


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        return None, "PYTHON_EXE is not set, so there is no Python with the klayout module to run the checks"
    try:
        probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True, timeout=60)
    except OSError as error:
        return None, f"PYTHON_EXE={python} cannot be run: {error}"
    if probe.returncode != 0:
        return None, f"PYTHON_EXE={python} cannot import klayout.db: {probe.stderr.strip()}"
    return python, ""


def setUpModule():
    global python_exe, problem, folder
    python_exe, problem = klayout_python()
    if python_exe is None:
        return

    folder = tempfile.TemporaryDirectory(prefix="layout_rules_")
    drawings = {str(Path(folder.name) / f"{name}.gds"): shapes for name, shapes in CASES.items()}
    result = subprocess.run([python_exe, "-c", DRAW], input=json.dumps(drawings),
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        problem = f"drawing the test layouts failed: {result.stderr.strip()}"


def tearDownModule():
    if folder is not None:
        folder.cleanup()


class RulesCase(unittest.TestCase):
    def setUp(self):
        if problem:
            self.fail(problem)

    def run_rules(self, gds, cell="top", *options):
        result = subprocess.run([python_exe, str(SCRIPT), str(gds), cell, *options], capture_output=True, text=True,
                                timeout=60)
        return result.returncode, dict(FIGURE.findall(result.stdout)), result.stdout

    def run_case(self, name):
        return self.run_rules(Path(folder.name) / f"{name}.gds")

    def assertFigure(self, figures, name, value):
        self.assertIn(name, figures)
        self.assertAlmostEqual(float(figures[name]), value, places=6, msg=name)


class LatchUp(RulesCase):
    def test_exactly_20_um_holds(self):
        code, figures, output = self.run_case("lu_exact")
        self.assertEqual(code, 0, output)
        self.assertFigure(figures, "rules.lu_b_max_um", 20.0)
        self.assertFigure(figures, "rules.lu_b_violations", 0)

    def test_20_5_um_breaks(self):
        code, figures, output = self.run_case("lu_beyond")
        self.assertEqual(code, 1, output)
        self.assertFigure(figures, "rules.lu_b_max_um", 20.5)
        self.assertFigure(figures, "rules.lu_b_violations", 1)
        self.assertIn("violation LU.b Activ 1/0 at (22.250, 5.000) um", output)

    def test_strip_middle_counts(self):
        # both ends lie within 1 um of a tie, the middle is 38 um away
        code, figures, output = self.run_case("lu_strip")
        self.assertEqual(code, 1, output)
        self.assertFigure(figures, "rules.lu_b_max_um", 38.0)
        self.assertFigure(figures, "rules.lu_b_violations", 1)

    def test_distance_is_euclidean(self):
        # the far corner is 15 um away on each axis, so 21.21 um in a straight line
        code, figures, output = self.run_case("lu_diagonal")
        self.assertEqual(code, 1, output)
        self.assertFigure(figures, "rules.lu_b_max_um", 21.22)

    def test_slanted_distance_is_exact(self):
        # the far corner is 15 um and 8 um away on the two axes, which makes exactly 17 um
        code, figures, output = self.run_case("lu_slanted")
        self.assertEqual(code, 0, output)
        self.assertFigure(figures, "rules.lu_b_max_um", 17.0)

    def test_no_tie_breaks(self):
        code, figures, output = self.run_case("lu_no_tie")
        self.assertEqual(code, 1, output)
        self.assertEqual(figures["rules.lu_b_max_um"], "inf")
        self.assertFigure(figures, "rules.lu_b_violations", 1)

    def test_active_in_nwell_is_ignored(self):
        code, figures, output = self.run_case("lu_nwell")
        self.assertEqual(code, 0, output)
        self.assertFigure(figures, "rules.lu_b_max_um", 0.0)

    def test_p_plus_in_nwell_is_no_tie(self):
        code, figures, output = self.run_case("lu_pmos")
        self.assertEqual(code, 1, output)
        self.assertFigure(figures, "rules.lu_b_max_um", 20.5)

    def test_gate_is_not_diffusion(self):
        code, figures, output = self.run_case("lu_gate")
        self.assertEqual(code, 0, output)
        self.assertFigure(figures, "rules.lu_b_max_um", 19.0)


class WideMetal(RulesCase):
    def test_metal1_at_0_22_holds(self):
        code, figures, output = self.run_case("m1_hold")
        self.assertEqual(code, 0, output)
        self.assertFigure(figures, "rules.metal1_wide_lines", 1)
        self.assertFigure(figures, "rules.metal1_wide_space_um", 0.22)
        self.assertFigure(figures, "rules.metal1_wide_space_violations", 0)
        self.assertFigure(figures, "rules.metal2_wide_lines", 0)
        self.assertNotIn("rules.metal2_wide_space_um", figures)
        self.assertFigure(figures, "rules.wide_space_violations", 0)

    def test_metal1_at_0_21_breaks(self):
        code, figures, output = self.run_case("m1_break")
        self.assertEqual(code, 1, output)
        self.assertFigure(figures, "rules.metal1_wide_space_um", 0.21)
        self.assertFigure(figures, "rules.metal1_wide_space_violations", 1)
        self.assertFigure(figures, "rules.wide_space_violations", 1)
        self.assertIn("violation metal1 8/0 at (0.415, 2.000) um: space 0.210 um", output)

    def test_metal1_short_run_holds(self):
        code, figures, output = self.run_case("m1_short_run")
        self.assertEqual(code, 0, output)
        self.assertFigure(figures, "rules.metal1_wide_neighbours", 0)
        self.assertFigure(figures, "rules.metal1_wide_space_violations", 0)

    def test_metal1_run_of_exactly_1_um_holds(self):
        code, figures, output = self.run_case("m1_run_1um")
        self.assertEqual(code, 0, output)
        self.assertFigure(figures, "rules.metal1_wide_space_violations", 0)

    def test_metal1_line_of_0_3_is_not_wide(self):
        code, figures, output = self.run_case("m1_narrow")
        self.assertEqual(code, 0, output)
        self.assertFigure(figures, "rules.metal1_wide_lines", 0)

    def test_metal1_notch_counts(self):
        code, figures, output = self.run_case("m1_notch")
        self.assertEqual(code, 1, output)
        self.assertFigure(figures, "rules.metal1_wide_space_um", 0.21)
        self.assertFigure(figures, "rules.metal1_wide_space_violations", 1)

    def test_metal2_at_0_24_holds(self):
        code, figures, output = self.run_case("m2_hold")
        self.assertEqual(code, 0, output)
        self.assertFigure(figures, "rules.metal2_wide_space_um", 0.24)
        self.assertFigure(figures, "rules.metal2_wide_space_violations", 0)

    def test_metal2_at_0_23_breaks(self):
        code, figures, output = self.run_case("m2_break")
        self.assertEqual(code, 1, output)
        self.assertFigure(figures, "rules.metal2_wide_space_um", 0.23)
        self.assertFigure(figures, "rules.metal2_wide_space_violations", 1)

    def test_metal2_extra_wide_at_0_6_holds(self):
        code, figures, output = self.run_case("m2_extra_hold")
        self.assertEqual(code, 0, output)
        self.assertFigure(figures, "rules.metal2_extra_wide_lines", 1)
        self.assertFigure(figures, "rules.metal2_extra_wide_space_um", 0.6)
        self.assertFigure(figures, "rules.metal2_wide_space_violations", 0)

    def test_metal2_extra_wide_at_0_55_breaks(self):
        code, figures, output = self.run_case("m2_extra_break")
        self.assertEqual(code, 1, output)
        self.assertFigure(figures, "rules.metal2_extra_wide_space_um", 0.55)
        self.assertFigure(figures, "rules.metal2_wide_space_violations", 1)
        self.assertIn("beside a line wider than 10 um over more than 10 um, 0.6 um needed", output)

    def test_topmetal2_at_5_holds(self):
        code, figures, output = self.run_case("tm2_hold")
        self.assertEqual(code, 0, output)
        self.assertFigure(figures, "rules.topmetal2_wide_space_um", 5.0)
        self.assertFigure(figures, "rules.topmetal2_wide_space_violations", 0)

    def test_topmetal2_at_4_9_breaks(self):
        code, figures, output = self.run_case("tm2_break")
        self.assertEqual(code, 1, output)
        self.assertFigure(figures, "rules.topmetal2_wide_space_um", 4.9)
        self.assertFigure(figures, "rules.topmetal2_wide_space_violations", 1)


class CannotRun(RulesCase):
    def assertNoFigures(self, code, figures):
        self.assertEqual(code, 2)
        self.assertEqual(figures, {})

    def test_missing_file(self):
        code, figures, _ = self.run_rules(Path(folder.name) / "absent.gds")
        self.assertNoFigures(code, figures)

    def test_unreadable_file(self):
        garbage = Path(folder.name) / "garbage.gds"
        garbage.write_text("not a layout\n")
        code, figures, _ = self.run_rules(garbage)
        self.assertNoFigures(code, figures)

    def test_missing_cell(self):
        code, figures, _ = self.run_rules(Path(folder.name) / "lu_exact.gds", "absent")
        self.assertNoFigures(code, figures)

    def test_no_activ(self):
        code, figures, _ = self.run_case("no_activ")
        self.assertNoFigures(code, figures)

    def test_passive_cell_with_activ(self):
        code, figures, _ = self.run_rules(Path(folder.name) / "m1_hold.gds", "top", "--passive")
        self.assertNoFigures(code, figures)

    def test_passive_cell_with_no_metal(self):
        code, figures, _ = self.run_rules(Path(folder.name) / "lu_no_tie.gds", "top", "--passive")
        self.assertNoFigures(code, figures)


class Passive(RulesCase):
    def test_capacitor_plates_alone(self):
        code, figures, _ = self.run_rules(Path(folder.name) / "no_activ.gds", "top", "--passive")
        self.assertEqual(code, 0)
        self.assertFigure(figures, "rules.lu_b_violations", 0)
        self.assertFigure(figures, "rules.wide_space_violations", 0)

    def test_wide_space_still_measured(self):
        code, figures, output = self.run_rules(Path(folder.name) / "plates_break.gds", "top", "--passive")
        self.assertEqual(code, 1)
        self.assertFigure(figures, "rules.topmetal2_wide_space_violations", 1)
        self.assertIn("violation topmetal2", output)


if __name__ == "__main__":
    unittest.main()

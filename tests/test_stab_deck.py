import math
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "stab.sp"
SUMMARY_START = "* figures only when every point was measured"
GROUPS = ("integrator_high", "integrator_low", "schmitt_high", "schmitt_low")
STATES = ("mid", "full")


def slot(state, resistance, group):
    return 8 * STATES.index(state) + 4 * resistance + GROUPS.index(group)


def run_summary(margins, peaks, quiet_peaks, quiet_points, trip_margins, trip_peaks, failed=0):
    """Figures that the stab deck's closing section prints from the given per-point results."""
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not installed")
    text = DECK.read_text()
    if SUMMARY_START not in text:
        raise AssertionError("the stab deck's closing section was not found")
    summary = text[text.index(SUMMARY_START):text.index(".endc")]
    lines = [f"let failed = {failed}"]
    for name, values in (("group_pm", margins), ("group_peak", peaks), ("quiet_peak", quiet_peaks),
                         ("quiet_points", quiet_points), ("trip_pm", trip_margins), ("trip_peak", trip_peaks)):
        lines.append(f"let {name} = vector({len(values)})")
        lines += [f"let {name}[{index}] = {value}" for index, value in enumerate(values)]
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "run.sp").write_text("stab summary\nrload a 0 1\n.control\n" + "\n".join(lines) + "\n"
                                       + summary + ".endc\n.end\n")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}, output


def decibels(gain):
    return 20 * math.log10(gain)


class WorstOfBothStates(unittest.TestCase):
    def results(self, worst_margin_state, worst_peak_state):
        margins, peaks = [180.0] * 16, [0.1] * 16
        margins[slot(worst_margin_state, 0, "integrator_low")] = 60.0
        margins[slot("full" if worst_margin_state == "mid" else "mid", 1, "schmitt_high")] = 75.0
        peaks[slot(worst_peak_state, 1, "integrator_high")] = 0.45
        quiet = [0.2, 0.2]
        quiet[STATES.index(worst_peak_state)] = 0.45
        return run_summary(margins, peaks, quiet, [40, 39], [180.0, 50.0], [0.5, 0.25])

    def test_worst_in_either_state(self):
        for margin_state, peak_state in (("full", "mid"), ("mid", "full")):
            with self.subTest(margin=margin_state, peak=peak_state):
                figures, output = self.results(margin_state, peak_state)
                self.assertEqual(figures["pm_deg"], 60.0, output)
                self.assertAlmostEqual(figures["peak_db"], decibels(0.45), places=3)
                self.assertEqual(figures[f"pm_{margin_state}_deg"], 60.0)
                self.assertEqual(figures[f"pm_integrator_low_{margin_state}_deg"], 60.0)
                self.assertAlmostEqual(figures[f"peak_integrator_high_{peak_state}_max_db"], decibels(0.45), places=3)
                self.assertAlmostEqual(figures[f"peak_{peak_state}_db"], decibels(0.45), places=3)
                self.assertAlmostEqual(figures["trip_peak_db"], decibels(0.5), places=3)
                self.assertEqual(figures["trip_pm_deg"], 50.0)
                self.assertEqual(figures["trip_pm_full_deg"], 50.0)

    def test_state_without_quiet_points(self):
        figures, output = run_summary([180.0] * 16, [0.1] * 16, [0.0, 0.3], [0, 12], [180.0, 180.0], [0.2, 0.2])
        self.assertNotIn("peak_mid_db", figures, output)
        self.assertAlmostEqual(figures["peak_full_db"], decibels(0.3), places=3)
        self.assertAlmostEqual(figures["peak_db"], decibels(0.3), places=3)

    def test_no_quiet_point_gives_no_peak(self):
        figures, output = run_summary([30.0] * 16, [2.0] * 16, [0.0, 0.0], [0, 0], [180.0, 180.0], [0.2, 0.2])
        self.assertNotIn("peak_db", figures)
        self.assertEqual(figures["pm_deg"], 30.0)
        self.assertIn("error: every point crosses unity", output)

    def test_failed_point_gives_no_figure(self):
        figures, output = run_summary([180.0] * 16, [0.1] * 16, [0.2, 0.2], [40, 40], [180.0, 180.0], [0.2, 0.2],
                                      failed=1)
        self.assertEqual(figures, {})
        self.assertIn("error: the x loop was not measured at every point", output)


if __name__ == "__main__":
    unittest.main()

import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "osc.sp"
STAND_IN = ROOT / "tests" / "cases" / "osc_stand_in.spice"
TRIANGLE = "pulse(-0.30 0.35 100n 399n 399n 2n 800n)"


def run_deck(stand_in_text):
    """{figure: value} that the osc deck prints with the stand-in in place of the macro, and the whole output."""
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not installed")
    deck = DECK.read_text()
    if ".include ../cells/aboard_tick.spice\n" not in deck:
        raise AssertionError("the osc deck no longer includes the macro as this test expects")
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "stand_in.spice").write_text(stand_in_text)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "run.sp").write_text(deck.replace(".include ../cells/aboard_tick.spice\n",
                                                    ".include stand_in.spice\n.param vdd=3.3 vddl=1.2\n"))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}, output


class CapacitorSwing(unittest.TestCase):
    def test_known_triangle(self):
        figures, output = run_deck(STAND_IN.read_text())
        self.assertAlmostEqual(figures["vc_high_mv"], 350.0, delta=0.5, msg=output)
        self.assertAlmostEqual(figures["vc_low_mv"], -300.0, delta=0.5, msg=output)
        self.assertAlmostEqual(figures["freq_mhz"], 1.25, delta=0.001)
        self.assertAlmostEqual(figures["duty_pct"], 40.0, delta=0.1)

    def test_larger_peak_below_vmid(self):
        text = STAND_IN.read_text()
        self.assertIn(TRIANGLE, text)
        figures, output = run_deck(text.replace(TRIANGLE, "pulse(-0.35 0.30 100n 399n 399n 2n 800n)"))
        self.assertAlmostEqual(figures["vc_high_mv"], 300.0, delta=0.5, msg=output)
        self.assertAlmostEqual(figures["vc_low_mv"], -350.0, delta=0.5, msg=output)

    def test_missing_capacitor_node_gives_no_figure(self):
        text = STAND_IN.read_text().replace("vtriangle vc vmid", "vtriangle other vmid").replace("rvc vc vss", "rvc other vss")
        self.assertNotEqual(text, STAND_IN.read_text())
        figures, output = run_deck(text)
        self.assertNotIn("vc_high_mv", figures)
        self.assertNotIn("vc_low_mv", figures)
        self.assertIn("failed", output)


if __name__ == "__main__":
    unittest.main()

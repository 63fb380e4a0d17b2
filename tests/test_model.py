import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "aboard_tick_model.sv", ROOT / "tb" / "model_period_tb.sv"]

# round values, so that each term of 4 R C I2 / I1 + 4 td is easy to follow by hand
KNOWN = {"I1_BASE": 15e-6, "I1_BIT0": 0.1e-6, "I1_BIT1": 0.3e-6, "I1_BIT2": 0.7e-6, "I1_BIT3": 1.1e-6,
         "I1_BIT4": 1.9e-6, "I1_BIT5": 5e-6, "I1_ASYMMETRY": 0.0, "I2": 10e-6, "R": 30e3, "C": 10e-12,
         "TD_UPPER": 5e-9, "TD_LOWER": 5e-9, "OVERDRIVE_UPPER": 0.0, "OVERDRIVE_LOWER": 0.0, "OFFSET": 0.0,
         "FM_RATIO": 0.25, "TRIM": 0, "FM": 0, "IFM": 0.0}


def run_model(**changes):
    parameters = dict(KNOWN, **changes)
    with tempfile.TemporaryDirectory() as folder:
        command = ["iverilog", "-g2012", "-o", f"{folder}/model.vvp"]
        for name, value in parameters.items():
            command += ["-P", f"model_period_tb.{name}={value!r}"]
        subprocess.run(command + [str(source) for source in SOURCES], check=True, capture_output=True, text=True)
        done = subprocess.run(["vvp", "-n", f"{folder}/model.vvp"], capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    if done.returncode != 0 or "period_ns" not in figures:
        raise RuntimeError(done.stdout + done.stderr)
    return float(figures["period_ns"]), float(figures["high_ns"])


class ModelPeriod(unittest.TestCase):
    def assertPeriod(self, expected_ns, **changes):
        period, _ = run_model(**changes)
        self.assertAlmostEqual(period, expected_ns, places=3)

    def test_known_answer(self):
        # 4 * 30k * 10p * 10u / 15u = 800 ns, plus 4 * 5 ns
        self.assertPeriod(820.0)

    def test_each_term_counts_once(self):
        self.assertPeriod(1620.0, R=60e3)
        self.assertPeriod(1620.0, C=20e-12)
        self.assertPeriod(1620.0, I2=20e-6)
        self.assertPeriod(420.0, I1_BASE=30e-6)
        self.assertPeriod(840.0, TD_UPPER=10e-9, TD_LOWER=10e-9)

    def test_unequal_delays_add(self):
        self.assertPeriod(826.0, TD_UPPER=8e-9, TD_LOWER=5e-9)
        self.assertPeriod(826.0, TD_UPPER=5e-9, TD_LOWER=8e-9)

    def test_bit_weights(self):
        # code 41 adds bits 5, 3 and 0: 15 + 5 + 1.1 + 0.1 = 21.2 uA
        self.assertPeriod(12e-3 / 21.2e-6 + 20.0, TRIM=41)
        # code 22 adds bits 4, 2 and 1: 15 + 1.9 + 0.7 + 0.3 = 17.9 uA
        self.assertPeriod(12e-3 / 17.9e-6 + 20.0, TRIM=22)

    def test_halves_follow_source_and_sink(self):
        # source 16.5 uA and sink 13.5 uA; each half carries its own delay and the other's overshoot
        period, high = run_model(I1_ASYMMETRY=0.2)
        self.assertAlmostEqual(high, 6e-3 / 16.5e-6 + 5.0 + 5.0 * 13.5 / 16.5, places=3)
        self.assertAlmostEqual(period - high, 6e-3 / 13.5e-6 + 5.0 + 5.0 * 16.5 / 13.5, places=3)
        period, high = run_model(I1_ASYMMETRY=-0.2)
        self.assertAlmostEqual(high, 6e-3 / 13.5e-6 + 5.0 + 5.0 * 16.5 / 13.5, places=3)

    def test_overdrive_known_answer(self):
        # 30 mV at each threshold takes 30m * 10p / 15u = 20 ns of ramp, twice a half period
        self.assertPeriod(900.0, OVERDRIVE_UPPER=0.03, OVERDRIVE_LOWER=0.03)
        self.assertPeriod(860.0, OVERDRIVE_UPPER=0.03)
        self.assertPeriod(860.0, OVERDRIVE_LOWER=0.03)

    def test_overdrive_scales_with_code(self):
        # code 63 carries 24.1 uA, so the same 30 mV takes 12.448 ns
        fixed = 12e-3 / 24.1e-6 + 20.0
        self.assertPeriod(fixed + 4 * 0.3e-12 / 24.1e-6 * 1e9, TRIM=63, OVERDRIVE_UPPER=0.03, OVERDRIVE_LOWER=0.03)
        self.assertPeriod(fixed + 2 * 0.3e-12 / 24.1e-6 * 1e9, TRIM=63, OVERDRIVE_UPPER=0.03)

    def test_overdrive_follows_source_and_sink(self):
        # the high half runs on the source current and builds both overdrives at it
        period, high = run_model(I1_ASYMMETRY=0.2, OVERDRIVE_UPPER=0.03, OVERDRIVE_LOWER=0.01)
        self.assertAlmostEqual(high, 6.4e-3 / 16.5e-6 + 5.0 + 5.0 * 13.5 / 16.5, places=3)
        self.assertAlmostEqual(period - high, 6.4e-3 / 13.5e-6 + 5.0 + 5.0 * 16.5 / 13.5, places=3)

    def test_offset_moves_no_edge(self):
        self.assertPeriod(820.0, OFFSET=0.05)


class FmTerm(unittest.TestCase):
    def assertPeriod(self, expected_ns, **changes):
        period, _ = run_model(**changes)
        self.assertAlmostEqual(period, expected_ns, places=3)

    def test_known_answer(self):
        # a quarter of 4 uA adds 1 uA to the 15 uA of code 0: 12e-3 / 16e-6 = 750 ns, plus 20 ns
        # (twice the term gives 725.88 ns, and the term subtracted 877.14 ns)
        self.assertPeriod(770.0, FM=1, IFM=4e-6)

    def test_ratio_scales_the_term(self):
        self.assertPeriod(12e-3 / 18e-6 + 20.0, FM=1, IFM=4e-6, FM_RATIO=0.75)
        self.assertPeriod(12e-3 / 15.4e-6 + 20.0, FM=1, IFM=1.6e-6)

    def test_fm_low_ignores_the_current(self):
        self.assertPeriod(820.0, FM=0, IFM=10e-6)
        self.assertPeriod(820.0, FM=1, IFM=0.0)

    def test_term_adds_to_the_code(self):
        # code 41 carries 21.2 uA, and 10 uA at a quarter adds 2.5 uA
        self.assertPeriod(12e-3 / 23.7e-6 + 20.0, TRIM=41, FM=1, IFM=10e-6)

    def test_overdrive_follows_the_added_current(self):
        # 30 mV at each threshold takes 30m * 10p / 16u = 18.75 ns of ramp, twice a half period
        self.assertPeriod(770.0 + 4 * 18.75, FM=1, IFM=4e-6, OVERDRIVE_UPPER=0.03, OVERDRIVE_LOWER=0.03)


UNKNOWN_FM_BENCH = """
`timescale 1ns / 1fs
module unknown_fm_tb;
  logic [5:0] trim = 6'd0;
  logic fm = 1'bx;
  real ifm = 4.0e-6;
  logic clk;
  realtime first;
  aboard_tick_model #(.I1_BASE(15e-6), .I1_BIT0(0.1e-6), .I1_BIT1(0.3e-6), .I1_BIT2(0.7e-6), .I1_BIT3(1.1e-6),
                      .I1_BIT4(1.9e-6), .I1_BIT5(5e-6), .I2(10e-6), .R(30e3), .C(10e-12), .TD_UPPER(5e-9),
                      .TD_LOWER(5e-9)) model (.trim(trim), .fm(fm), .ifm(ifm), .clk(clk));
  initial begin
    #2000;
    $display("unknown_clock = %0d", clk === 1'bx);
    fm = 1'b1;
    @(posedge clk);
    @(posedge clk);
    first = $realtime;
    @(posedge clk);
    $display("period_ns = %.6f", $realtime - first);
    $finish;
  end
  initial begin
    #1.0e6;
    $fatal(1, "no clock");
  end
endmodule
"""


class UnknownFm(unittest.TestCase):
    def test_unknown_fm_makes_the_clock_unknown(self):
        with tempfile.TemporaryDirectory() as folder:
            bench = Path(folder) / "unknown_fm_tb.sv"
            bench.write_text(UNKNOWN_FM_BENCH)
            image = f"{folder}/bench.vvp"
            subprocess.run(["iverilog", "-g2012", "-s", "unknown_fm_tb", "-o", image, str(SOURCES[0]), str(bench)],
                           check=True, capture_output=True, text=True)
            done = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=60)
        figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        self.assertEqual(figures.get("unknown_clock"), "1")
        # once fm is known the clock runs, and fm high adds its quarter of 4 uA
        self.assertAlmostEqual(float(figures["period_ns"]), 770.0, places=3)


if __name__ == "__main__":
    unittest.main()

import importlib.util
import subprocess
import sys
import tempfile
import unittest
import unittest.mock
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "tools" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)

BENCH_OUTPUT = """search_code = 29
search_count = 1025
search_error = 0
search_code = 63
search_count = 983
search_error = 1
failure at 5.2e6 ns: code 63, expected 62
failures = 1
"""


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


class CaseFiles(unittest.TestCase):
    def test_known_case(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "trim_a.txt", "# comment\n\nI1_BASE = 16.0e-6   # trailing\nEXPECT_CODE=3\nOFFSET = -0.01\n")
            self.assertEqual(logic_bench.read_case(path), [("I1_BASE", "16.0e-6"), ("EXPECT_CODE", "3"), ("OFFSET", "-0.01")])

    def test_garbled_lines_fail(self):
        for line in ("I1_BASE 16e-6", "I1_BASE = sixteen", "i1_base = 1", "I1_BASE = 1 2", "= 3"):
            with self.subTest(line=line), tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(logic_bench.BenchError):
                    logic_bench.read_case(write(folder, "trim_b.txt", line + "\n"))

    def test_name_set_twice_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(logic_bench.BenchError):
                logic_bench.read_case(write(folder, "trim_c.txt", "R = 30e3\nR = 31e3\n"))

    def test_project_cases_read(self):
        cases = sorted((ROOT / "tests" / "cases").glob("trim_*.txt"))
        self.assertGreaterEqual(len(cases), 10)
        for case in cases:
            self.assertTrue(logic_bench.read_case(case), case.name)


class BenchOutput(unittest.TestCase):
    def test_known_output(self):
        self.assertEqual(logic_bench.read_figure(BENCH_OUTPUT, "failures"), 1)
        self.assertEqual(logic_bench.searches(BENCH_OUTPUT), [(29, 1025, 0), (63, 983, 1)])

    def test_missing_figure_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.read_figure(BENCH_OUTPUT.replace("failures = 1\n", ""), "failures")

    def test_garbled_figure_fails(self):
        for text in ("failures = x\n", "failures = -1\n", "failures = 1\nfailures = 0\n", "failures = 1.5\n"):
            with self.subTest(text=text), self.assertRaises(logic_bench.BenchError):
                logic_bench.read_figure(text, "failures")

    def test_incomplete_search_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.searches(BENCH_OUTPUT.replace("search_count = 983\n", ""))


class BenchRuns(unittest.TestCase):
    """Whole Icarus runs of the bench on the mid-span case, about a second each."""

    def run_case(self, changes):
        text = (ROOT / "tests" / "cases" / "trim_mid.txt").read_text()
        for name, value in changes.items():
            text = text.replace(f"{name} = ", f"# {name} = ") + f"{name} = {value}\n"
        with tempfile.TemporaryDirectory() as folder:
            return logic_bench.run_case(Path(folder), write(folder, "trim_mid.txt", text))

    def test_mid_case_passes(self):
        failures, results, _ = self.run_case({})
        self.assertEqual(failures, 0)
        self.assertEqual(results[0][0], 29)

    def test_wrong_expectations_are_counted(self):
        failures, results, lines = self.run_case({"EXPECT_CODE": 30, "EXPECT_ERROR": 1})
        self.assertEqual(failures, 2)
        self.assertEqual(results[0][0], 29)
        self.assertEqual(len(lines), 2)

    def test_unknown_parameter_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            self.run_case({"NOKIT_PARAMETER": 1})

    def test_reset_test_counts_unknown_bits(self):
        # a stand-in whose count is never driven and whose trim is reset: 16 unknown bits
        stand_in = """module trim_search (input logic clk, rst_n, start, osc, input logic [15:0] target,
          output logic [5:0] trim, output logic busy, done, error, output logic [15:0] count);
          always_ff @(posedge clk or negedge rst_n) if (!rst_n) trim <= '0;
          assign busy = 1'b0, done = 1'b0, error = 1'b0;
        endmodule
        """
        with tempfile.TemporaryDirectory() as folder:
            failures, unknown, _, _ = logic_bench.run_reset(Path(folder), "stand_in", [write(folder, "stand_in.sv", stand_in)])
            self.assertEqual(unknown, 16)
            self.assertGreater(failures, 0)
            failures, unknown, results, _ = logic_bench.run_reset(Path(folder), "rtl", [logic_bench.RTL])
            self.assertEqual((failures, unknown), (0, 0))
            self.assertEqual([code for code, _, _ in results], ["29", "29"])

    def test_reset_test_catches_start_before_the_release(self):
        # deliberate test bug, in a copy: the search state leaves reset with rst_n itself, so start held
        # through the release acts too early
        text = logic_bench.RTL.read_text()
        early = text.replace("always_ff @(posedge clk or negedge reset_n) begin\n    if (!reset_n) begin\n      state <= IDLE;",
                             "always_ff @(posedge clk or negedge rst_n) begin\n    if (!rst_n) begin\n      state <= IDLE;")
        self.assertNotEqual(early, text)
        with tempfile.TemporaryDirectory() as folder:
            failures, unknown, _, lines = logic_bench.run_reset(Path(folder), "early", [write(folder, "early.sv", early)])
        self.assertEqual(unknown, 0)
        self.assertGreater(failures, 0)
        self.assertTrue(any("before the synchroniser releases" in line for line in lines), lines)

    def test_reset_test_without_searches_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            bench = write(folder, "short_tb.sv", logic_bench.RESET_BENCH.read_text().replace(
                '$display("search_code = %0d", trim);', ""))
            with unittest.mock.patch.object(logic_bench, "RESET_BENCH", bench):
                with self.assertRaises(logic_bench.BenchError):
                    logic_bench.run_reset(Path(folder), "rtl", [logic_bench.RTL])

    def test_command_fails_without_cases(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, str(ROOT / "tools" / "logic_bench.py"), "--out", folder,
                                   "--cases", str(Path(folder) / "trim_*.txt")], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("failures =", done.stdout)


if __name__ == "__main__":
    unittest.main()

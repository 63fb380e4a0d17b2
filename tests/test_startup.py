import contextlib
import io
import os
import sys
import tempfile
import unittest
from unittest import mock
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import startup  # noqa: E402

VDDL = 1.2


def waveform(vdd, clock_start, period=800e-9, high_share=0.5, end=16e-6, step=2e-9, glitch=None):
    """A supply ramp over 10 us and a square clock from clock_start, sampled every step."""
    times, sources, clocks = [], [], []
    count = int(end / step)
    for index in range(count + 1):
        time = index * step
        times.append(time)
        sources.append(vdd * min(1.0, time / 10e-6))
        running = time >= clock_start and ((time - clock_start) % period) < high_share * period
        level = VDDL if running else 0.0
        if glitch and glitch[0] <= time < glitch[1]:
            level = VDDL
        clocks.append(level)
    return times, sources, clocks


def edge_clock(vdd, edges, high_time=400e-9, end=16e-6, step=2e-9):
    """The same supply ramp with a clock that rises at the given times and stays high for high_time."""
    times, sources, _ = waveform(vdd, end, end=end, step=step)
    clocks = [VDDL if any(0 <= time - edge < high_time for edge in edges) else 0.0 for time in times]
    return times, sources, clocks


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def write_table(text):
    path = Path(tempfile.mkdtemp()) / "startup.txt"
    path.write_text(text)
    return path


def growing_edges(first, period, growth, end):
    edges = []
    while first < end:
        edges.append(first)
        first += period
        period *= growth
    return edges


class KnownAnswers(unittest.TestCase):
    def test_running_before_the_crossing(self):
        # crossing at 10 us * 3.0 / 3.3 = 9.0909 us, next rising edge at 9.8 us
        periods, start, edge, settled = startup.startup_periods(*waveform(3.3, 5.0e-6), 3.3, VDDL)
        self.assertAlmostEqual(start, 10e-6 * 3.0 / 3.3, delta=2e-9)
        self.assertAlmostEqual(edge, 9.8e-6, delta=3e-9)
        self.assertAlmostEqual(periods, (9.8e-6 - 10e-6 * 3.0 / 3.3) / 800e-9, delta=0.01)
        self.assertAlmostEqual(settled, 800e-9, delta=4e-9)

    def test_late_start_at_three_volts(self):
        # the source ends exactly at 3.0 V, so the crossing is the end of the ramp
        periods, start, edge, _ = startup.startup_periods(*waveform(3.0, 11.6e-6), 3.0, VDDL)
        self.assertAlmostEqual(start, 10e-6, delta=3e-9)
        self.assertAlmostEqual(periods, 2.0, delta=0.01)

    def test_rising_not_falling_edge(self):
        # a 25 % clock: a falling edge would read 0.25 period later
        periods, *_ = startup.startup_periods(*waveform(3.0, 11.6e-6, high_share=0.25), 3.0, VDDL)
        self.assertAlmostEqual(periods, 2.0, delta=0.01)

    def test_lone_early_edge_is_not_steady(self):
        # one transition after the crossing, then silence, then steady oscillation from 12.4 us
        periods, _, edge, _ = startup.startup_periods(*waveform(3.0, 12.4e-6, glitch=(10.5e-6, 10.9e-6)), 3.0, VDDL)
        self.assertAlmostEqual(edge, 12.4e-6, delta=3e-9)
        self.assertAlmostEqual(periods, 3.0, delta=0.01)


class NoSteadyOscillation(unittest.TestCase):
    def assert_lower_bound(self, result, periods):
        self.assertIsNone(result[2])
        self.assertIsNone(result[3])
        self.assertAlmostEqual(result[0], periods, delta=0.01)

    def test_dead_clock_reads_the_run_after_the_crossing(self):
        # crossing at 9.0909 us, run ends at 16 us
        times, sources, _ = waveform(3.3, 20e-6)
        result = startup.startup_periods(times, sources, [0.0] * len(times), 3.3, VDDL)
        self.assert_lower_bound(result, (16e-6 - 10e-6 * 3.0 / 3.3) / 800e-9)

    def test_half_swing_clock(self):
        times, sources, clocks = waveform(3.0, 5e-6)
        result = startup.startup_periods(times, sources, [0.5 * level for level in clocks], 3.0, VDDL)
        self.assert_lower_bound(result, 7.5)

    def test_one_two_and_three_edges(self):
        for count in (1, 2, 3):
            with self.subTest(edges=count):
                result = startup.startup_periods(*edge_clock(3.0, [10.4e-6 + 0.8e-6 * index for index in range(count)]), 3.0, VDDL)
                self.assert_lower_bound(result, 7.5)

    def test_clock_that_never_settles(self):
        # each period 10 % longer than the one before
        result = startup.startup_periods(*edge_clock(3.0, growing_edges(5e-6, 400e-9, 1.1, 16e-6), high_time=200e-9), 3.0, VDDL)
        self.assert_lower_bound(result, 7.5)

    def test_limping_clock(self):
        # periods of 700 and 900 ns in turn
        edges = [5e-6 + 1.6e-6 * (index // 2) + 0.7e-6 * (index % 2) for index in range(14)]
        result = startup.startup_periods(*edge_clock(3.0, edges, high_time=300e-9), 3.0, VDDL)
        self.assert_lower_bound(result, 7.5)

    def test_clock_that_stops_after_the_crossing(self):
        result = startup.startup_periods(*edge_clock(3.0, [5e-6 + 0.8e-6 * index for index in range(8)]), 3.0, VDDL)
        self.assert_lower_bound(result, 7.5)

    def test_short_run_fails(self):
        # 2 us after the crossing could not show four edges, and 2.5 periods would pass
        times, sources, _ = waveform(3.0, 20e-6, end=12e-6)
        with self.assertRaises(startup.StartupError):
            startup.startup_periods(times, sources, [0.0] * len(times), 3.0, VDDL)

    def test_printed_as_a_lower_bound(self):
        times, sources, _ = waveform(3.0, 20e-6)
        path = write_table("".join(f"{t:.12e} {s:.6e} 0\n" for t, s in zip(times, sources)))
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(startup.main([str(path), "--vdd", "3.0", "--vddl", "1.2"]), 0)
        printed = figures(output.getvalue())
        self.assertAlmostEqual(printed["periods"], 7.5, delta=0.01)
        self.assertEqual(printed["periods_lower_bound"], 1)
        self.assertNotIn("first_edge_us", printed)


class BadInput(unittest.TestCase):
    def test_missing_file_fails(self):
        self.assertEqual(startup.main([str(Path(tempfile.mkdtemp()) / "absent.txt"), "--vdd", "3.0", "--vddl", "1.2"]), 1)

    def test_garbled_line_fails(self):
        path = write_table("0 0 0\n1e-9 0.1 nan-ish\n")
        with self.assertRaises(startup.StartupError):
            startup.read_table(path)

    def test_two_columns_fail(self):
        path = write_table("0 0\n1e-9 0.1\n")
        with self.assertRaises(startup.StartupError):
            startup.read_table(path)

    def test_supply_that_never_arrives_fails(self):
        times, _, clocks = waveform(3.0, 5e-6)
        with self.assertRaises(startup.StartupError):
            startup.startup_periods(times, [2.5] * len(times), clocks, 3.0, VDDL)

    def test_whole_table_is_read(self):
        path = write_table("".join(f"{t:.12e} {s:.6e} {c:.6e}\n" for t, s, c in zip(*waveform(3.0, 11.6e-6))))
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            self.assertEqual(startup.main([str(path), "--vdd", "3.0", "--vddl", "1.2"]), 0)
        printed = figures(output.getvalue())
        self.assertAlmostEqual(printed["periods"], 2.0, delta=0.01)
        self.assertEqual(printed["periods_lower_bound"], 0)

    def test_missing_supply_voltage_fails(self):
        path = write_table("".join(f"{t:.12e} {s:.6e} {c:.6e}\n" for t, s, c in zip(*waveform(3.0, 11.6e-6))))
        with mock.patch.dict(os.environ), contextlib.redirect_stderr(io.StringIO()):
            os.environ.pop("SIGNOFF_VDD", None)
            self.assertEqual(startup.main([str(path), "--vddl", "1.2"]), 1)


if __name__ == "__main__":
    unittest.main()

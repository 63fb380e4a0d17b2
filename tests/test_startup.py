import sys
import tempfile
import unittest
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


class BadInput(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "startup.txt"
        path.write_text(text)
        return path

    def test_missing_file_fails(self):
        self.assertEqual(startup.main([str(Path(tempfile.mkdtemp()) / "absent.txt"), "--vdd", "3.0", "--vddl", "1.2"]), 1)

    def test_garbled_line_fails(self):
        path = self.write("0 0 0\n1e-9 0.1 nan-ish\n")
        with self.assertRaises(startup.StartupError):
            startup.read_table(path)

    def test_two_columns_fail(self):
        path = self.write("0 0\n1e-9 0.1\n")
        with self.assertRaises(startup.StartupError):
            startup.read_table(path)

    def test_dead_clock_fails(self):
        times, sources, _ = waveform(3.0, 20e-6)
        with self.assertRaises(startup.StartupError):
            startup.startup_periods(times, sources, [0.0] * len(times), 3.0, VDDL)

    def test_supply_that_never_arrives_fails(self):
        times, _, clocks = waveform(3.0, 5e-6)
        with self.assertRaises(startup.StartupError):
            startup.startup_periods(times, [2.5] * len(times), clocks, 3.0, VDDL)

    def test_half_swing_clock_fails(self):
        times, sources, clocks = waveform(3.0, 5e-6)
        with self.assertRaises(startup.StartupError):
            startup.startup_periods(times, sources, [0.5 * level for level in clocks], 3.0, VDDL)

    def test_whole_table_is_read(self):
        path = self.write("".join(f"{t:.12e} {s:.6e} {c:.6e}\n" for t, s, c in zip(*waveform(3.0, 11.6e-6))))
        self.assertEqual(startup.main([str(path), "--vdd", "3.0", "--vddl", "1.2"]), 0)


if __name__ == "__main__":
    unittest.main()

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import fm_bench  # noqa: E402
from drift import DriftError  # noqa: E402

LOGIC = 1.2
EDGE = 1e-9
STIMULUS_EDGE = 5e-9
LEAK = 0.27e-6


def hold(source, period, count, mode=1, phase=0.1, holding=None, first=None, pin=None, duty=0.5):
    """One stretch of the run: the stimulus, its settled period and how many whole periods it lasts."""
    return {"source": source, "pin": source + LEAK if pin is None and source else (pin or 0.0), "mode": mode,
            "period": period, "count": count, "phase": phase, "holding": holding, "first": first, "duty": duty}


def clock_edges(stretches, start=6e-6):
    """Rising edges, the duty cycle of each period and the change times of a run made of stretches."""
    rising, duties, moments = [start], [], []
    for number, stretch in enumerate(stretches):
        if number:
            holding = stretch["holding"] or stretches[number - 1]["period"]
            moments.append(rising[-1] + stretch["phase"] * holding)
            rising.append(rising[-1] + holding)
            duties.append(stretches[number - 1]["duty"])
        for index in range(stretch["count"]):
            length = stretch["first"] if index == 0 and stretch["first"] else stretch["period"]
            rising.append(rising[-1] + length)
            duties.append(stretch["duty"])
    return rising, duties, moments


def write_run(stretches, folder, start=6e-6):
    rising, duties, moments = clock_edges(stretches, start)
    clock = [(0.0, 0.0)]
    for edge, following, duty in zip(rising, rising[1:], duties):
        fall = edge + duty * (following - edge)
        clock += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, LOGIC), (fall - EDGE / 2, LOGIC), (fall + EDGE / 2, 0.0)]
    end = rising[-1] + 5e-9
    clock += [(rising[-1] - EDGE / 2, 0.0), (rising[-1] + EDGE / 2, LOGIC), (end, LOGIC)]

    columns = {}
    for name, key, scale in (("source", "source", 1.0), ("pin", "pin", 1.0), ("mode", "mode", LOGIC)):
        points = [(0.0, stretches[0][key] * scale)]
        for moment, before, after in zip(moments, stretches, stretches[1:]):
            points += [(moment - STIMULUS_EDGE / 2, before[key] * scale), (moment + STIMULUS_EDGE / 2, after[key] * scale)]
        points.append((end, stretches[-1][key] * scale))
        columns[name] = points

    grid = {round(index * 20e-9, 15) for index in range(int(end / 20e-9) + 1)}
    times = sorted(grid | {time for time, _ in clock} | {time for points in columns.values() for time, _ in points})
    times = [time for time in times if 0 <= time <= end]

    def at(points, time):
        for (t1, v1), (t2, v2) in zip(points, points[1:]):
            if t1 <= time <= t2:
                return v1 if t2 == t1 else v1 + (v2 - v1) * (time - t1) / (t2 - t1)
        return points[-1][1]

    lines, written = [" ".join(fm_bench.FM_COLUMNS)], set()
    for time in times:
        values = [time, at(clock, time), at(columns["source"], time), at(columns["pin"], time),
                  at(columns["mode"], time)]
        line = " ".join(f"{value:.12e}" for value in values)
        if line.split()[0] not in written:
            written.add(line.split()[0])
            lines.append(line)
    path = Path(folder) / "run.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_of(bench, stretches):
    with tempfile.TemporaryDirectory() as folder:
        data = fm_bench.read_waveform(write_run(stretches, folder), fm_bench.FM_COLUMNS)
        return fm_bench.BENCHES[bench](data, LOGIC)


class Static(unittest.TestCase):
    REFERENCE, ZERO, OFF = 777.45e-9, 777.0e-9, 777.6e-9

    def run_static(self, order=("reference", "zero", "off"), **changes):
        stretches = {"reference": hold(0.0, self.REFERENCE, 2, mode=0),
                     "zero": hold(0.0, self.ZERO, 2, mode=1, holding=850e-9),
                     "off": hold(10e-6, self.OFF, 2, mode=0)}
        stretches.update(changes)
        return figures_of("static", [stretches[name] for name in order])

    def test_known_answer(self):
        figures = self.run_static()
        # a shorter period is a higher frequency
        self.assertAlmostEqual(figures["fm_zero_pct"], 100 * (777.45 / 777.0 - 1), places=4)
        self.assertAlmostEqual(figures["fm_off_pct"], 100 * (777.45 / 777.6 - 1), places=4)
        self.assertAlmostEqual(figures["ifm_off_ua"], 10.27, places=4)
        self.assertAlmostEqual(figures["ifm_zero_ua"], 0.0, places=6)

    def test_order_does_not_matter(self):
        figures = self.run_static(order=("off", "zero", "reference"))
        self.assertAlmostEqual(figures["fm_zero_pct"], 100 * (777.45 / 777.0 - 1), places=4)
        self.assertAlmostEqual(figures["fm_off_pct"], 100 * (777.45 / 777.6 - 1), places=4)

    def test_leak_with_the_source_off_fails(self):
        with self.assertRaises(DriftError):
            self.run_static(zero=hold(0.0, self.ZERO, 2, mode=1, pin=0.3e-6))

    def test_missing_or_repeated_segment_fails(self):
        with self.assertRaises(DriftError):
            self.run_static(order=("reference", "zero"))
        with self.assertRaises(DriftError):
            self.run_static(order=("reference", "zero", "reference", "off"))

    def test_unsettled_segment_fails(self):
        with self.assertRaises(DriftError):
            self.run_static(zero=hold(0.0, self.ZERO, 1, mode=1))


def sweep_run(points, edges, top_duty=0.48):
    """Settled fm-high points, then fm edges at the top current, each with its holding and first period."""
    stretches = [hold(source, period, 3 if number == 0 else 2, duty=top_duty if number == len(points) - 1 else 0.5)
                 for number, (source, period) in enumerate(points)]
    top_source, top_period = points[-1]
    for number, (mode, phase, holding, first) in enumerate(edges):
        period = top_period if mode else 777.45e-9
        stretches.append(hold(top_source, period, 2 if number == 0 else 1, mode=mode, phase=phase, holding=holding,
                              first=first))
    return stretches


class Sweep(unittest.TestCase):
    # frequencies on a straight line in the pin current (source + LEAK), with the middle point bowed up
    SOURCES = [1e-6, 3.25e-6, 5.5e-6, 7.75e-6, 10e-6]

    def frequency(self, source):
        return 1.3e6 + 17e3 * (source + LEAK) / 1e-6

    def points(self, bow=0.0):
        points = []
        for source in self.SOURCES:
            frequency = self.frequency(source) + (bow if source == 5.5e-6 else 0.0)
            points.append((source, 1 / frequency))
        return points

    def edges(self, down_holding=800e-9, up_first=None):
        top = self.points()[-1][1]
        return [(0, 0.125, down_holding, None), (1, 0.375, None, up_first), (0, 0.625, None, None),
                (1, 0.875, None, None)]

    def test_known_answer(self):
        # 1.53 kHz above the line on a span of 9 x 17 kHz is 1 %
        figures = figures_of("sweep", sweep_run(self.points(bow=1.53e3), self.edges()))
        self.assertAlmostEqual(figures["fm_linearity_pct"], 1.0, places=2)
        self.assertAlmostEqual(figures["point3_deviation_pct"], 1.0, places=2)
        self.assertAlmostEqual(figures["fm_sensitivity_khz_per_ua"], 17.0, places=3)
        self.assertAlmostEqual(figures["fm_duty_pct"], 48.0, places=2)
        self.assertAlmostEqual(figures["point1_ifm_ua"], 1.27, places=4)

    def test_bow_of_either_sign(self):
        for bow in (1.53e3, -1.53e3):
            figures = figures_of("sweep", sweep_run(self.points(bow=bow), self.edges()))
            self.assertAlmostEqual(figures["fm_linearity_pct"], 1.0, places=2, msg=bow)

    def test_edge_excess(self):
        # fm low settles at 777.45 ns, so a holding period of 816.32 ns is 5 % beyond the longer settled period
        figures = figures_of("sweep", sweep_run(self.points(), self.edges(down_holding=816.3225e-9)))
        self.assertAlmostEqual(figures["fm_edge_down_pct"], 5.0, places=2)
        self.assertAlmostEqual(figures["fm_edge_pct"], 5.0, places=2)
        self.assertAlmostEqual(figures["fm_edge_up_pct"], 0.0, places=6)

    def test_edge_below_the_range(self):
        # a first period 3 % shorter than the settled fm-high period
        top = self.points()[-1][1]
        figures = figures_of("sweep", sweep_run(self.points(), self.edges(up_first=0.97 * top)))
        self.assertAlmostEqual(figures["fm_edge_up_pct"], 3.0, places=2)
        self.assertAlmostEqual(figures["fm_edge_pct"], 3.0, places=2)

    def test_worst_edge_in_both_orders(self):
        top = self.points()[-1][1]
        first = figures_of("sweep", sweep_run(self.points(), self.edges(down_holding=800e-9, up_first=0.97 * top)))
        second = figures_of("sweep", sweep_run(self.points(), self.edges(down_holding=810e-9, up_first=0.99 * top)))
        self.assertAlmostEqual(first["fm_edge_pct"], 3.0, places=2)
        self.assertAlmostEqual(second["fm_edge_pct"], 100 * (810 / 777.45 - 1), places=2)

    def test_periods_inside_the_range_have_no_excess(self):
        figures = figures_of("sweep", sweep_run(self.points(), self.edges(down_holding=770e-9)))
        self.assertAlmostEqual(figures["fm_edge_pct"], 0.0, places=6)

    def test_too_few_points_fail(self):
        with self.assertRaises(DriftError):
            figures_of("sweep", sweep_run(self.points()[1:], self.edges()))

    def test_edges_in_one_direction_only_fail(self):
        with self.assertRaises(DriftError):
            figures_of("sweep", sweep_run(self.points(), self.edges()[:1]))


class Step(unittest.TestCase):
    LOW, HIGH = 763.48e-9, 682.79e-9
    PHASES = (0.125, 0.375, 0.625, 0.875)

    def run_steps(self, up_errors, down_errors, phases=PHASES):
        stretches = [hold(1e-6, self.LOW, 3)]
        for number, (phase, up, down) in enumerate(zip(phases, up_errors, down_errors)):
            last = number == len(phases) - 1
            stretches.append(hold(10e-6, self.HIGH, 2 if number == 0 else 1, phase=phase, first=self.HIGH * (1 + up)))
            stretches.append(hold(1e-6, self.LOW, 2 if last else 1, phase=phase, first=self.LOW * (1 + down)))
        return figures_of("step", stretches)

    def test_known_answer(self):
        figures = self.run_steps((0.0, 0.002, -0.004, 0.013), (0.0, 0.001, 0.0, -0.0154))
        self.assertAlmostEqual(figures["fm_step_up_pct"], 1.3, places=3)
        self.assertAlmostEqual(figures["fm_step_down_pct"], -1.54, places=3)
        self.assertAlmostEqual(figures["fm_step_pct"], -1.54, places=3)
        self.assertAlmostEqual(figures["step7_up_phase"], 0.875, places=4)
        self.assertAlmostEqual(figures["period_high_ns"], 682.79, places=3)

    def test_worst_in_both_orders(self):
        figures = self.run_steps((0.013, 0.0, 0.0, -0.004), (-0.0154, 0.0, 0.001, 0.0))
        self.assertAlmostEqual(figures["fm_step_up_pct"], 1.3, places=3)
        self.assertAlmostEqual(figures["fm_step_pct"], -1.54, places=3)
        figures = self.run_steps((0.0, 0.0, 0.0, -0.02), (0.0, 0.0, 0.001, 0.0))
        self.assertAlmostEqual(figures["fm_step_pct"], -2.0, places=3)

    def test_phases_bunched_together_fail(self):
        with self.assertRaises(DriftError):
            self.run_steps((0.0,) * 4, (0.0,) * 4, phases=(0.1, 0.15, 0.2, 0.25))

    def test_too_few_steps_fail(self):
        with self.assertRaises(DriftError):
            self.run_steps((0.0,) * 3, (0.0,) * 3, phases=(0.125, 0.375, 0.625))


class Levels(unittest.TestCase):
    def test_edge_sample_does_not_set_the_level(self):
        # the last sample of the edge reads 0.7 % short of the level that follows it
        times = [index * 1e-9 for index in range(200)]
        values = [0.0] * 100 + [0.993e-6] + [1e-6] * 99
        runs = fm_bench.levels(times, values, 10e-9)
        self.assertEqual(len(runs), 2)
        self.assertEqual(runs[1][2], 1e-6)
        found, _ = fm_bench.changes(times, values)
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0], 99e-9 + 1e-9 * 0.5 / 0.993, delta=1e-15)


class Files(unittest.TestCase):
    def test_missing_or_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "fm_static.txt"
            header = " ".join(fm_bench.FM_COLUMNS)
            for text in (None, "", header + "\n0 0 0 0 0\n1e-9 0 0 x 0\n2e-9 0 0 0 0\n",
                         "time v(clk)\n0 0\n1e-9 0\n2e-9 0\n", header + "\n0 0 0 0 0\n"):
                if text is None:
                    path.unlink(missing_ok=True)
                else:
                    path.write_text(text)
                out, err = io.StringIO(), io.StringIO()
                with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                    self.assertEqual(fm_bench.main(["static", str(path), "--vddl", "1.2"]), 1, msg=repr(text))
                self.assertEqual(out.getvalue(), "")

    def test_dead_clock_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "fm_static.txt"
            rows = [" ".join(fm_bench.FM_COLUMNS)] + [f"{index * 1e-8:e} 0 0 0 0" for index in range(100)]
            path.write_text("\n".join(rows) + "\n")
            with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(fm_bench.main(["static", str(path), "--vddl", "1.2"]), 1)

    def test_printed_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            stretches = [hold(0.0, 777.45e-9, 2, mode=0), hold(0.0, 777.0e-9, 2, mode=1),
                         hold(10e-6, 777.45e-9, 2, mode=0)]
            path = write_run(stretches, folder)
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                self.assertEqual(fm_bench.main(["static", str(path), "--vddl", "1.2"]), 0)
        printed = dict(line.split(" = ") for line in out.getvalue().splitlines())
        self.assertAlmostEqual(float(printed["fm_zero_pct"]), 100 * (777.45 / 777.0 - 1), places=4)


if __name__ == "__main__":
    unittest.main()

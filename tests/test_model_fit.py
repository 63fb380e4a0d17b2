import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import model_fit  # noqa: E402
from drift import DriftError  # noqa: E402

STEP = 0.05e-9


def flip_waveform(td, outward, inward, capacitance=10e-12, tail=0.0, tau=40e-9, transition=0.0):
    """A capacitor forced up through 0.3 V at outward / C and back, with the core current reversing td later."""
    slope = outward / capacitance
    crossed = 100e-9
    reversal = crossed + td
    times, level, current = [], [], []
    for index in range(int(1000e-9 / STEP) + 1):
        time = index * STEP
        times.append(time)
        # triangle whose apex lies 30 ns after the crossing
        apex = crossed + 30e-9
        if time <= apex:
            level.append(0.3 + slope * (time - crossed))
        else:
            level.append(0.3 + slope * 30e-9 - slope * (time - apex))
        if transition and abs(time - reversal) < transition / 2:
            share = (time - reversal) / transition + 0.5
            current.append(outward - share * (outward + inward))
        elif time < reversal:
            current.append(outward)
        else:
            current.append(-inward + tail * math.exp(-(time - reversal) / tau))
    return times, level, current


class LoopDelay(unittest.TestCase):
    def delay(self, **settings):
        td, outward, inward = settings.pop("td"), settings.pop("outward"), settings.pop("inward")
        times, level, current = flip_waveform(td, outward, inward, **settings)
        return model_fit.loop_delay(times, level, current, 0.3, -0.3, 10e-12, outward, inward, 0.0, times[-1])

    def test_sharp_reversal(self):
        self.assertAlmostEqual(self.delay(td=12e-9, outward=17e-6, inward=15e-6), 12e-9, delta=0.05e-9)
        self.assertAlmostEqual(self.delay(td=24e-9, outward=17e-6, inward=15e-6), 24e-9, delta=0.05e-9)

    def test_unequal_currents_in_both_directions(self):
        self.assertAlmostEqual(self.delay(td=12e-9, outward=15e-6, inward=17e-6), 12e-9, delta=0.05e-9)
        self.assertAlmostEqual(self.delay(td=12e-9, outward=17e-6, inward=15e-6), 12e-9, delta=0.05e-9)

    def test_swapped_currents_are_caught(self):
        times, level, current = flip_waveform(12e-9, 17e-6, 15e-6)
        swapped = model_fit.loop_delay(times, level, current, 0.3, -0.3, 10e-12, 15e-6, 17e-6, 0.0, times[-1])
        self.assertGreater(abs(swapped - 12e-9), 1e-9)

    def test_symmetric_transition_reverses_at_its_middle(self):
        self.assertAlmostEqual(self.delay(td=12e-9, outward=17e-6, inward=15e-6, transition=4e-9), 12e-9,
                               delta=0.05e-9)

    def test_tail_counts_as_delay(self):
        # a deficit of 0.4 uA decaying over 40 ns holds back 16 fC, 0.5 ns at 32 uA of swing
        td = self.delay(td=12e-9, outward=17e-6, inward=15e-6, tail=0.4e-6)
        self.assertAlmostEqual(td, 12e-9 + 0.4e-6 * 40e-9 / 32e-6, delta=0.05e-9)

    def test_falling_crossing_is_not_taken(self):
        # the window opens after the rising crossing, so only the falling one at 0.3 V is left, where the
        # current has already reversed and the charge runs the wrong way
        times, level, current = flip_waveform(12e-9, 17e-6, 15e-6)
        with self.assertRaises(DriftError):
            model_fit.loop_delay(times, level, current, 0.3, -0.3, 10e-12, 17e-6, 15e-6, 120e-9, 200e-9)

    def test_charge_that_never_arrives_fails(self):
        times, level, current = flip_waveform(12e-9, 17e-6, 15e-6)
        with self.assertRaises(DriftError):
            model_fit.loop_delay(times, level, current, 0.3, -0.3, 10e-12, 17e-6, 15e-6, 0.0, 300e-9)


class TwoRates(unittest.TestCase):
    # 15.2 ns fixed and 6.4 mV of overdrive at the rates of codes 0 and 63
    SLOW, FAST = 1.29e6, 2.16e6

    def delay(self, slope):
        return 15.2e-9 + 6.4e-3 / slope

    def test_known_answer(self):
        fixed, overdrive = model_fit.two_rate_delay(self.SLOW, self.delay(self.SLOW), self.FAST,
                                                    self.delay(self.FAST))
        self.assertAlmostEqual(fixed, 15.2e-9, delta=1e-15)
        self.assertAlmostEqual(overdrive, 6.4e-3, delta=1e-9)

    def test_swapped_rates(self):
        fixed, overdrive = model_fit.two_rate_delay(self.FAST, self.delay(self.FAST), self.SLOW,
                                                    self.delay(self.SLOW))
        self.assertAlmostEqual(fixed, 15.2e-9, delta=1e-15)
        self.assertAlmostEqual(overdrive, 6.4e-3, delta=1e-9)

    def test_swapped_delays_turn_the_sign(self):
        fixed, overdrive = model_fit.two_rate_delay(self.SLOW, self.delay(self.FAST), self.FAST,
                                                    self.delay(self.SLOW))
        self.assertAlmostEqual(overdrive, -6.4e-3, delta=1e-9)
        self.assertAlmostEqual(fixed, self.delay(self.FAST) + 6.4e-3 / self.SLOW, delta=1e-15)

    def test_flat_delay_has_no_overdrive(self):
        fixed, overdrive = model_fit.two_rate_delay(self.SLOW, 18e-9, self.FAST, 18e-9)
        self.assertAlmostEqual(fixed, 18e-9, delta=1e-15)
        self.assertAlmostEqual(overdrive, 0.0, delta=1e-12)

    def test_equal_or_bad_rates_fail(self):
        for first, second in ((self.SLOW, self.SLOW), (self.SLOW, 1.01 * self.SLOW), (0.0, self.FAST),
                              (self.SLOW, -self.FAST)):
            with self.assertRaises(DriftError, msg=f"{first} {second}"):
                model_fit.two_rate_delay(first, 20e-9, second, 18e-9)

    def test_delays_of_a_model_loop(self):
        # loop delays taken from flip waveforms at both rates give back the overdrive
        delays = []
        for slope in (self.SLOW, self.FAST):
            current = slope * 10e-12
            times, level, flow = flip_waveform(self.delay(slope), current, current)
            delays.append(model_fit.loop_delay(times, level, flow, 0.3, -0.3, 10e-12, current, current, 0.0,
                                               times[-1]))
        fixed, overdrive = model_fit.two_rate_delay(self.SLOW, delays[0], self.FAST, delays[1])
        self.assertAlmostEqual(fixed, 15.2e-9, delta=0.05e-9)
        self.assertAlmostEqual(overdrive, 6.4e-3, delta=0.05e-3)


class Capacitance(unittest.TestCase):
    def test_known_admittance(self):
        frequency = 1e6
        admittance = complex(2e-9, 2 * math.pi * frequency * 10.1e-12)
        value = model_fit.capacitance_from_admittance(admittance.real, admittance.imag, frequency)
        self.assertAlmostEqual(value, 10.1e-12, delta=1e-16)

    def test_frequency_counts_once(self):
        value = model_fit.capacitance_from_admittance(0.0, 2 * math.pi * 2e6 * 5e-12, 2e6)
        self.assertAlmostEqual(value, 5e-12, delta=1e-16)

    def test_inductive_or_lossy_reading_fails(self):
        with self.assertRaises(DriftError):
            model_fit.capacitance_from_admittance(0.0, -6e-5, 1e6)
        with self.assertRaises(DriftError):
            model_fit.capacitance_from_admittance(1e-5, 6e-5, 1e6)
        with self.assertRaises(DriftError):
            model_fit.capacitance_from_admittance(0.0, 6e-5, 0.0)

    def test_node_from_ramps(self):
        # the driving current is C dv/dt less the core's current, which is the same on both legs
        slope, node, core = 1.7e6, 105e-15, 16.98e-6
        up, down = node * slope - core, -node * slope - core
        self.assertAlmostEqual(model_fit.capacitance_from_ramps(up, down, slope), node, delta=1e-19)
        with self.assertRaises(DriftError):
            model_fit.capacitance_from_ramps(down, up, slope)
        with self.assertRaises(DriftError):
            model_fit.capacitance_from_ramps(up, down, 0.0)


class BitCurrents(unittest.TestCase):
    CURRENTS = {0: 13.0e-6, 1: 13.12e-6, 2: 13.25e-6, 4: 13.49e-6, 8: 14.0e-6, 16: 14.98e-6, 32: 16.96e-6}

    def test_known_currents(self):
        base, bits = model_fit.bit_currents(self.CURRENTS)
        self.assertAlmostEqual(base, 13.0e-6, delta=1e-15)
        expected = [0.12e-6, 0.25e-6, 0.49e-6, 1.0e-6, 1.98e-6, 3.96e-6]
        for bit, value in zip(bits, expected):
            self.assertAlmostEqual(bit, value, delta=1e-15)

    def test_missing_code_fails(self):
        currents = dict(self.CURRENTS)
        del currents[8]
        with self.assertRaises(DriftError):
            model_fit.bit_currents(currents)

    def test_bit_below_base_fails(self):
        with self.assertRaises(DriftError):
            model_fit.bit_currents(dict(self.CURRENTS) | {4: 12.9e-6})


class SplitTransfer(unittest.TestCase):
    BITS = [0.12e-6, 0.25e-6, 0.49e-6, 1.0e-6, 1.98e-6, 3.96e-6]

    def test_known_gains(self):
        # gain 0.999 at code 0 and 0.997 on the 7.8 uA of bits
        base, gain = model_fit.split_transfer(13.0e-6, self.BITS, 13.0e-6, 12.987e-6, 12.987e-6 + 0.997 * 7.8e-6)
        self.assertAlmostEqual(base, 12.987e-6, delta=1e-15)
        self.assertAlmostEqual(gain, 0.997, delta=1e-9)

    def test_base_follows_the_dac_at_code_0(self):
        # a dac bench that reads 0.1 % high at code 0 must not carry into the model
        base, gain = model_fit.split_transfer(13.0e-6, self.BITS, 13.013e-6, 13.0e-6, 20.8e-6)
        self.assertAlmostEqual(base, 13.0e-6 * 13.0 / 13.013, delta=1e-15)
        self.assertAlmostEqual(gain, (20.8e-6 - base) / 7.8e-6, delta=1e-9)

    def test_swapped_codes_fail(self):
        with self.assertRaises(DriftError):
            model_fit.split_transfer(13.0e-6, self.BITS, 13.0e-6, 20.8e-6, 13.0e-6)
        with self.assertRaises(DriftError):
            model_fit.split_transfer(13.0e-6, self.BITS, 0.0, 13.0e-6, 20.8e-6)


class WorstError(unittest.TestCase):
    def test_both_orders(self):
        pairs = [(1.01, 1.0), (1.497, 1.5), (0.97, 1.0)]
        self.assertAlmostEqual(model_fit.worst_error(pairs), 3.0, places=9)
        self.assertAlmostEqual(model_fit.worst_error(pairs[::-1]), 3.0, places=9)
        self.assertAlmostEqual(model_fit.worst_error([(1.02, 1.0), (0.99, 1.0)]), 2.0, places=9)
        self.assertAlmostEqual(model_fit.worst_error([(0.99, 1.0), (1.02, 1.0)]), 2.0, places=9)

    def test_empty_or_broken_fails(self):
        with self.assertRaises(DriftError):
            model_fit.worst_error([])
        with self.assertRaises(DriftError):
            model_fit.worst_error([(1.0, 0.0)])
        with self.assertRaises(DriftError):
            model_fit.worst_error([(float("nan"), 1.0)])


class Waveform(unittest.TestCase):
    COLUMNS = ["time", "v(a)", "i(b)"]

    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "wave.txt"
            path.write_text(text)
            return model_fit.read_waveform(path, self.COLUMNS)

    def test_good_file(self):
        data = self.read(" time v(a) i(b)\n0 1 2\n1e-9 1.5 2.5\n2e-9 2 3\n")
        self.assertEqual(data["v(a)"], [1.0, 1.5, 2.0])

    def test_garbled_files_fail(self):
        for text in ("", " time v(a)\n0 1\n1 2\n2 3\n", " time v(a) i(b)\n0 1 2\n1e-9 x 3\n2e-9 2 3\n",
                     " time v(a) i(b)\n0 1 2\n1e-9 1\n2e-9 2 3\n", " time v(a) i(b)\n0 1 2\n2e-9 1 2\n1e-9 2 3\n",
                     " time v(a) i(b)\n0 1 2\n1e-9 nan 2\n2e-9 2 3\n", " time v(a) i(b)\n0 1 2\n"):
            with self.assertRaises(DriftError, msg=repr(text)):
                self.read(text)

    def test_missing_file_fails(self):
        with self.assertRaises(DriftError):
            model_fit.read_waveform("/nonexistent/wave.txt", self.COLUMNS)

    def test_window_arithmetic(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [0.0, 1.0, 2.0, 3.0, 4.0]
        self.assertAlmostEqual(model_fit.mean_between(times, values, 0.5, 3.5), 2.0)
        self.assertAlmostEqual(model_fit.crossing(times, values, 2.5, 0.0, 4.0), 2.5)
        with self.assertRaises(DriftError):
            model_fit.crossing(times, values, 5.0, 0.0, 4.0)
        with self.assertRaises(DriftError):
            model_fit.settled_mean(times, values, 0.0, 4.0, 1e-3)
        self.assertAlmostEqual(model_fit.settled_mean(times, [2.0] * 5, 0.0, 4.0, 1e-3), 2.0)


class StubCorner:
    def __init__(self, log):
        self.log = log

    def run(self, deck, name, parameters=None):
        return self.log


DAC_LOG = "".join(f"i1_code{code} = {13.0e-6 + 0.1205e-6 * code!r}\ni2_code{code} = 1.03e-05\n"
                  for code in (0, 1, 2, 4, 8, 16, 32, 63))
# code 32 carries 16.856 uA, and a quarter of the pin current is added with fm high
DAC_LOG += ("i1_fm_base = 1.6856e-05\ni1_fm_zero = 1.6856e-05\ni1_fm_low = 1.71735e-05\nifm_fm_low = 1.27e-06\n"
            "i1_fm_high = 1.94185e-05\nifm_fm_high = 1.025e-05\ni1_fm_off = 1.6856e-05\n")
RC_LOG = ("r_up_ohm = 28835.9\nr_down_ohm = 28836\nc_admittance_real = 5.9e-11\n"
          "c_admittance_imag = 6.29195e-05\nc_frequency = 1e+06\n")


class Logs(unittest.TestCase):
    def test_good_logs(self):
        dac = model_fit.fit_dac(StubCorner(DAC_LOG))
        self.assertAlmostEqual(dac["bits"][5], 32 * 0.1205e-6, delta=1e-15)
        self.assertAlmostEqual(dac["superposition_pct"], 0.0, places=9)
        self.assertAlmostEqual(dac["fm_ratio"], 0.25, places=9)
        self.assertAlmostEqual(dac["fm_ratio_low"], 0.25, places=9)
        self.assertAlmostEqual(dac["fm_zero_pct"], 0.0, places=9)
        rc = model_fit.fit_rc(StubCorner(RC_LOG))
        self.assertAlmostEqual(rc["r"], 28835.95, places=6)
        self.assertAlmostEqual(rc["c_timing"], 6.29195e-05 / (2 * math.pi * 1e6), delta=1e-18)

    def test_missing_figure_fails(self):
        with self.assertRaises(DriftError):
            model_fit.fit_dac(StubCorner(DAC_LOG.replace("i1_code8 =", "i1_code9 =")))
        with self.assertRaises(DriftError):
            model_fit.fit_dac(StubCorner(DAC_LOG.replace("ifm_fm_high =", "ifm_high =")))
        with self.assertRaises(DriftError):
            model_fit.fit_rc(StubCorner(RC_LOG.replace("c_frequency", "frequency")))

    def test_ngspice_error_fails(self):
        with self.assertRaises(DriftError):
            model_fit.fit_dac(StubCorner(DAC_LOG + "Error: the operating point at code 4 did not settle\n"))
        with self.assertRaises(DriftError):
            model_fit.fit_rc(StubCorner("doAnalyses: TRAN:  Timestep too small\n" + RC_LOG))

    def test_garbled_figure_fails(self):
        with self.assertRaises(DriftError):
            model_fit.fit_rc(StubCorner(RC_LOG.replace("28836", "28836x")))

    def test_printed_lines(self):
        self.assertEqual(model_fit.printed("search_code = 29\nfailures = 0\n", "search_code", int), 29)
        with self.assertRaises(DriftError):
            model_fit.printed("search_code = 29\nsearch_code = 30\n", "search_code", int)
        with self.assertRaises(DriftError):
            model_fit.printed("failures = 0\n", "search_code", int)
        with self.assertRaises(DriftError):
            model_fit.printed("search_code = x\n", "search_code", int)


class FmRatio(unittest.TestCase):
    def test_known_ratio(self):
        self.assertAlmostEqual(model_fit.fm_ratio(16e-6, 18.5e-6, 10e-6), 0.25, places=12)
        self.assertAlmostEqual(model_fit.fm_ratio(16e-6, 16.25e-6, 1e-6), 0.25, places=12)

    def test_swapped_or_broken_currents_fail(self):
        for base, added, current in ((18.5e-6, 16e-6, 10e-6), (16e-6, 18.5e-6, 0.0), (0.0, 2.5e-6, 10e-6),
                                     (16e-6, 28e-6, 10e-6)):
            with self.assertRaises(DriftError, msg=f"{base} {added} {current}"):
                model_fit.fm_ratio(base, added, current)


def stepped_macro(stretches, logic=1.2, leak=0.27e-6):
    """Sampled run of the stepped macro: (code, fm, source, period in ns) held for three whole periods each."""
    times, rising, changes = [], [6000], []
    for number, (_, _, _, period) in enumerate(stretches):
        if number:
            changes.append(rising[-1] + period // 10)
        rising += [rising[-1] + period * (index + 1) for index in range(3)]
    end = rising[-1] + 2
    columns = {name: [] for name in model_fit.MACRO_COLUMNS}
    for time in range(end + 1):
        stretch = stretches[sum(1 for change in changes if change <= time)]
        code, mode, source, period = stretch
        level = 0.0
        for edge in rising:
            if edge - 1 <= time <= edge + period // 2:
                level = logic * min(1.0, (time - edge + 1) / 2)
        columns["time"].append(time * 1e-9)
        columns["v(clk)"].append(level)
        columns["i(vmeter_source)"].append(source)
        columns["i(vmeter_ifm)"].append(source + leak if source else 0.0)
        columns["v(fm_level)"].append(mode * logic)
        for bit in range(6):
            columns[f"v(s{bit})"].append(logic * ((code >> bit) & 1))
    return columns


class MacroPoints(unittest.TestCase):
    STRETCHES = [(0, 0, 0.0, 1000), (16, 0, 0.0, 900), (48, 0, 0.0, 720), (63, 0, 0.0, 650), (32, 0, 0.0, 780),
                 (32, 1, 1e-6, 766), (32, 1, 10e-6, 684)]

    def test_known_points(self):
        points = model_fit.macro_points(stepped_macro(self.STRETCHES), 1.2)
        self.assertEqual(sorted(points), sorted([(0, 0, 0), (16, 0, 0), (48, 0, 0), (63, 0, 0), (32, 0, 0),
                                                 (32, 1, 1000), (32, 1, 10000)]))
        self.assertAlmostEqual(points[(48, 0, 0)][0], 1e3 / 720, places=6)
        self.assertAlmostEqual(points[(16, 0, 0)][0], 1e3 / 900, places=6)
        frequency, current = points[(32, 1, 10000)]
        self.assertAlmostEqual(frequency, 1e3 / 684, places=6)
        self.assertAlmostEqual(current, 10.27e-6, delta=1e-12)

    def test_repeated_point_fails(self):
        with self.assertRaises(DriftError):
            model_fit.macro_points(stepped_macro(self.STRETCHES + [(32, 0, 0.0, 780)]), 1.2)


class Environment(unittest.TestCase):
    def test_missing_variable_fails_without_figures(self):
        for missing in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDDL"):
            env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": ".",
                   "SIGNOFF_VDDL": "1.2"}
            del env[missing]
            out, err = io.StringIO(), io.StringIO()
            with mock.patch.dict(os.environ, env, clear=True), redirect_stdout(out), redirect_stderr(err):
                self.assertEqual(model_fit.main([]), 1)
            self.assertEqual(out.getvalue(), "")
            self.assertIn(missing, err.getvalue())


    def test_failed_trim_leaves_no_code(self):
        with tempfile.TemporaryDirectory() as folder:
            code_file = Path(folder) / "code"
            code_file.write_text("28\n")
            with mock.patch.dict(os.environ, {}, clear=True), redirect_stdout(io.StringIO()), \
                    redirect_stderr(io.StringIO()):
                self.assertEqual(model_fit.main(["--trim", "--code-file", str(code_file)]), 1)
            self.assertFalse(code_file.exists())


class Model(unittest.TestCase):
    def test_known_period(self):
        # 4 R C I2 / I1 + 4 td = 800 ns + 20 ns, as in the model's own known-answer test
        parameters = {"I1_BASE": 15e-6, "I1_BIT0": 0.1e-6, "I1_BIT1": 0.3e-6, "I1_BIT2": 0.7e-6, "I1_BIT3": 1.1e-6,
                      "I1_BIT4": 1.9e-6, "I1_BIT5": 5e-6, "I1_ASYMMETRY": 0.0, "I2": 10e-6, "R": 30e3, "C": 10e-12,
                      "TD_UPPER": 5e-9, "TD_LOWER": 5e-9, "OVERDRIVE_UPPER": 0.0, "OVERDRIVE_LOWER": 0.0,
                      "OFFSET": 0.0}
        with tempfile.TemporaryDirectory() as folder:
            self.assertAlmostEqual(model_fit.model_frequency(parameters, 0, folder), 1e3 / 820, places=6)
            self.assertAlmostEqual(model_fit.model_frequency(parameters, 41, folder), 1e3 / (12e-3 / 21.2e-6 + 20),
                                   places=6)
            # 40 mV of overdrive in all adds 40m * 10p / I1 to each half period
            parameters.update(OVERDRIVE_UPPER=0.03, OVERDRIVE_LOWER=0.01)
            self.assertAlmostEqual(model_fit.model_frequency(parameters, 0, folder), 1e3 / (820 + 2 * 0.4e-3 / 15e-6),
                                   places=6)
            self.assertAlmostEqual(model_fit.model_frequency(parameters, 41, folder),
                                   1e3 / (12.8e-3 / 21.2e-6 + 20), places=6)

    def test_fm_point(self):
        # a quarter of 4 uA adds 1 uA to code 0, and fm low leaves it out
        parameters = {"I1_BASE": 15e-6, "I2": 10e-6, "R": 30e3, "C": 10e-12, "TD_UPPER": 5e-9, "TD_LOWER": 5e-9,
                      "FM_RATIO": 0.25}
        with tempfile.TemporaryDirectory() as folder:
            self.assertAlmostEqual(model_fit.model_frequency(parameters, 0, folder, 1, 4e-6), 1e3 / 770, places=6)
            self.assertAlmostEqual(model_fit.model_frequency(parameters, 0, folder, 0, 4e-6), 1e3 / 820, places=6)


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
"""Fit the real-number model to block benches at one corner, then compare it with the macro or trim on it."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import fm_bench
from drift import DriftError, deck_body, figure, mean_between, read_waveform, simulate, value_at

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODEL_SOURCES = [ROOT / "model" / "aboard_tick_model.sv", ROOT / "tb" / "model_period_tb.sv"]
SEARCH_SOURCES = [ROOT / "rtl" / "trim_search.sv", ROOT / "model" / "aboard_tick_model.sv",
                  ROOT / "tb" / "trim_search_tb.sv"]

TARGET_MHZ = 1.25
TARGET_COUNT = 1024
TOP_CODE = 63
COMPARE_CODES = (0, 16, 32, 48, TOP_CODE)
# fm points of the comparison, at code 32 with fm high, named by the source's setting in uA
FM_CODE = 32
FM_POINTS = (1, 10)
# the model's frequency against ifm at code 32 with fm high, for the datasheet
FM_TABLE_UA = [step / 2 for step in range(21)]
# the ramp bench runs at these two codes in turn, each flipped at its own loop's ramp rate
RATE_CODES = (0, TOP_CODE)
BIT_CODES = tuple(1 << bit for bit in range(6))

# first guesses, which only place the ramp bench's windows and apexes
WIRING_GUESS = 0.1e-12
LAG_GUESS = 30e-9
APEX_ATTEMPTS = 2

# ngspice's SG13G2 runs stop now and then on a timestep too small at a flip, at a point that moves with the
# step limit, so a ramp run that stops so is taken again with finer limits
STEP_LIMITS = (4e-9, 2e-9, 1e-9)

MACRO_COLUMNS = fm_bench.FM_COLUMNS + fm_bench.BITS
RAMP_COLUMNS = ["time", "v(vc)", "v(vmid)", "i(vmeter_c)", "i(vmeter_r)"]
RAMP_TIMES = ["t_high", "t_cap", "t_cap_end", "t_first", "t_apex1", "t_apex2", "t_apex3", "t_apex4", "t_apex5",
              "t_first_end", "t_switch", "t_second_high", "t_second_first",
              "t_second1", "t_second2", "t_second3", "t_second4", "t_second5", "t_last", "t_low",
              "t_slow_down_start", "t_slow_down_end", "t_slow_up_start", "t_slow_up_end"]


class ApexTooEarly(DriftError):
    pass


# waveform arithmetic

def crossing(times, values, level, start, stop):
    """First time in [start, stop] where values reach level, interpolated linearly."""
    previous = None
    for index, time in enumerate(times):
        if time < start:
            continue
        if time > stop:
            break
        if previous is not None:
            low, high = values[previous] - level, values[index] - level
            if low == 0:
                return times[previous]
            if low * high < 0:
                return times[previous] + (times[index] - times[previous]) * low / (low - high)
        previous = index
    raise DriftError(f"no crossing of {level:g} between {start:g} s and {stop:g} s")


def cumulative_charge(times, current):
    charge = [0.0]
    for index in range(1, len(times)):
        charge.append(charge[-1] + (times[index] - times[index - 1]) * (current[index] + current[index - 1]) / 2)
    return charge


def settled_mean(times, values, start, stop, tolerance):
    """Mean over the window, refused when its two halves differ by more than tolerance of it."""
    middle = (start + stop) / 2
    first, second = mean_between(times, values, start, middle), mean_between(times, values, middle, stop)
    mean = (first + second) / 2
    if mean == 0 or abs(second - first) > tolerance * abs(mean):
        raise DriftError(f"not settled between {start:g} s and {stop:g} s ({first:g} against {second:g})")
    return mean


# fitted quantities

def capacitance_from_admittance(real, imaginary, frequency):
    """C of a capacitor from its admittance at one frequency; a lossy or inductive reading is refused."""
    if frequency <= 0:
        raise DriftError(f"frequency {frequency:g} is not positive")
    if imaginary <= 0:
        raise DriftError(f"the admittance {real:g} + j{imaginary:g} S is not capacitive")
    if abs(real) > 0.01 * imaginary:
        raise DriftError(f"the admittance {real:g} + j{imaginary:g} S is too lossy for a capacitor")
    return imaginary / (2 * math.pi * frequency)


def capacitance_from_ramps(current_up, current_down, slope):
    """Node capacitance from the driving current at one voltage, ramping up and down at +-slope in one state."""
    if slope <= 0:
        raise DriftError(f"ramp rate {slope:g} is not positive")
    value = (current_up - current_down) / (2 * slope)
    if value <= 0:
        raise DriftError(f"node capacitance {value:g} F is not positive")
    return value


def bit_currents(currents):
    """Base current and the six bit currents from code 0 and each bit alone."""
    missing = [code for code in (0,) + BIT_CODES if code not in currents]
    if missing:
        raise DriftError(f"no current at codes {missing}")
    base = currents[0]
    bits = [currents[code] - base for code in BIT_CODES]
    if base <= 0 or any(bit <= 0 for bit in bits):
        raise DriftError(f"base {base:g} A and bits {bits} must be positive")
    return base, bits


def loop_delay(times, level, current, leave, reach, capacitance, outward, inward, start, stop):
    """Loop delay of one flip, from level crossing the threshold `leave` to the reversal that gives the same charge.

    current is the core's current into the capacitor, outward and inward its settled magnitudes before and after
    the flip. The charge from the crossing on is followed until it would carry the capacitor to the other threshold
    `reach`; a model that reverses at once, td after the crossing, takes td (1 + outward / inward) plus
    C |leave - reach| / inward for that."""
    if outward <= 0 or inward <= 0 or capacitance <= 0:
        raise DriftError("currents and capacitance must be positive")
    crossed = crossing(times, level, leave, start, stop)
    charge = cumulative_charge(times, current)
    target = value_at(times, charge, crossed) + capacitance * (reach - leave)
    reached = crossing(times, charge, target, crossed, stop)
    return (reached - crossed - capacitance * abs(reach - leave) / inward) / (1 + outward / inward)


def two_rate_delay(first_slope, first_delay, second_slope, second_delay):
    """Fixed delay and overdrive of td = fixed + overdrive / slope through loop delays at two ramp rates."""
    if first_slope <= 0 or second_slope <= 0:
        raise DriftError(f"ramp rates {first_slope:g} and {second_slope:g} V/s must be positive")
    span = 1 / first_slope - 1 / second_slope
    if abs(span) < 0.1 * max(1 / first_slope, 1 / second_slope):
        raise DriftError(f"ramp rates {first_slope:g} and {second_slope:g} V/s are too close to part the delay")
    overdrive = (first_delay - second_delay) / span
    return first_delay - overdrive / first_slope, overdrive


def split_transfer(base, bits, first_dac, first_core, second_core):
    """Base current and the gain of the bit currents that carry the dac's base and bits to the core's currents.

    first_dac and first_core are the dac's and the core's current at code 0, second_core the core's at code 63.
    The base takes the gain at code 0 and the bits share what code 63 adds to it."""
    if min(base, first_dac, first_core, second_core) <= 0 or sum(bits) <= 0:
        raise DriftError("currents must be positive")
    core_base = first_core / first_dac * base
    if second_core <= core_base:
        raise DriftError(f"the core carries {second_core:g} A at code 63, not more than {core_base:g} A at code 0")
    return core_base, (second_core - core_base) / sum(bits)


def worst_error(pairs):
    """Largest |model - transistor| / transistor in percent over (model, transistor) pairs."""
    if not pairs:
        raise DriftError("no frequencies to compare")
    worst = 0.0
    for model, transistor in pairs:
        if not (transistor > 0 and math.isfinite(model)):
            raise DriftError(f"cannot compare {model} with {transistor}")
        worst = max(worst, abs(model - transistor) / transistor * 100)
    return worst


# ngspice runs

class Corner:
    def __init__(self, env, timeout):
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDDL"):
            if not env.get(key):
                raise DriftError(f"{key} is not set; run this through signoff")
        self.header = Path(env["SIGNOFF_HEADER"]).read_text()
        self.netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        self.netlist_text = self.netlist.read_text()
        self.folder = Path(env["SIGNOFF_DIR"])
        self.timeout = timeout
        try:
            self.logic = float(env["SIGNOFF_VDDL"])
        except ValueError:
            raise DriftError(f"SIGNOFF_VDDL is {env['SIGNOFF_VDDL']!r}, not a voltage") from None

    def run(self, deck, name, parameters=None):
        extra = "".join(f".param {key}={value!r}\n" for key, value in (parameters or {}).items())
        body = deck_body(BENCHES / deck, self.netlist_text)
        return simulate(self.folder, name, self.header, body, self.netlist, extra, self.timeout)


def fm_ratio(base, added, current):
    """Share of the fm pin current that reaches i1."""
    if not (base > 0 and current > 0):
        raise DriftError(f"i1 of {base:g} A and an fm current of {current:g} A give no ratio")
    ratio = (added - base) / current
    if not 0 < ratio < 1:
        raise DriftError(f"the fm current adds {ratio:g} of itself to i1")
    return ratio


def fit_dac(corner):
    log = corner.run("fit_dac.sp", "fit_dac")
    codes = (0,) + BIT_CODES + (TOP_CODE,)
    i1 = {code: figure(log, f"i1_code{code}") for code in codes}
    base, bits = bit_currents(i1)
    fm = {name: figure(log, f"i1_fm_{name}") for name in ("base", "zero", "low", "high", "off")}
    pin = {name: figure(log, f"ifm_fm_{name}") for name in ("low", "high")}
    return {"i1": i1, "base": base, "bits": bits, "i2": figure(log, "i2_code0"),
            "superposition_pct": 100 * (base + sum(bits) - i1[TOP_CODE]) / i1[TOP_CODE],
            "fm_ratio": fm_ratio(fm["base"], fm["high"], pin["high"]),
            "fm_ratio_low": fm_ratio(fm["base"], fm["low"], pin["low"]),
            "fm_zero_pct": 100 * (fm["zero"] / fm["base"] - 1),
            "fm_off_pct": 100 * (fm["off"] / fm["base"] - 1)}


def fit_rc(corner):
    log = corner.run("fit_rc.sp", "fit_rc")
    up, down = figure(log, "r_up_ohm"), figure(log, "r_down_ohm")
    if up <= 0 or down <= 0:
        raise DriftError(f"timing_r reads {up:g} and {down:g} Ohm")
    capacitance = capacitance_from_admittance(figure(log, "c_admittance_real"), figure(log, "c_admittance_imag"),
                                              figure(log, "c_frequency"))
    return {"r": (up + down) / 2, "c_timing": capacitance}


def ramp_run(corner, name, parameters):
    """One run of the ramp bench, taken again with a finer step limit where ngspice stops on a timestep too small."""
    for attempt, limit in enumerate(STEP_LIMITS, start=1):
        run_name = name if attempt == 1 else f"{name}_step{attempt}"
        waveform = corner.folder / "ramp.txt"
        if waveform.exists():
            waveform.unlink()
        try:
            log = corner.run("fit_ramp.sp", run_name, dict(parameters, max_step=limit))
        except DriftError:
            log_file = corner.folder / f"{run_name}.log"
            text = log_file.read_text() if log_file.exists() else ""
            if "Timestep too small" not in text or attempt == len(STEP_LIMITS):
                raise
            continue
        return log, read_waveform(waveform, RAMP_COLUMNS)


def fit_ramp(corner, dac, rc):
    threshold = dac["i2"] * rc["r"]
    slope, second_slope = (dac["i1"][code] / (rc["c_timing"] + WIRING_GUESS) for code in RATE_CODES)
    lag = LAG_GUESS
    for attempt in range(1, APEX_ATTEMPTS + 1):
        name = "fit_ramp" if attempt == 1 else f"fit_ramp_lag{attempt}"
        settings = {"trim": RATE_CODES[0], "second_trim": RATE_CODES[1], "threshold": threshold, "slope": slope,
                    "second_slope": second_slope, "lag": lag}
        log, data = ramp_run(corner, name, settings)
        schedule = {key: figure(log, key) for key in RAMP_TIMES}
        for key in ("trim", "second_trim", "slope", "second_slope", "threshold"):
            if not math.isclose(figure(log, key), settings[key], rel_tol=1e-4):
                raise DriftError(f"fit_ramp ran with {key} {figure(log, key):g}, not {settings[key]:g}")
        try:
            return ramp_figures(data, schedule, slope, second_slope, rc["r"], rc["c_timing"])
        except ApexTooEarly:
            if attempt == APEX_ATTEMPTS:
                raise
        # the forced apexes came before the true reversals, so they move out for the next run
        lag *= 2


def flip_delay(times, level, current, leave, reach, capacitance, outward, inward, leg, return_leg, end):
    """Loop delay of a forced flip, whose charge must reach the far threshold before the next forced flip reverses."""
    crossing(times, level, leave, *leg)
    returned = crossing(times, level, reach, *return_leg)
    following = crossing(times, current, 0.0, returned, end)
    try:
        return loop_delay(times, level, current, leave, reach, capacitance, outward, inward, leg[0], following)
    except DriftError:
        raise ApexTooEarly(f"the flip at {leave:g} V did not carry its charge to {reach:g} V before the next flip")


def ramp_figures(data, schedule, slope, second_slope, resistance, c_timing):
    times = data["time"]
    level = [vc - mid for vc, mid in zip(data["v(vc)"], data["v(vmid)"])]
    drive = data["i(vmeter_c)"]
    resistor = data["i(vmeter_r)"]

    # static currents at mid-rail in either state at both codes
    hold = 0.3e-6
    states = {"first": (schedule["t_high"], schedule["t_switch"]),
              "second": (schedule["t_second_high"], schedule["t_low"])}
    currents, i2_source, i2_sink = {}, [], []
    for stage, (high, low) in states.items():
        currents[stage] = (-settled_mean(times, drive, high - hold, high, 2e-4),
                          settled_mean(times, drive, low - hold, low, 2e-4))
        i2_source.append(settled_mean(times, resistor, high - hold, high, 2e-4))
        i2_sink.append(-settled_mean(times, resistor, low - hold, low, 2e-4))
    i2_source, i2_sink = sum(i2_source) / 2, sum(i2_sink) / 2
    if min(*currents["first"], *currents["second"], i2_source, i2_sink) <= 0:
        raise DriftError(f"static currents {currents}, {i2_source:g}, {i2_sink:g} A have the wrong sign")

    # node capacitance from the small ramp up and down in the high state
    quarter = value_at(times, level, schedule["t_cap"]) / 2
    up = value_at(times, drive, crossing(times, level, quarter, schedule["t_high"], schedule["t_cap"]))
    down = value_at(times, drive, crossing(times, level, quarter, schedule["t_cap"], schedule["t_cap_end"]))
    wiring = capacitance_from_ramps(up, down, slope)
    capacitance = c_timing + wiring

    # core current into the capacitor, the forcing source's current less that of the node's own capacitance
    rate = [0.0] * len(times)
    for index in range(1, len(times) - 1):
        rate[index] = (level[index + 1] - level[index - 1]) / (times[index + 1] - times[index - 1])
    core = [wiring * dv - i for dv, i in zip(rate, drive)]

    # static thresholds, where the core current reverses on the slow ramps
    lower_static = value_at(times, level, crossing(times, core, 0.0, schedule["t_slow_down_start"],
                                                   schedule["t_slow_down_end"]))
    upper_static = value_at(times, level, crossing(times, core, 0.0, schedule["t_slow_up_start"],
                                                   schedule["t_slow_up_end"]))
    offset = (upper_static + lower_static) / 2
    i2 = (i2_source + i2_sink) / 2
    upper, lower = offset + i2 * resistance, offset - i2 * resistance

    # loop delays of the third and fourth flips at each code, whose history is that of the running loop
    mirrored = [-value for value in level]
    sunk = [-value for value in core]
    flips = {"first": ("t_apex2", "t_apex3", "t_apex4", "t_apex5", "t_switch"),
             "second": ("t_second2", "t_second3", "t_second4", "t_second5", "t_low")}
    delays = {}
    for stage, apexes in flips.items():
        a, b, c, d, e = (schedule[key] for key in apexes)
        source, sink = currents[stage]
        delays[f"td_upper_{stage}"] = flip_delay(times, level, core, upper, lower, capacitance, source, sink,
                                                (a, b), (b, c), d)
        delays[f"td_lower_{stage}"] = flip_delay(times, mirrored, sunk, -lower, -upper, capacitance, sink, source,
                                                (b, c), (c, d), e)
    td_upper, overdrive_upper = two_rate_delay(slope, delays["td_upper_first"], second_slope,
                                               delays["td_upper_second"])
    td_lower, overdrive_lower = two_rate_delay(slope, delays["td_lower_first"], second_slope,
                                               delays["td_lower_second"])

    return {"currents": currents, "i2": i2, "i2_source": i2_source, "i2_sink": i2_sink,
            "wiring": wiring, "capacitance": capacitance,
            "upper_static": upper_static, "lower_static": lower_static, "offset": offset,
            "td_upper": td_upper, "td_lower": td_lower,
            "overdrive_upper": overdrive_upper, "overdrive_lower": overdrive_lower, **delays}


def fit(corner):
    dac = fit_dac(corner)
    rc = fit_rc(corner)
    ramp = fit_ramp(corner, dac, rc)

    # the core's current follows the dac's with a gain that moves with the code
    cores, transfers, asymmetries = [], [], []
    for code, (source, sink) in zip(RATE_CODES, (ramp["currents"]["first"], ramp["currents"]["second"])):
        cores.append((source + sink) / 2)
        transfers.append(cores[-1] / dac["i1"][code])
        asymmetries.append((source - sink) / ((source + sink) / 2))
    base, bit_transfer = split_transfer(dac["base"], dac["bits"], dac["i1"][RATE_CODES[0]], *cores)
    parameters = {"I1_BASE": base}
    parameters.update({f"I1_BIT{bit}": bit_transfer * current for bit, current in enumerate(dac["bits"])})
    parameters.update({
        "I1_ASYMMETRY": sum(asymmetries) / 2,
        "I2": ramp["i2"], "R": rc["r"], "C": ramp["capacitance"],
        "TD_UPPER": ramp["td_upper"], "TD_LOWER": ramp["td_lower"],
        "OVERDRIVE_UPPER": ramp["overdrive_upper"], "OVERDRIVE_LOWER": ramp["overdrive_lower"],
        "OFFSET": ramp["offset"],
        "FM_RATIO": bit_transfer * dac["fm_ratio"]})
    step = ramp["upper_static"] - ramp["lower_static"]
    figures = {
        "i1_base_ua": 1e6 * parameters["I1_BASE"],
        **{f"i1_bit{bit}_ua": 1e6 * parameters[f"I1_BIT{bit}"] for bit in range(6)},
        "i1_asymmetry_pct": 100 * parameters["I1_ASYMMETRY"],
        "i1_transfer_pct": 100 * (sum(transfers) / 2 - 1),
        **{f"i1_transfer_code{code}_pct": 100 * (value - 1) for code, value in zip(RATE_CODES, transfers)},
        "i1_bit_transfer_pct": 100 * (bit_transfer - 1),
        "dac_superposition_pct": dac["superposition_pct"],
        "fm_ratio": parameters["FM_RATIO"],
        "fm_ratio_dac": dac["fm_ratio"],
        "fm_ratio_low_dac": dac["fm_ratio_low"],
        "i1_fm_zero_pct": dac["fm_zero_pct"],
        "i1_fm_off_pct": dac["fm_off_pct"],
        "i2_ua": 1e6 * parameters["I2"],
        "i2_dac_ua": 1e6 * dac["i2"],
        "r_kohm": 1e-3 * parameters["R"],
        "c_pf": 1e12 * parameters["C"],
        "c_node_ff": 1e15 * ramp["wiring"],
        "td_upper_ns": 1e9 * parameters["TD_UPPER"],
        "td_lower_ns": 1e9 * parameters["TD_LOWER"],
        "overdrive_upper_mv": 1e3 * parameters["OVERDRIVE_UPPER"],
        "overdrive_lower_mv": 1e3 * parameters["OVERDRIVE_LOWER"],
        **{f"td_{edge}_code{code}_ns": 1e9 * ramp[f"td_{edge}_{stage}"]
           for edge in ("upper", "lower") for code, stage in zip(RATE_CODES, ("first", "second"))},
        "offset_mv": 1e3 * parameters["OFFSET"],
        "upper_static_mv": 1e3 * ramp["upper_static"],
        "lower_static_mv": 1e3 * ramp["lower_static"],
        "threshold_step_mv": 1e3 * step,
        "threshold_step_excess_pct": 100 * (step / (2 * parameters["I2"] * parameters["R"]) - 1),
    }
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise DriftError(f"{name} = {value} is not finite")
    for name in ("TD_UPPER", "TD_LOWER"):
        if not 0 < parameters[name] < 200e-9:
            raise DriftError(f"{name} = {parameters[name]:g} s is not a loop delay")
    for name in ("OVERDRIVE_UPPER", "OVERDRIVE_LOWER"):
        if not abs(parameters[name]) < 0.1:
            raise DriftError(f"{name} = {parameters[name]:g} V is not a comparator overdrive")
    return parameters, figures


# Icarus runs

def icarus(top, sources, parameters, folder, timeout=120):
    with tempfile.TemporaryDirectory(dir=folder) as work:
        image = Path(work) / f"{top}.vvp"
        command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
        for name, value in parameters.items():
            command += ["-P", f"{top}.{name}={value!r}"]
        compiled = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True,
                                  timeout=timeout)
        if compiled.returncode != 0:
            raise DriftError(f"iverilog failed on {top}: {(compiled.stdout + compiled.stderr).strip()}")
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=timeout)
    if done.returncode != 0:
        raise DriftError(f"{top} exited with {done.returncode}: {(done.stdout + done.stderr).strip()[-500:]}")
    return done.stdout


def printed(text, name, kind=float):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", text)
    if len(found) != 1:
        raise DriftError(f"expected one '{name} = ' line, found {len(found)}")
    try:
        return kind(found[0])
    except ValueError:
        raise DriftError(f"{name} = {found[0]} is not a number") from None


def model_frequency(parameters, code, folder, fm=0, ifm=0.0):
    text = icarus("model_period_tb", MODEL_SOURCES, dict(parameters, TRIM=code, FM=fm, IFM=ifm), folder)
    value = printed(text, "freq_mhz")
    if not value > 0:
        raise DriftError(f"the model runs at {value} MHz at code {code}")
    return value


def trim_search(parameters, folder):
    text = icarus("trim_search_tb", SEARCH_SOURCES, parameters, folder)
    if printed(text, "failures", int) != 0:
        raise DriftError("the trim search bench reported failures")
    code, count, error = (printed(text, name, int) for name in ("search_code", "search_count", "search_error"))
    if not 0 <= code <= TOP_CODE or error not in (0, 1):
        raise DriftError(f"the trim search returned code {code} and error {error}")
    return code, count, error


def transistor_frequency(corner, code):
    log = corner.run("osc.sp", f"osc_code{code}", {"trim": code})
    return figure(log, "freq_mhz")


def bits_code(segment, logic):
    return sum(1 << (5 - index) for index, name in enumerate(fm_bench.BITS) if segment.stimulus[name] > logic / 2)


def macro_points(data, logic):
    """Settled frequency and pin current of every stretch of the stepped macro run, by code, fm mode and setting."""
    points = {}
    for segment in fm_bench.segments(data, logic, [fm_bench.SOURCE, fm_bench.MODE] + fm_bench.BITS):
        key = (bits_code(segment, logic), int(fm_bench.high(segment, logic)), fm_bench.setting(segment))
        if key in points:
            raise DriftError(f"code {key[0]} with fm {key[1]} at {key[2]} nA is held twice")
        points[key] = (1e-6 / segment.settled, fm_bench.pin_current(data, segment))
    return points


def transistor_points(corner):
    """The transistor macro at every compared code with fm low, and at the fm points, from one stepped run."""
    name = "fit_macro"
    table = corner.folder / f"{name}.txt"
    if table.exists():
        table.unlink()
    corner.run(f"{name}.sp", name)
    points = macro_points(fm_bench.read_waveform(table, MACRO_COLUMNS), corner.logic)
    wanted = [(code, 0, 0) for code in COMPARE_CODES] + [(FM_CODE, 1, 1000 * point) for point in FM_POINTS]
    missing = [key for key in wanted if key not in points]
    if missing:
        raise DriftError(f"the stepped macro run holds no settled period for {missing}")
    return points


def show(name, value):
    print(f"{name} = {value:.7g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim", action="store_true", help="trim on the fitted model and simulate the chosen code")
    parser.add_argument("--code-file", help="file that receives the chosen code (with --trim)")
    parser.add_argument("--timeout", type=float, default=900, help="seconds allowed for one ngspice run")
    args = parser.parse_args(argv)
    code_file = Path(args.code_file) if args.code_file else None
    try:
        # a failed run must not leave an earlier run's code behind
        if code_file and code_file.exists():
            code_file.unlink()
        corner = Corner(os.environ, args.timeout)
        parameters, figures = fit(corner)
        for name, value in figures.items():
            show(name, value)
        code, count, error = trim_search(parameters, corner.folder)

        if args.trim:
            if error:
                raise DriftError(f"the trim search flagged an error at code {code} (count {count})")
            frequency = transistor_frequency(corner, code)
            print(f"code = {code}")
            print(f"search_count = {count}")
            show("freq_mhz", frequency)
            show("error_pct", abs(frequency - TARGET_MHZ) / TARGET_MHZ * 100)
            if code_file:
                code_file.parent.mkdir(parents=True, exist_ok=True)
                code_file.write_text(f"{code}\n")
            return 0

        print(f"trim_code = {code}")
        print(f"trim_count = {count}")
        print(f"trim_miss_counts = {abs(count - TARGET_COUNT)}")
        print(f"trim_error = {error}")

        table = {code: model_frequency(parameters, code, corner.folder) for code in range(TOP_CODE + 1)}
        (corner.folder / "model_codes.csv").write_text(
            "code,freq_mhz\n" + "".join(f"{code},{value:.9f}\n" for code, value in table.items()))
        sweep = {current: model_frequency(parameters, FM_CODE, corner.folder, 1, current * 1e-6)
                 for current in FM_TABLE_UA}
        (corner.folder / "model_fm.csv").write_text(
            "ifm_ua,freq_mhz\n" + "".join(f"{current:g},{value:.9f}\n" for current, value in sweep.items()))

        transistors = transistor_points(corner)
        pairs = []
        for code in COMPARE_CODES:
            transistor = transistors[(code, 0, 0)][0]
            pairs.append((table[code], transistor))
            show(f"f_model_code{code}_mhz", table[code])
            show(f"f_transistor_code{code}_mhz", transistor)
            show(f"error_code{code}_pct", 100 * (table[code] - transistor) / transistor)
        fm_pairs = []
        for point in FM_POINTS:
            transistor, current = transistors[(FM_CODE, 1, 1000 * point)]
            model = model_frequency(parameters, FM_CODE, corner.folder, 1, current)
            fm_pairs.append((model, transistor))
            show(f"ifm_fm{point}_ua", 1e6 * current)
            show(f"f_model_fm{point}_mhz", model)
            show(f"f_transistor_fm{point}_mhz", transistor)
            show(f"error_fm{point}_pct", 100 * (model - transistor) / transistor)
        show("error_pct", worst_error(pairs))
        show("fm_error_pct", worst_error(fm_pairs))
    except (DriftError, OSError, subprocess.TimeoutExpired) as problem:
        print(f"model_fit: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

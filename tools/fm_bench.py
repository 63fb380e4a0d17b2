#!/usr/bin/env python3
"""Figures of the fm benches from the clock and the stimulus that each deck writes."""

import argparse
import os
import sys
from pathlib import Path

from drift import DriftError, mean_between, read_waveform
from startup import rising_edges

CLOCK = "v(clk)"
SOURCE = "i(vmeter_source)"
PIN = "i(vmeter_ifm)"
MODE = "v(fm_level)"
BITS = [f"v(s{bit})" for bit in range(5, -1, -1)]
FM_COLUMNS = ["time", CLOCK, SOURCE, PIN, MODE]

# a stimulus level must hold this long, and changes of different sources this close together are one change
SHORTEST_LEVEL = 50e-9
SAME_CHANGE = 20e-9
# a source set to zero feeds no more than this into the pin
ZERO_CURRENT = 20e-9
LINEARITY_POINTS = 5
STEP_PHASES = 4
# the largest gap between neighbouring step phases, as a share of the period
PHASE_GAP = 0.5


# clock edges

def edges(times, clock, logic, rising=True):
    """Mid-level crossings of a clock that swings from under 20 % to over 80 % of the logic supply, or back."""
    if rising:
        return rising_edges(times, clock, 0.2 * logic, 0.8 * logic)
    return rising_edges(times, [-value for value in clock], -0.8 * logic, -0.2 * logic)


# stimulus

def levels(times, values, tolerance):
    """Runs (start, end, value) where a stimulus holds within tolerance for SHORTEST_LEVEL or longer.

    A run may begin on the last sample of an edge, so its value is taken from its middle sample."""
    runs, first = [], 0
    for index in range(1, len(times) + 1):
        if index == len(times) or abs(values[index] - values[first]) > tolerance:
            if times[index - 1] - times[first] >= SHORTEST_LEVEL:
                runs.append((times[first], times[index - 1], values[(first + index - 1) // 2]))
            first = index
    return runs


def changes(times, values):
    """Times where a stimulus passes halfway from one level to the next, with the levels on either side."""
    tolerance = 1e-3 * max(abs(value) for value in values) + 1e-15
    runs = levels(times, values, tolerance)
    found = []
    for (_, end, before), (start, _, after) in zip(runs, runs[1:]):
        if abs(after - before) <= tolerance:
            continue
        middle = (before + after) / 2
        window = [index for index, time in enumerate(times) if end <= time <= start]
        for index, following in zip(window, window[1:]):
            if (values[index] - middle) * (values[following] - middle) <= 0 and values[index] != values[following]:
                share = (middle - values[index]) / (values[following] - values[index])
                found.append(times[index] + share * (times[following] - times[index]))
                break
        else:
            raise DriftError(f"the stimulus leaves {before:g} at {end:g} s but never passes {middle:g}")
    return found, runs


class Segment:
    """A stretch of the run with the stimulus held, from one change to the next, with its clock periods."""

    def __init__(self, start, end, stimulus, rising, falling):
        self.start, self.end, self.stimulus = start, end, stimulus
        inside = [edge for edge in rising if start <= edge <= end]
        self.periods = list(zip(inside, inside[1:]))
        before = [edge for edge in rising if edge < start]
        self.holding = (before[-1], inside[0]) if before and inside else None
        self.falling = falling

    @property
    def first(self):
        if not self.periods:
            raise DriftError(f"no whole period from {self.start:g} s to {self.end:g} s")
        return self.periods[0][1] - self.periods[0][0]

    @property
    def settled(self):
        """The last whole period, which must not be the first after the change."""
        if len(self.periods) < 2:
            raise DriftError(f"no settled period from {self.start:g} s to {self.end:g} s")
        return self.periods[-1][1] - self.periods[-1][0]

    def has_settled(self):
        return len(self.periods) >= 2

    def duty(self):
        """High share of the settled period, in %."""
        if not self.has_settled():
            raise DriftError(f"no settled period from {self.start:g} s to {self.end:g} s")
        rise, following = self.periods[-1]
        falls = [edge for edge in self.falling if rise < edge < following]
        if len(falls) != 1:
            raise DriftError(f"{len(falls)} falling edges in the period from {rise:g} s")
        return 100 * (falls[0] - rise) / (following - rise)

    def phase(self):
        """Where the change fell in the period that holds it, 0 at its rising edge."""
        if self.holding is None:
            raise DriftError(f"no period holds the change at {self.start:g} s")
        low, high = self.holding
        return (self.start - low) / (high - low)


def segments(data, logic, stimuli):
    """Split the run at every change of the named stimulus columns."""
    times = data["time"]
    rising = edges(times, data[CLOCK], logic)
    falling = edges(times, data[CLOCK], logic, rising=False)
    if len(rising) < 3:
        raise DriftError(f"the clock has {len(rising)} rising edges")
    moments, runs = [], {}
    for name in stimuli:
        found, runs[name] = changes(times, data[name])
        if not runs[name]:
            raise DriftError(f"{name} never holds a level")
        moments += found
    merged = []
    for moment in sorted(moments):
        if merged and moment - merged[-1] < SAME_CHANGE:
            continue
        merged.append(moment)
    first = max(run[0][0] for run in runs.values())
    bounds = [first] + [moment for moment in merged if moment > first] + [times[-1]]
    result = []
    for start, end in zip(bounds, bounds[1:]):
        middle = (start + end) / 2
        stimulus = {}
        for name in stimuli:
            holding = [value for first, last, value in runs[name] if first <= middle <= last]
            if len(holding) != 1:
                raise DriftError(f"{name} holds no level around {middle:g} s")
            stimulus[name] = holding[0]
        result.append(Segment(start, end, stimulus, rising, falling))
    return result


def pin_current(data, segment):
    """Mean pin current over the segment's settled period."""
    low, high = segment.periods[-1]
    return mean_between(data["time"], data[PIN], low, high)


def high(segment, logic):
    return segment.stimulus[MODE] > logic / 2


def setting(segment):
    """The source's setting in whole nA, since the meter reads a few pA of node shunts beside it."""
    return round(segment.stimulus[SOURCE] * 1e9)


# figures

def static_figures(data, logic):
    """fm high with no fm current, and fm low at full-scale current, against fm low with none."""
    found = {}
    for segment in segments(data, logic, [SOURCE, MODE]):
        key = (high(segment, logic), abs(segment.stimulus[SOURCE]) > ZERO_CURRENT)
        if key in found:
            raise DriftError(f"two segments with fm {'high' if key[0] else 'low'} and the source "
                             f"{'on' if key[1] else 'off'}")
        found[key] = segment
    wanted = {"reference": (False, False), "zero": (True, False), "off": (False, True)}
    missing = [name for name, key in wanted.items() if key not in found]
    if missing or len(found) != len(wanted):
        raise DriftError(f"the run holds {len(found)} segments, and none for {', '.join(missing) or 'nothing'}")
    periods = {name: found[key].settled for name, key in wanted.items()}
    currents = {name: pin_current(data, found[key]) for name, key in wanted.items()}
    if abs(currents["zero"]) > ZERO_CURRENT:
        raise DriftError(f"the pin carries {currents['zero'] * 1e6:.4f} uA with the source off")
    return {
        "period_reference_ns": 1e9 * periods["reference"],
        "period_zero_ns": 1e9 * periods["zero"],
        "period_off_ns": 1e9 * periods["off"],
        "ifm_zero_ua": 1e6 * currents["zero"],
        "ifm_off_ua": 1e6 * currents["off"],
        "fm_zero_pct": 100 * (periods["reference"] / periods["zero"] - 1),
        "fm_off_pct": 100 * (periods["reference"] / periods["off"] - 1),
    }


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise DriftError("nothing to take the worst of")
    return max(values, key=abs)


def sweep_figures(data, logic):
    """Linearity, sensitivity and full-scale duty cycle with fm high, and the periods around fm edges."""
    parts = segments(data, logic, [SOURCE, MODE])
    figures = {}

    points = {}
    for segment in parts:
        if high(segment, logic) and segment.has_settled() and setting(segment) not in points:
            points[setting(segment)] = segment
    if len(points) < LINEARITY_POINTS:
        raise DriftError(f"{len(points)} settled fm currents, fewer than {LINEARITY_POINTS}")
    measured = sorted((pin_current(data, segment), 1 / segment.settled, segment) for segment in points.values())
    (low_current, low_frequency, _), (top_current, top_frequency, top) = measured[0], measured[-1]
    span = top_frequency - low_frequency
    if top_current - low_current <= 0 or span == 0:
        raise DriftError("the fm current end points do not differ")
    deviations = []
    for number, (current, frequency, _) in enumerate(measured, start=1):
        line = low_frequency + span * (current - low_current) / (top_current - low_current)
        deviations.append(100 * (frequency - line) / span)
        figures[f"point{number}_ifm_ua"] = 1e6 * current
        figures[f"point{number}_freq_mhz"] = 1e-6 * frequency
        figures[f"point{number}_deviation_pct"] = deviations[-1]
    figures["fm_linearity_pct"] = max(abs(value) for value in deviations)
    figures["fm_sensitivity_khz_per_ua"] = 1e-3 * span / (1e6 * (top_current - low_current))
    figures["fm_duty_pct"] = top.duty()

    settled = {}
    for segment in parts:
        if segment.has_settled():
            settled.setdefault((high(segment, logic), setting(segment)), []).append(segment.settled)
    excess = {"up": [], "down": []}
    number = 0
    for before, after in zip(parts, parts[1:]):
        if high(before, logic) == high(after, logic):
            continue
        keys = [(high(part, logic), setting(part)) for part in (before, after)]
        if any(key not in settled for key in keys):
            raise DriftError(f"no settled period on one side of the fm edge at {after.start:g} s")
        references = settled[keys[0]] + settled[keys[1]]
        shortest, longest = min(references), max(references)
        around = [after.holding[1] - after.holding[0], after.first]
        worst = max(max(0.0, period / longest - 1, 1 - period / shortest) for period in around)
        direction = "up" if high(after, logic) else "down"
        excess[direction].append(100 * worst)
        number += 1
        figures[f"edge{number}_{direction}_phase"] = after.phase()
        figures[f"edge{number}_{direction}_excess_pct"] = 100 * worst
    if not excess["up"] or not excess["down"]:
        raise DriftError("the run holds no fm edge in one direction")
    figures["fm_edge_up_pct"] = max(excess["up"])
    figures["fm_edge_down_pct"] = max(excess["down"])
    figures["fm_edge_pct"] = max(excess["up"] + excess["down"])
    return figures


def phase_gap(phases):
    """Largest gap between neighbouring phases round the period."""
    ordered = sorted(phase % 1.0 for phase in phases)
    return max([later - earlier for earlier, later in zip(ordered, ordered[1:])] + [ordered[0] + 1 - ordered[-1]])


def step_figures(data, logic):
    """First whole period after each step of fm current, against the settled period at the new current."""
    parts = segments(data, logic, [SOURCE, MODE])
    if not all(high(part, logic) for part in parts):
        raise DriftError("fm is low in part of the run")
    settled = {}
    for part in parts[1:]:
        if part.has_settled():
            settled.setdefault(setting(part), []).append(part.settled)
    if len(settled) != 2:
        raise DriftError(f"settled periods at {len(settled)} fm currents, not 2")
    figures = {}
    steps = {"up": [], "down": []}
    for number, (before, after) in enumerate(zip(parts, parts[1:]), start=1):
        if setting(after) == setting(before):
            raise DriftError(f"the change at {after.start:g} s leaves the fm current where it was")
        direction = "up" if setting(after) > setting(before) else "down"
        reference = sum(settled[setting(after)]) / len(settled[setting(after)])
        deviation = 100 * (after.first / reference - 1)
        steps[direction].append((after.phase(), deviation))
        figures[f"step{number}_{direction}_phase"] = after.phase()
        figures[f"step{number}_{direction}_pct"] = deviation
    for direction, found in steps.items():
        if len(found) < STEP_PHASES:
            raise DriftError(f"{len(found)} steps {direction}, fewer than {STEP_PHASES}")
        if phase_gap([phase for phase, _ in found]) > PHASE_GAP:
            raise DriftError(f"the steps {direction} leave more than {PHASE_GAP} of the period untried")
        figures[f"fm_step_{direction}_pct"] = worst_signed([deviation for _, deviation in found])
    for level, name in zip(sorted(settled), ("low", "high")):
        figures[f"period_{name}_ns"] = 1e9 * sum(settled[level]) / len(settled[level])
    figures["fm_step_pct"] = worst_signed([figures["fm_step_up_pct"], figures["fm_step_down_pct"]])
    return figures


BENCHES = {"static": static_figures, "sweep": sweep_figures, "step": step_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("table", nargs="?", help="wrdata output (default: fm_BENCH.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vddl", type=float, default=None)
    args = parser.parse_args(argv)
    try:
        table = args.table or Path(os.environ.get("SIGNOFF_DIR", "")) / f"fm_{args.bench}.txt"
        logic = args.vddl if args.vddl is not None else float(os.environ["SIGNOFF_VDDL"])
        figures = BENCHES[args.bench](read_waveform(table, FM_COLUMNS), logic)
    except (DriftError, OSError, KeyError, ValueError) as error:
        print(f"fm_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

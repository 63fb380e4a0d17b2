#!/usr/bin/env python3
"""Periods from the supply reaching 3.0 V to the first full-swing clock edge of steady oscillation."""

import argparse
import os
import re
import sys
from pathlib import Path

NOMINAL_PERIOD = 800e-9
CROSSING_VDD = 3.0
SETTLED_TOLERANCE = 0.05
EDGES_IN_A_ROW = 4
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StartupError(Exception):
    pass


def read_table(path):
    """Columns time, source voltage, clock voltage, as ngspice's wrdata writes them with one scale."""
    times, sources, clocks = [], [], []
    text = Path(path).read_text()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise StartupError(f"{path}:{number}: expected three numbers, read {line.strip()!r}")
        time, source, clock = map(float, words)
        if times and time <= times[-1]:
            raise StartupError(f"{path}:{number}: time does not increase")
        times.append(time)
        sources.append(source)
        clocks.append(clock)
    if len(times) < 2:
        raise StartupError(f"{path} holds no waveform")
    return times, sources, clocks


def first_crossing(times, values, level):
    for index in range(1, len(times)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def rising_edges(times, clocks, low, high):
    """Times where the clock crosses the middle upward, after reaching below low and before reaching above high."""
    middle = (low + high) / 2
    edges, armed, pending = [], False, None
    for index in range(1, len(times)):
        before, now = clocks[index - 1], clocks[index]
        if now <= low:
            armed, pending = True, None
        if armed and before < middle <= now:
            share = (middle - before) / (now - before)
            pending = times[index - 1] + share * (times[index] - times[index - 1])
            armed = False
        if pending is not None and now >= high:
            edges.append(pending)
            pending = None
    return edges


def startup_periods(times, sources, clocks, vdd, vddl):
    """Periods, supply crossing, first steady edge and settled period.

    With no run of steady edges after the crossing, the edge and the settled period are None and the periods
    are the run's length after the crossing, a lower bound on the time to steady oscillation.
    """
    threshold = min(CROSSING_VDD, vdd)
    start = first_crossing(times, sources, threshold * (1 - 1e-6))
    if start is None:
        raise StartupError(f"the supply source never reached {threshold:g} V")
    edges = rising_edges(times, clocks, 0.1 * vddl, 0.9 * vddl)
    if len(edges) >= EDGES_IN_A_ROW:
        settled = edges[-1] - edges[-2]
        for index, edge in enumerate(edges):
            if edge < start or index + EDGES_IN_A_ROW > len(edges):
                continue
            row = edges[index:index + EDGES_IN_A_ROW]
            if all(abs((later - earlier) - settled) <= SETTLED_TOLERANCE * settled for earlier, later in zip(row, row[1:])):
                return (edge - start) / NOMINAL_PERIOD, start, edge, settled

    # refuse a run too short to hold four nominal periods after the crossing, because its length would read as a quick start
    length = times[-1] - start
    if length < EDGES_IN_A_ROW * NOMINAL_PERIOD:
        raise StartupError(f"the run ends {length * 1e6:.3f} us after the supply crossing, too soon to show {EDGES_IN_A_ROW} steady edges")
    return length / NOMINAL_PERIOD, start, None, None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata output (default: startup.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--vddl", type=float, default=None)
    args = parser.parse_args(argv)
    try:
        table = args.table or Path(os.environ.get("SIGNOFF_DIR", "")) / "startup.txt"
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        vddl = args.vddl if args.vddl is not None else float(os.environ["SIGNOFF_VDDL"])
        periods, start, edge, settled = startup_periods(*read_table(table), vdd, vddl)
    except (StartupError, OSError, KeyError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"supply_crossing_us = {start * 1e6:.4f}")
    if edge is None:
        print(f"startup: no run of {EDGES_IN_A_ROW} steady full-swing edges after the supply crossing, "
              f"so periods is the run's length after it, a lower bound", file=sys.stderr)
    else:
        print(f"first_edge_us = {edge * 1e6:.4f}")
        print(f"settled_period_ns = {settled * 1e9:.3f}")
    print(f"periods = {periods:.4f}")
    print(f"periods_lower_bound = {int(edge is None)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

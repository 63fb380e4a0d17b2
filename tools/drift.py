#!/usr/bin/env python3
"""Frequency drift of one corner point against 27 C, 3.3 V at the same process corner, trim code held."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

REFERENCE_TEMP = 27.0
REFERENCE_VDD = 3.3
STEP = 0.0095
TARGET_MHZ = 1.25
TOP_CODE = 63

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPICE_ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|measure .* failed|no such vector")


class DriftError(Exception):
    pass


def model_lines(process, res, cap, hbt, pdk_root):
    folder = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    diode = process if process in ("ss", "ff") else "tt"
    return [
        f".lib {folder}/cornerMOSlv.lib mos_{process}",
        f".lib {folder}/cornerMOShv.lib mos_{process}",
        f".lib {folder}/cornerRES.lib res_{res}",
        f".lib {folder}/cornerCAP.lib cap_{cap}",
        f".lib {folder}/cornerHBT.lib hbt_{hbt}",
        f".lib {folder}/cornerDIO.lib dio_{diode}",
        f".include {folder}/sg13g2_bondpad.lib",
    ]


def reference_header(env, point_header):
    """Models of the corner's process and passives at 27 C and 3.3 V. Only the solver options come from the point."""
    for key in ("SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_HBT"):
        if not env.get(key):
            raise DriftError(f"{key} is not set")
    lines = model_lines(env["SIGNOFF_PROCESS"], env["SIGNOFF_RES"], env["SIGNOFF_CAP"], env["SIGNOFF_HBT"],
                        env.get("PDK_ROOT", "/opt/pdk"))
    lines += [line for line in point_header.splitlines() if line.lower().startswith(".option")]
    lines += [f".temp {REFERENCE_TEMP:g}", f".param vdd={REFERENCE_VDD:g}"]
    if env.get("SIGNOFF_VDDL"):
        lines.append(f".param vddl={env['SIGNOFF_VDDL']}")
    return "\n".join(lines) + "\n"


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def read_waveform(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise DriftError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != columns:
        raise DriftError(f"{path.name} does not hold the columns {' '.join(columns)}")
    data = [[] for _ in columns]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise DriftError(f"{path.name} line {number} has {len(fields)} fields, not {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DriftError(f"{path.name} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise DriftError(f"{path.name} line {number} is not finite")
        for column, value in zip(data, values):
            column.append(value)
    if len(data[0]) < 3:
        raise DriftError(f"{path.name} holds fewer than three samples")
    if any(later <= earlier for earlier, later in zip(data[0], data[0][1:])):
        raise DriftError(f"{path.name} has time running backwards")
    return dict(zip(columns, data))


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise DriftError(f"{time:g} s lies outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    share = (time - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def mean_between(times, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule."""
    if not (times[0] <= start < stop <= times[-1]):
        raise DriftError(f"the window {start:g} s to {stop:g} s lies outside the waveform")
    points = [(start, value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))
    return area / (stop - start)


def deck_body(deck, netlist_text):
    """The deck without its title and .end, its project includes read in, less any file that redefines a netlist cell."""
    given = subcircuits(netlist_text)

    def read(path, top):
        lines = path.read_text().splitlines()
        if top:
            lines = lines[1:]
        for line in lines:
            match = re.match(r"""(?i)\s*\.include\s+['"]?([^'"\s]+)""", line)
            if match:
                other = (path.parent / match[1]).resolve()
                if not other.exists():
                    raise DriftError(f"{path}: include {match[1]} not found")
                if subcircuits(other.read_text()) & given:
                    continue
                yield from read(other, False)
            elif line.strip().lower() != ".end":
                yield line

    return "\n".join(read(Path(deck), True)) + "\n"


def figure(text, name):
    """The last 'name = number' that ngspice printed. Any error in the log voids the run."""
    if SPICE_ERROR.search(text):
        raise DriftError(f"ngspice reported an error: {SPICE_ERROR.search(text)[0].strip()}")
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise DriftError(f"ngspice printed no {name}")
    if not re.fullmatch(NUMBER, found[-1]):
        raise DriftError(f"{name} = {found[-1]} is not a number")
    return float(found[-1])


def analysis_temperature(text):
    found = {float(value) for value in re.findall(rf"Doing analysis at TEMP = ({NUMBER})", text)}
    if len(found) != 1:
        raise DriftError(f"expected one analysis temperature, found {sorted(found)}")
    return found.pop()


def code_for(period_code0, period_code63, target_period, step=STEP, top=TOP_CODE):
    """Invert T = A / (1 + k code) + B through the periods at codes 0 and top."""
    if not (period_code0 > 0 and period_code63 > 0):
        raise DriftError("periods must be positive")
    if period_code63 >= period_code0:
        raise DriftError(f"the period at code {top} ({period_code63:g}) is not shorter than at code 0 ({period_code0:g})")
    gain = period_code0 - period_code63
    span = 1 - 1 / (1 + step * top)
    slope = gain / span
    offset = period_code0 - slope
    if target_period <= offset:
        return top
    code = (slope / (target_period - offset) - 1) / step
    return min(top, max(0, int(math.floor(code + 0.5))))


def drift_percent(reference, point):
    if reference == 0 or not math.isfinite(reference) or not math.isfinite(point):
        raise DriftError(f"cannot compare {point} with {reference}")
    return 100 * (point - reference) / reference


def simulate(folder, name, header, body, netlist, extra, timeout):
    deck = folder / f"{name}.sp"
    deck.write_text(f"drift run {name}\n{header}.include {netlist}\n{body}{extra}.meas tran vdd_used param='vdd'\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise DriftError(f"{name}: ngspice ran out of time") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise DriftError(f"{name}: ngspice exited with {done.returncode}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck", help="the bench deck to run at both conditions")
    parser.add_argument("--figure", default="freq_mhz", help="the printed figure that drifts")
    parser.add_argument("--timeout", type=float, default=600, help="seconds allowed for one ngspice run")
    args = parser.parse_args(argv)
    env = os.environ
    try:
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not env.get(key):
                raise DriftError(f"{key} is not set; run this through signoff")
        point_header = Path(env["SIGNOFF_HEADER"]).read_text()
        netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        folder = Path(env["SIGNOFF_DIR"])
        body = deck_body(args.deck, netlist.read_text())
        reference = reference_header(env, point_header)
        run = lambda name, header, extra="": simulate(folder, name, header, body, netlist, extra, args.timeout)

        code = None
        if re.search(r"(?im)^\s*\.param\s+trim\s*=", body):
            ends = [figure(run(f"code{value}", reference, f".param trim={value}\n"), args.figure) for value in (0, TOP_CODE)]
            code = code_for(1 / ends[0], 1 / ends[1], 1 / TARGET_MHZ)
            print(f"drift_code = {code}")
        extra = f".param trim={code}\n" if code is not None else ""

        reference_log = run("reference", reference, extra)
        point_log = run("point", point_header, extra)
        print(f"ref_temp_c = {analysis_temperature(reference_log):g}")
        print(f"ref_vdd_v = {figure(reference_log, 'vdd_used'):g}")
        print(f"point_temp_c = {analysis_temperature(point_log):g}")
        print(f"point_vdd_v = {figure(point_log, 'vdd_used'):g}")
        before, after = figure(reference_log, args.figure), figure(point_log, args.figure)
        change = drift_percent(before, after)
        print(f"ref_{args.figure} = {before:.6g}")
        print(f"point_{args.figure} = {after:.6g}")
        print(f"drift_signed_pct = {change:.4f}")
        print(f"drift_pct = {abs(change):.4f}")
    except (DriftError, OSError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

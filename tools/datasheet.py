#!/usr/bin/env python3
"""Datasheet of the aboard-tick macro, from the sign-off run folders that signoff leaves."""

import argparse
import csv
import hashlib
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import startup  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS_WORDS = ("not measured", "measured", "met", "missed")
PLOTS = {
    "frequency": "datasheet_frequency.png",
    "drift": "datasheet_drift.png",
    "duty": "datasheet_duty.png",
    "startup": "datasheet_startup.png",
    "fm": "datasheet_fm.png",
}
COMPARED_CODES = (0, 16, 32, 48, 63)
PLOT_BYTES = 100_000
MACRO = "aboard_tick"
CELL_WORDS = {"aboard_tick": "top", "osc_core": "core", "bias_dac": "DAC", "fm_input": "FM input", "timing_r": "R",
              "timing_c": "C", "level_up": "level shifters", "level_down": "level shifters", "dvccta": "DVCCTA"}
LAYOUT_SCRIPTS = {"osc_core": "layout/osc_core.py", "bias_dac": "layout/bias_dac.py", "fm_input": "layout/fm_input.py",
                  "timing_r": "layout/timing.py", "timing_c": "layout/timing.py", "level_up": "layout/level_up.py",
                  "level_down": "layout/level_down.py", "aboard_tick": "layout/aboard_tick.py"}
LAYOUT_PICTURES = {"aboard_tick": "aboard_tick_layout.png"}
LAYOUT_FIGURES = ("area_um2", "width_um", "height_um")


class DatasheetError(Exception):
    pass


# row definitions

@dataclass
class Row:
    name: str
    about: str
    figure: str
    unit: str = ""
    low: float | None = None
    high: float | None = None
    stretch: bool = False
    corners: list = field(default_factory=list)
    at: dict = field(default_factory=dict)
    samples: int = 0
    statistic: str = "worst"
    group: str = ""

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            if self.low == -self.high:
                return f"within ±{number(self.high)}{unit}"
            return f"{number(self.low)} to {number(self.high)}{unit}"
        if self.low is not None:
            return f"at least {number(self.low)}{unit}"
        if self.high is not None:
            return f"at most {number(self.high)}{unit}"
        return "none"

    def signoff_limit_text(self):
        words = [f"at {word} {bar:.7g}" for word, bar in (("least", self.low), ("most", self.high)) if bar is not None]
        return ", ".join(words) or "no limit"


def number(value):
    return f"{value:.7g}"


def load_config(path):
    """Corners, benches and rows of a configuration and the files that it includes, rows in file order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    config = {"corners": [], "benches": {}, "rows": []}
    if "include" in data:
        included = load_config(ROOT / data["include"])
        config["corners"] += included["corners"]
        config["benches"].update(included["benches"])
        config["rows"] += included["rows"]
    config["corners"] += data.get("corner", [])
    config["benches"].update({bench["name"]: bench for bench in data.get("bench", [])})
    group = "locked" if path.name.endswith(".limits.toml") else "project"
    for entry in data.get("spec", []):
        config["rows"].append(Row(
            name=entry["name"], about=entry.get("about", entry["name"]), figure=entry["figure"],
            unit=entry.get("unit", ""), low=entry.get("min"), high=entry.get("max"),
            stretch=entry.get("stretch", False), corners=list(entry.get("corners", [])), at=dict(entry.get("at", {})),
            samples=entry.get("samples", 0), statistic=entry.get("statistic", "worst"), group=group))
    return config


def read_pending(path):
    reasons = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) != 2:
            raise DatasheetError(f"{path}: a row without a reason: {line.strip()!r}")
        reasons[words[0]] = words[1].strip()
    return reasons


# signoff's outputs

def read_values(path):
    """values.csv as {row: [(value, where, netlist)]}, in file order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for index, words in enumerate(lines[1:], 2):
        if len(words) != len(VALUES_HEADER) or not re.fullmatch(NUMBER, words[2].strip()):
            raise DatasheetError(f"{path}:{index}: expected row, where, number, unit, netlist, read {','.join(words)!r}")
        value = float(words[2])
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{index}: {words[2]} is not a finite number")
        values.setdefault(words[0], []).append((value, words[1], words[4]))
    return values


def split_table_line(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(path):
    """table.md as {about: {limit, worst, unit, where, least, greatest, status, stretch}}, in file order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or lines[0].strip() != TABLE_HEADER or split_table_line(lines[1]) != ["---"] * 8:
        raise DatasheetError(f"{path}: the header is not signoff's row table")
    rows = {}
    for index, line in enumerate(lines[2:], 3):
        cells = split_table_line(line)
        if cells is None or len(cells) != 8:
            raise DatasheetError(f"{path}:{index}: expected 8 cells, read {line.strip()!r}")
        about, limit, worst, unit, where, least, greatest, status = cells
        stretch = status.endswith(" (stretch)")
        status = status.removesuffix(" (stretch)")
        schematic = status.endswith(" on the schematic")
        status = status.removesuffix(" on the schematic")
        if status not in STATUS_WORDS:
            raise DatasheetError(f"{path}:{index}: unknown status {cells[-1]!r}")
        found = [worst, least, greatest]
        if status == "not measured":
            if any(found):
                raise DatasheetError(f"{path}:{index}: a row not measured shows figures")
            numbers = [None] * 3
        else:
            if not all(re.fullmatch(NUMBER, word) for word in found):
                raise DatasheetError(f"{path}:{index}: worst, least and greatest must be numbers, read {found}")
            numbers = [float(word) for word in found]
        if about in rows:
            raise DatasheetError(f"{path}:{index}: two rows read {about!r}")
        rows[about] = {"limit": limit, "worst": numbers[0], "unit": unit, "where": where, "least": numbers[1],
                       "greatest": numbers[2], "status": status, "schematic": schematic, "stretch": stretch}
    return rows


def read_figures(path):
    """Every 'name = number' line of a log, the last one of each name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    figures = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", path.read_text()):
        figures[name] = float(value)
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{where} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def read_report(folder, config_path):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: the datasheet needs the run that signoff run {config_path} leaves")
    try:
        report = json.loads(path.read_text())
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if "verdict" not in report:
        raise DatasheetError(f"{path} holds no verdict")
    if "spec" not in report.get("checks", {}):
        raise DatasheetError(f"{path} holds no spec check: the run left the rows out")
    return report


def simulated_cells(path):
    """(cell, extracted) for each cell that signoff put in a run's cells.spice."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines[1:], 1):
        match = re.fullmatch(r"\*\s+(\S+?)(, extracted by [\w ]+)?\s*", line)
        if not match:
            continue
        # a cell's comment lines run up to its .subckt, and one of them may name its extraction
        following = next((other for other in lines[index + 1:] if not other.startswith("*")), "")
        if re.match(rf"(?i)\.subckt\s+{re.escape(match[1])}\s", following):
            found[match[1]] = found.get(match[1], False) or bool(match[2])
    return list(found.items())


def deck_cells(path):
    """Subcircuits that a deck defines itself, for benches that hold no library cell."""
    return re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(path).read_text()) if Path(path).is_file() else []


def figure_text(value, unit=""):
    text = f"{value:.5g}"
    return f"{text} {unit}".strip()


# one sign-off run

@dataclass
class RowResult:
    row: Row
    config: str
    status: str
    values: list
    worst: tuple | None
    source: str
    reason: str
    no_corners: bool = False
    layout: bool = False


def joined(words):
    return " and ".join(words) if len(words) < 3 else ", ".join(words[:-1]) + " and " + words[-1]


def simulated(run):
    """Whether a run held any cell and the whole macro's extraction, and the words of its other cells."""
    cells = simulated_cells(run / "cells.spice")
    order = list(CELL_WORDS)
    names = sorted({name for name, _ in cells if name in CELL_WORDS}, key=order.index)
    whole = (MACRO, True) in cells
    extracted = list(dict.fromkeys(CELL_WORDS[name] for name in names if name != MACRO and (name, True) in cells))
    schematic = list(dict.fromkeys(CELL_WORDS[name] for name in names if (name, False) in cells))
    return bool(cells), whole, extracted, schematic


def blocks_text(words):
    """The extracted blocks beside the whole macro, by name unless they are every block of it."""
    every = {word for name, word in CELL_WORDS.items() if name in LAYOUT_SCRIPTS and name != MACRO}
    return "extracted blocks" if set(words) >= every else f"extracted {joined(words)}"


def cells_text(run):
    """What one run simulated, from the cells that signoff handed it."""
    listed, whole, extracted, schematic = simulated(run)
    if not listed:
        own = list(dict.fromkeys(CELL_WORDS.get(name.lower(), name) for name in deck_cells(run / "run.sp")))
        return f"{joined(own)} schematic alone" if own else "the bench deck alone"
    if whole:
        parts = ["whole extracted macro"] + ([blocks_text(extracted)] if extracted else [])
        text = " and ".join(parts)
        return text + (f", schematic {joined(schematic)}" if schematic else "")
    parts = [f"{word} {joined(words)}" for word, words in (("extracted", extracted), ("schematic", schematic)) if words]
    if not parts:
        return "kit cells alone"
    return ", ".join(parts) + (" alone" if not schematic else "")


def is_layout_row(row, benches):
    return row.bench not in benches and row.figure.endswith(LAYOUT_FIGURES)


def layout_source(row):
    return "drawn macro (layout)" if row.bench == MACRO else f"drawn {CELL_WORDS.get(row.bench, row.bench)} (layout)"


def bench_runs(folder):
    """A bench's run folders in name order, none where the bench left no folder (run_folders fails there)."""
    return sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []


def source_text(row, spec_folder, benches):
    """What a row's runs simulated, or '' where the bench left no run folder."""
    bench = row.bench
    if bench not in benches:
        return layout_source(row) if is_layout_row(row, benches) else ""
    folder = spec_folder / bench
    runs = bench_runs(folder)
    if not runs:
        return ""
    if bench == "logic":
        return "RTL in Icarus"
    if bench == "flow":
        return "routed gates (stock flow)"
    text = cells_text(runs[0])
    if bench == "model":
        # the model is fitted on benches of the blocks alone and compared with the macro's own runs
        _, whole, extracted, schematic = simulated(runs[0])
        if whole and extracted and not schematic:
            return f"model fitted on {blocks_text(extracted)}, against whole extracted macro"
        return f"model against {text}"
    if bench == "trim":
        return f"{text}, at the code chosen on the model"
    return text


def transistor_text(run):
    """What the transistor points of a plot came from: the whole macro where a run holds it."""
    return "whole extracted macro" if simulated(run)[1] else cells_text(run)


def read_run(folder, config_path, pending):
    """Every row of one configuration with its figures, as signoff's own table gives them."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing: the datasheet needs the run that signoff run {config_path} leaves")
    report = read_report(folder, config_path)
    config = load_config(config_path)
    name = report.get("name") or Path(config_path).stem
    values = read_values(folder / "spec" / "values.csv")
    table = read_table(folder / "spec" / "table.md")
    items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
    results = []
    for row in config["rows"]:
        line = table.get(row.about)
        if line is None:
            raise DatasheetError(f"{folder}/spec/table.md has no row {row.name} ({row.about!r})")
        if line["limit"] != row.signoff_limit_text():
            raise DatasheetError(f"{row.name}: the run's limit {line['limit']!r} is not the configuration's "
                                 f"{row.signoff_limit_text()!r}")
        found = values.get(row.name, [])
        worst = None
        if line["status"] == "not measured":
            if found:
                raise DatasheetError(f"{row.name}: values.csv holds values of a row that the table calls not measured")
            status = "pending"
        else:
            if not found:
                raise DatasheetError(f"{folder}/spec/values.csv has no value of row {row.name}")
            worst = (line["worst"], line["where"], line["least"], line["greatest"])
            status = "missed" if line["status"] == "missed" else "met" if line["status"] == "met" else "measured"
        reason = ""
        if status in ("missed", "pending"):
            reason = items.get(row.name, {}).get("pending") or next(
                (pending[key] for key in (f"{name}:spec:{row.name}", f"{row.name}_stretch") if key in pending), "")
        source = source_text(row, folder / "spec", config["benches"]) or ("not run" if status == "pending" else "")
        if not source:
            raise DatasheetError(f"{row.name}: {folder}/spec/{row.bench} holds no run folder")
        no_corners = bool(config["benches"].get(row.bench, {}).get("no_corners"))
        results.append(RowResult(row, name, status, found, worst, source, reason, no_corners,
                                 is_layout_row(row, config["benches"])))
    extra = [about for about in table if about not in {row.about for row in config["rows"]}]
    if extra:
        raise DatasheetError(f"{folder}/spec/table.md has rows that {config_path} does not define: {extra}")
    return {"name": name, "folder": folder, "config": config, "report": report, "rows": results}


# plot inputs, shared with the plot script

def run_folders(spec_folder, bench, corner=None):
    folder = Path(spec_folder) / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    found = sorted(path for path in folder.iterdir() if path.is_dir())
    if corner is not None:
        found = [path for path in found if path.name == corner or path.name.startswith(corner + "_")]
    if not found:
        raise DatasheetError(f"{folder} holds no run{' at ' + corner if corner else ''}")
    return found


def read_curve(path, column, first, last):
    """(x, MHz) pairs of a two-column csv of the model bench, x rising from first to last."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines:
        raise DatasheetError(f"{path} is empty")
    header = [word.strip() for word in lines[0]]
    if header != [column, "freq_mhz"]:
        raise DatasheetError(f"{path}: expected the columns {column},freq_mhz, read {','.join(header)}")
    pairs = []
    for index, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise DatasheetError(f"{path}:{index}: expected {len(header)} fields, read {','.join(words)!r}")
        key, value = (word.strip() for word in words)
        if not re.fullmatch(NUMBER, key) or not re.fullmatch(NUMBER, value):
            raise DatasheetError(f"{path}:{index}: {column} and frequency must be numbers, read {key!r}, {value!r}")
        pairs.append((float(key), float(value)))
    keys = [key for key, _ in pairs]
    if not keys or keys[0] != first or keys[-1] != last or any(later <= earlier for earlier, later in zip(keys, keys[1:])):
        raise DatasheetError(f"{path}: expected {column} rising from {first:g} to {last:g}")
    return pairs


def read_model_codes(path):
    """(code, model MHz) pairs of model_codes.csv, one line a code."""
    pairs = read_curve(path, "code", 0, 63)
    if any(code != int(code) for code, _ in pairs):
        raise DatasheetError(f"{path}: a code is not a whole number")
    return [(int(code), value) for code, value in pairs]


def model_curves(spec_folder, corners=("tt", "ss", "ff")):
    """Per corner: the model's curve and the transistor frequencies at the codes that the model bench compares."""
    curves = {}
    for corner in corners:
        folder = Path(spec_folder) / "model" / corner
        if not folder.is_dir():
            raise DatasheetError(f"{folder} is missing")
        figures = read_figures(folder / "command.log")
        names = [f"f_transistor_code{code}_mhz" for code in COMPARED_CODES]
        points = list(zip(COMPARED_CODES, need(figures, names, folder / "command.log")))
        curves[corner] = {"model": read_model_codes(folder / "model_codes.csv"), "transistor": points}
    return curves


def fm_curves(spec_folder, corners=("tt", "ss", "ff")):
    """Per corner: the model's frequency against IFM at code 32 and the fm_sweep bench's transistor points."""
    curves = {}
    for corner in corners:
        model = read_curve(Path(spec_folder) / "model" / corner / "model_fm.csv", "ifm_ua", 0, 10)
        log = run_folders(spec_folder, "fm_sweep", corner)[0] / "post.log"
        figures = read_figures(log)
        count = len([name for name in figures if re.fullmatch(r"point\d+_freq_mhz", name)])
        if count < 5:
            raise DatasheetError(f"{log} holds {count} points, fewer than five")
        points = []
        for point in range(1, count + 1):
            points.append(tuple(need(figures, [f"point{point}_ifm_ua", f"point{point}_freq_mhz"], log)))
        curves[corner] = {"model": model, "transistor": points}
    return curves


def drift_points(folders, corner="tt"):
    """(vdd, temp, signed drift %, code) of every drift run at a corner, with the reference point at 0 %."""
    points, codes, references = [], set(), set()
    for folder in folders:
        for run in run_folders(Path(folder) / "spec", "drift", corner):
            log = run / "command.log"
            figures = read_figures(log)
            vdd, temp, drift, code, ref_vdd, ref_temp = need(
                figures, ["point_vdd_v", "point_temp_c", "drift_signed_pct", "drift_code", "ref_vdd_v", "ref_temp_c"], log)
            points.append((round(vdd, 3), round(temp, 3), drift))
            codes.add(int(code))
            references.add((round(ref_vdd, 3), round(ref_temp, 3)))
    if len(codes) != 1:
        raise DatasheetError(f"the drift runs at {corner} held different codes: {sorted(codes)}")
    if len(references) != 1:
        raise DatasheetError(f"the drift runs at {corner} had different references: {sorted(references)}")
    ref_vdd, ref_temp = references.pop()
    if (ref_vdd, ref_temp) not in {(vdd, temp) for vdd, temp, _ in points}:
        points.append((ref_vdd, ref_temp, 0.0))
    seen = {}
    for vdd, temp, drift in points:
        if (vdd, temp) in seen and abs(seen[(vdd, temp)] - drift) > 1e-9:
            raise DatasheetError(f"two drift runs at {vdd} V, {temp} C disagree")
        seen[(vdd, temp)] = drift
    return sorted((vdd, temp, drift) for (vdd, temp), drift in seen.items()), codes.pop(), (ref_vdd, ref_temp)


def full_grid(found, temps=(-40.0, 27.0, 125.0), supplies=(3.0, 3.3, 3.6)):
    """The drift plot needs every temperature at every supply."""
    have = {(vdd, temp) for vdd, temp, _ in found[0]}
    missing = [f"{temp:g} C, {vdd:g} V" for vdd in supplies for temp in temps if (vdd, temp) not in have]
    if missing:
        raise DatasheetError(f"the drift runs hold no point at {'; '.join(missing)}")
    return found


def duty_samples(spec_folder, codes=(0, 63), corner="tt"):
    """Duty cycle of every mismatch sample at each code, by sample number."""
    samples = {}
    for code in codes:
        found = {}
        for run in run_folders(spec_folder, "osc", corner):
            match = re.fullmatch(rf"{corner}_trim_{code}(?:\.0)?_sample_(\d+)", run.name)
            if match:
                found[int(match[1])] = need(read_figures(run / "run.log"), ["duty_pct"], run / "run.log")[0]
        if not found:
            raise DatasheetError(f"{spec_folder}/osc holds no mismatch sample at code {code}")
        samples[code] = [found[number] for number in sorted(found)]
    return samples


def startup_wave(spec_folder, corner="tt"):
    folder = Path(spec_folder) / "startup" / corner
    try:
        times, sources, clocks = startup.read_table(folder / "startup.txt")
    except (startup.StartupError, OSError) as error:
        raise DatasheetError(str(error)) from None
    figures = read_figures(folder / "post.log")
    crossing, edge, periods = need(figures, ["supply_crossing_us", "first_edge_us", "periods"], folder / "post.log")
    return {"times": times, "sources": sources, "clocks": clocks, "crossing_us": crossing, "edge_us": edge,
            "periods": periods}


def plot_inputs(aboard_folder, drift_folder):
    """Everything that the plots read, so that a missing file stops the build before any plot is drawn."""
    spec = Path(aboard_folder) / "spec"
    return {
        "frequency": model_curves(spec),
        "drift": full_grid(drift_points([aboard_folder, drift_folder])),
        "duty": duty_samples(spec),
        "startup": startup_wave(spec),
        "fm": fm_curves(spec),
    }


# tree and runs

def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(words)}: {done.stderr.strip()}")
    return done.stdout


def changed_inputs(report):
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def tree_changes(own):
    """Files of the tree that differ from its commit, less the datasheet's own outputs."""
    return [line[3:] for line in git("status", "--porcelain").splitlines() if line[3:] not in own]


def tree_note(report, own):
    commit = git("rev-parse", "--short=10", "HEAD").strip()
    changes = tree_changes(own)
    words = [f"commit {commit}"]
    if changes:
        words.append(f"with {len(changes)} changed or untracked {'file' if len(changes) == 1 else 'files'} in the tree")
    changed = changed_inputs(report)
    if changed:
        words.append(f"and {len(changed)} of the run's input files ({', '.join(changed[:4])}"
                     f"{', ...' if len(changed) > 4 else ''}) differ from the tree now")
    return " ".join(words)


# the document

def cell(text):
    return str(text).replace("\n", " ").strip() or " "


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for line in [header, *rows]:
        for index, entry in enumerate(line):
            lines.append(("   * - " if index == 0 else "     - ") + cell(entry))
    return lines + [""]


def conditions_text(result, corner_names):
    row = result.row
    if result.no_corners:
        return "no transistor corner"
    if result.layout:
        return "drawn layout, no corner"
    found = {where.split()[0] for _, where, *_ in result.values if where.split()}
    if found:
        corners = [name for name in corner_names if name in found] + sorted(found - set(corner_names))
    else:
        corners = row.corners or (corner_names[:1] if row.samples else corner_names)
    words = [", ".join(corners)]
    for name, value in row.at.items():
        values = value if isinstance(value, list) else [value]
        unit = {"temp": " C", "vdd": " V"}.get(name, "")
        label = {"temp": "", "vdd": "", "trim": "code "}.get(name, f"{name} ")
        words.append(label + " and ".join(str(item) for item in values) + unit)
    if row.samples:
        words.append(f"{row.samples} mismatch samples" + (", mean ± 3 sigma" if row.statistic == "3sigma" else ""))
    return ", ".join(words)


def status_text(result):
    word = {"met": "met", "measured": "measured", "missed": "missed", "pending": "pending"}[result.status]
    if result.row.stretch:
        word += " (stretch)"
    if result.status in ("missed", "pending"):
        word += f": {result.reason}" if result.reason else ", with no reason in signoff/pending"
    return word


def row_lines(result, corner_names):
    row = result.row
    if result.worst is None:
        worst, spread, where = "no figure", "", ""
    else:
        value, where, least, greatest = result.worst
        worst = figure_text(value, row.unit)
        if row.figure == f"{MACRO}.area_um2" and row.unit == "um2":
            # signoff's table rounds to five digits, so the area is read from values.csv as the layout table is
            area = result.values[0][0] if len(result.values) == 1 else value
            worst = f"{area:.0f} um2 ({area / 1e6:.4g} mm2)"
        spread = figure_text(least) + " to " + figure_text(greatest, row.unit) if len(result.values) > 1 else ""
    return [row.name, row.about, row.limit_text(), worst, spread, where, conditions_text(result, corner_names),
            result.source, status_text(result)]


ROW_HEADER = ["Row", "Parameter", "Limit", "Worst", "Range", "Worst at", "Conditions", "Source", "Status"]
ROW_WIDTHS = [10, 20, 9, 9, 11, 10, 12, 12, 14]


def corner_lines(config):
    rows = []
    for corner in config["corners"]:
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical"
        vddl = corner.get("params", {}).get("vddl")
        rows.append([corner["name"], corner["process"], f"{corner['vdd']} V", f"{vddl} V" if vddl else "",
                     f"{corner['temp']} C", passives])
    return list_table(["Corner", "MOS", "VDD", "VDDL", "Temperature", "Passives and HBT"], rows)


def layout_rows(run):
    """Script, area, DRC and LVS of each drawn cell as one sign-off run judged them."""
    report = run["report"]
    checks = {}
    for check in ("drc", "lvs"):
        found = report.get("checks", {}).get(check)
        if not found or not found.get("items"):
            raise DatasheetError(f"{run['folder']}/report.json holds no {check} check")
        checks[check] = {item["name"]: item for item in found["items"]}
    rows = []
    for cell, drc in checks["drc"].items():
        lvs = checks["lvs"].get(cell)
        area = report.get("figures", {}).get(f"{cell}.area_um2")
        if lvs is None or area is None or cell not in LAYOUT_SCRIPTS:
            raise DatasheetError(f"{run['folder']}/report.json gives {cell} no LVS item, area or known script")
        rows.append([cell, LAYOUT_SCRIPTS[cell], f"{area:.0f}", *(check_text(item) for item in (drc, lvs)),
                     f"signoff/{run['name']}.toml"])
    order = list(LAYOUT_SCRIPTS)
    return sorted(rows, key=lambda row: order.index(row[0]))


def check_text(item):
    return f"{'passed' if item['status'] == 'pass' else 'failed'} ({item['text']})"


def lef_sentence(run, cell=MACRO):
    """signoff's lef check of a cell's abstract, one sentence over its items."""
    found = run["report"].get("checks", {}).get("lef")
    items = [item for item in (found or {}).get("items", []) if item["name"].split("/")[0] == cell]
    if not items:
        raise DatasheetError(f"{run['folder']}/report.json holds no lef check of {cell}")
    verdict = "passed" if all(item["status"] == "pass" for item in items) else "failed"
    parts = [f"{item['name'].partition('/')[2] or 'abstract'} {check_text(item)}" for item in items]
    return (f"The LEF abstract of {cell} {verdict} signoff's lef check in signoff/{run['name']}.toml, whose items "
            f"read {joined(parts)}.")


def changes_sentence(changes):
    if not changes:
        return ""
    return f" The files that differed from that commit when the datasheet was built are {', '.join(changes)}."


def fm_table(aboard, corner_names):
    rows = [row_lines(result, corner_names) for result in aboard["rows"] if result.row.name.startswith("fm_")]
    if not rows:
        return []
    return ["FM input mode", "~~~~~~~~~~~~~", "", *list_table(ROW_HEADER, rows, ROW_WIDTHS)]


def bench_groups(run):
    """The transistor benches of a run by what their first run folder simulated."""
    groups = {"whole": [], "blocks": [], "schematic": []}
    for bench in run["config"]["benches"]:
        if bench in ("logic", "flow"):
            continue
        folder = Path(run["folder"]) / "spec" / bench
        runs = bench_runs(folder)
        if not runs:
            continue
        _, whole, extracted, _ = simulated(runs[0])
        groups["whole" if whole else "blocks" if extracted else "schematic"].append((bench, runs[0]))
    return groups


def extraction_lines(aboard):
    """The description's paragraph on which netlist each bench of the macro's run simulated."""
    groups = bench_groups(aboard)
    names = {key: [bench for bench, _ in found] for key, found in groups.items()}
    if not names["whole"]:
        raise DatasheetError(f"no bench of {aboard['folder']} simulated the whole extracted macro")
    words = [
        f"Every bench that holds the top ({joined(names['whole'])}) simulates the netlist extracted from the whole "
        "macro, the routes between the blocks included."]
    if names["blocks"]:
        plural = len(names["blocks"]) > 1
        words.append(f"The {joined(names['blocks'])} {'benches hold' if plural else 'bench holds'} blocks alone and "
                     f"{'simulate' if plural else 'simulates'} the extraction of each block on its own, as do the "
                     "runs of the drawn core and blocks alone.")
    words.append("Every extraction carries capacitance only, with parallel fingers folded into one device each.")
    for bench, run in groups["schematic"]:
        words.append(f"The {bench} bench simulates the {cells_text(run)}.")
    if "model" in names["whole"]:
        words.append("The model is fitted on benches of the extracted blocks and compared with the whole extracted "
                     "macro.")
    words.append("The Source column of each row under Characteristics names what its runs simulated.")
    return [" ".join(words), ""]


def write_document(aboard, core, blocks, macro, drift_points_found, drift_command, drift_folder):
    aboard_corners = [corner["name"] for corner in aboard["config"]["corners"]]
    core_corners = [corner["name"] for corner in core["config"]["corners"]]
    block_corners = [corner["name"] for corner in blocks["config"]["corners"]]
    macro_corners = [corner["name"] for corner in macro["config"]["corners"]]
    code = drift_points_found[1]
    lines = [
        "Generated by tools/datasheet.py (make datasheet) from the sign-off runs named below; edit the generator, "
        "not this file.",
        "",
        "aboard-tick datasheet",
        "=====================",
        "",
        "aboard-tick is a trimmed 1.25 MHz RC relaxation oscillator hard macro on IHP SG13G2. It runs from a 3.0 to "
        "3.6 V supply on sg13_hv devices over -40 to 125 C and delivers a 1.2 V CMOS clock (CLK) for a chip with no "
        "crystal.",
        "",
        "Description",
        "-----------",
        "",
        "The core is the DVCCTA pulse generator of \"Realization of DVCCTA Based Versatile Modulator\" (section 3). "
        "One DVCCTA charges a timing capacitor C (four 2.5 pF cap_cmim devices) with plus or minus I1 and is the "
        "integrator. A second DVCCTA drives a timing resistor R with plus or minus I2 and compares the capacitor "
        "voltage with it, so it is a Schmitt trigger with thresholds at VMID plus or minus I2 R. Both C and R return "
        "to VMID. The period is T = 4 R C I2 / I1 + 4 td, where td is the loop delay of one flip, so the frequency "
        "follows a current ratio and RC rather than the absolute bias.",
        "",
        "R is rppd in series with a short rhigh segment, whose negative temperature coefficient cancels most of "
        "that of rppd. A cascoded mirror from IBIAS feeds a 6-bit binary current DAC, which sets I1 to "
        "I1(0) (1 + code / 105), so one code moves the frequency by just under 1 %. The trim bits reach the DAC "
        "through six level shifters from VDDL, and the Schmitt state reaches CLK through level_down and its output "
        "buffer in the VDDL domain. In production the tester finds the code with the trim search, which counts CLK "
        "edges against its reference clock, and fuses it into TRIM[5:0].",
        "",
        "In FM input mode the macro adds a quarter of the current sunk at IFM to I1 while FM is high, so the "
        "frequency follows IFM with no standing current and no change to the trim. fm_input mirrors IFM onto the "
        "i1 net and steers its output into a diode held near the potential of i1 while FM is low, as the trim bits "
        "steer their currents, so that IFM stays sunk and a change of FM or of the code while running pulls no "
        "charge from the i1 net.",
        "",
        "Every block is drawn. The top cell aboard_tick places the core (both DVCCTAs, the state buffer, the rail "
        "stage and the output inverters), the DAC, fm_input, R, C, the level shifters and the decoupling cells, "
        "and joins them by its routes.",
        "",
        *extraction_lines(aboard),
        "Layout",
        "------",
        "",
        "Each leaf cell is signed off on its own, and the top cell is signed off whole with its abstract. Area is "
        "that of the cell's layout, and DRC and LVS are signoff's checks in the sign-off runs named under "
        "Characteristics.",
        "",
        *list_table(["Cell", "Drawn by", "Area (um2)", "DRC", "LVS", "Run"],
                    layout_rows(core) + layout_rows(blocks) + layout_rows(macro)),
        lef_sentence(macro),
        "",
        f".. figure:: {LAYOUT_PICTURES[MACRO]}",
        "   :width: 480",
        "",
        "   The drawn macro, as layout/aboard_tick.py places it. Above the core, a band holds timing_c, fm_input "
        "and the row of level shifters with the decoupling cells over them, and bias_dac is on top.",
        "",
        "Ports",
        "-----",
        "",
        *list_table(["Port", "Direction", "Domain", "Function"], [
            ["VDD", "supply", "3.0 to 3.6 V", "analog supply"],
            ["VSS", "ground", "", "common ground"],
            ["VDDL", "supply", "1.08 to 1.32 V", "logic supply of the level shifters and the clock buffer"],
            ["IBIAS", "input", "VDD", "10 uA bias current, sunk by the macro"],
            ["VMID", "input", "VDD", "mid-rail reference, VDD/2, from a source of 1 kOhm or less"],
            ["IFM", "input", "VDD", "FM current, 0 to 10 uA, sunk by the macro"],
            ["TRIM[5:0]", "input", "VDDL", "static trim code, bit 5 the MSB"],
            ["FM", "input", "VDDL", "FM mode, high adds IFM / 4 to I1"],
            ["CLK", "output", "VDDL", "1.25 MHz clock"],
        ]),
        "The subcircuit is ``aboard_tick vdd vss vddl ibias vmid ifm trim5 trim4 trim3 trim2 trim1 trim0 fm clk`` "
        "in cells/aboard_tick.spice. IFM at zero means the pin is left open, because a source that leaks into it "
        "while FM is high adds its leakage to the FM current.",
        "",
        "Trimming",
        "--------",
        "",
        "Each part is trimmed on the tester by the trim search of rtl/trim_search.sv, clocked by the tester's 10 MHz "
        "reference with CLK on its osc input and its trim output on TRIM[5:0]. It counts rising CLK edges over 8192 "
        "reference cycles (1024 at 1.25 MHz) after letting each code settle for 128 cycles, sets the bits from 5 to "
        "0 by successive approximation, and keeps the nearer of the chosen code and the next one up. The tester fuses "
        "the code into TRIM[5:0] when done rises with error low. error is raised for a window with no edge, code 63 "
        "still below the target, code 0 still above it, or a final miss of more than 12 counts. A search takes about "
        "5 ms. FM is held low during the search, because the search cannot see an FM current.",
        "",
        "Operating conditions",
        "--------------------",
        "",
        *list_table(["Quantity", "Minimum", "Typical", "Maximum", "Unit"], [
            ["VDD", "3.0", "3.3", "3.6", "V"],
            ["VDDL", "1.08", "1.2", "1.32", "V"],
            ["Temperature", "-40", "27", "125", "C"],
            ["IBIAS", "", "10", "", "uA"],
            ["VMID", "", "VDD/2", "", "V"],
            ["VMID source resistance", "", "200", "1000", "Ohm"],
        ]),
        "The benches drive IBIAS from a 10 uA source shunted by 10 MOhm and 1 pF, VMID from VDD/2 through 200 Ohm, "
        "VDD and VDDL through 1 Ohm, and each TRIM bit through 1 kOhm from VDDL levels. CLK is loaded by 50 fF and "
        "the input of the kit's sg13g2_buf_1, which is simulated from the kit's netlist. The rows are judged at "
        "these corners:",
        "",
        *corner_lines(aboard["config"]),
        "Characteristics",
        "---------------",
        "",
        f"Every row below comes from the sign-off run of signoff/aboard_tick.toml (folder {aboard['folder']}, "
        f"{aboard['tree']}), except the rows of the drawn core alone, which come from the sign-off run of "
        f"signoff/osc_core.toml (folder {core['folder']}, {core['tree']}), those of the drawn blocks alone, "
        f"from the sign-off run of signoff/blocks.toml (folder {blocks['folder']}, {blocks['tree']}), and those "
        f"of the whole drawn macro, from the sign-off run of signoff/macro.toml (folder {macro['folder']}, "
        f"{macro['tree']}). Worst is the value nearest its limit over the row's corners, conditions and samples, "
        "and Range spans every value. Source names what was simulated. Stretch rows gate nothing. The four runs "
        f"ended SIGNOFF {aboard['report']['verdict']}, SIGNOFF {core['report']['verdict']}, SIGNOFF "
        f"{blocks['report']['verdict']} and SIGNOFF {macro['report']['verdict']}."
        f"{changes_sentence(aboard['changes'])}",
        "",
        "Rows of the specification",
        "~~~~~~~~~~~~~~~~~~~~~~~~~",
        "",
        *list_table(ROW_HEADER, [row_lines(result, aboard_corners) for result in aboard["rows"]
                                 if result.row.group == "locked"], ROW_WIDTHS),
        "Rows of the design review",
        "~~~~~~~~~~~~~~~~~~~~~~~~~",
        "",
        *list_table(ROW_HEADER, [row_lines(result, aboard_corners) for result in aboard["rows"]
                                 if result.row.group == "project" and not result.row.name.startswith("fm_")],
                    ROW_WIDTHS),
        *fm_table(aboard, aboard_corners),
        "Drawn core alone",
        "~~~~~~~~~~~~~~~~",
        "",
        *list_table(ROW_HEADER, [row_lines(result, core_corners) for result in core["rows"]], ROW_WIDTHS),
        "Drawn blocks alone",
        "~~~~~~~~~~~~~~~~~~",
        "",
        *list_table(ROW_HEADER, [row_lines(result, block_corners) for result in blocks["rows"]], ROW_WIDTHS),
        "Whole drawn macro",
        "~~~~~~~~~~~~~~~~~",
        "",
        *list_table(ROW_HEADER, [row_lines(result, macro_corners) for result in macro["rows"]], ROW_WIDTHS),
    ]

    _, _, (ref_vdd, ref_temp) = drift_points_found
    model_source = transistor_text(run_folders(Path(aboard["folder"]) / "spec", "model", "tt")[0])
    fm_source = cells_text(run_folders(Path(aboard["folder"]) / "spec", "fm_sweep", "tt")[0])
    lines += [
        "Typical curves",
        "--------------",
        "",
        f".. figure:: {PLOTS['frequency']}",
        "",
        "   Frequency against trim code at tt, ss and ff. The lines are the model fitted at each corner "
        "(model_codes.csv of the model bench) and the points are the transistor frequencies at codes 0, 16, 32, 48 "
        f"and 63 that the same bench printed ({model_source}). Sign-off run "
        f"{aboard['folder']}, {aboard['tree']}.",
        "",
        f".. figure:: {PLOTS['drift']}",
        "",
        f"   Frequency drift against temperature at tt, code {code} (the code that trims {ref_temp:g} C, "
        f"{ref_vdd:g} V), from the drift bench. The points at -40 and 125 C and the reference come from the sign-off "
        f"run {aboard['folder']} ({aboard['tree']}), and the points at 27 C, 3.0 and 3.6 V from ``{drift_command}`` "
        f"(folder {drift_folder}).",
        "",
        f".. figure:: {PLOTS['duty']}",
        "",
        "   Duty cycle at CLK over the mismatch samples at codes 0 and 63, tt, with their mean plus and minus 3 sigma "
        f"and the limits of the duty row. Sign-off run {aboard['folder']}, {aboard['tree']}.",
        "",
        f".. figure:: {PLOTS['startup']}",
        "",
        "   Start-up at tt, code 32, on the 10 us supply ramp of the startup bench, with the supply crossing of "
        "3.0 V, the first edge of steady oscillation and the limit of three 800 ns periods. Sign-off run "
        f"{aboard['folder']}, {aboard['tree']}.",
        "",
        f".. figure:: {PLOTS['fm']}",
        "",
        "   Frequency against the current into IFM at code 32, FM high, at tt, ss and ff. The lines are the model "
        "fitted at each corner (model_fm.csv of the model bench) and the points are the transistor frequencies of "
        f"the fm_sweep bench at the metered pin current ({fm_source}). Sign-off run {aboard['folder']}, "
        f"{aboard['tree']}.",
        "",
    ]
    return "\n".join(lines)


def check_rst(text, name):
    try:
        import docutils.core
        import docutils.utils
    except ImportError:
        raise DatasheetError(f"{sys.executable} has no docutils, so {name} can't be checked") from None
    messages = io.StringIO()
    try:
        docutils.core.publish_doctree(text, source_path=name, settings_overrides={
            "halt_level": 2, "report_level": 2, "warning_stream": messages})
    except docutils.utils.SystemMessage as error:
        raise DatasheetError(f"{name} is not clean reStructuredText: {error}") from None
    if messages.getvalue().strip():
        raise DatasheetError(f"{name}: {messages.getvalue().strip()}")


def check_plots(folder):
    for name in PLOTS.values():
        path = Path(folder) / name
        if not path.is_file():
            raise DatasheetError(f"{path} is missing: the plot script did not write it")
        if path.stat().st_size >= PLOT_BYTES:
            raise DatasheetError(f"{path} is {path.stat().st_size} bytes, above {PLOT_BYTES}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["check", "drift-ready", "write"])
    parser.add_argument("--aboard", default="build/signoff/aboard_tick")
    parser.add_argument("--core", default="build/signoff/osc_core")
    parser.add_argument("--blocks", default="build/signoff/blocks")
    parser.add_argument("--macro", default="build/signoff/macro")
    parser.add_argument("--aboard-config", default="signoff/aboard_tick.toml")
    parser.add_argument("--core-config", default="signoff/osc_core.toml")
    parser.add_argument("--blocks-config", default="signoff/blocks.toml")
    parser.add_argument("--macro-config", default="signoff/macro.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--drift", help="folder of the extra drift run at 27 C")
    parser.add_argument("--drift-command", default="", help="the command that made it, as the datasheet names it")
    parser.add_argument("--output", default="doc/datasheet.rst")
    args = parser.parse_args(argv)
    try:
        pending = read_pending(args.pending)
        aboard = read_run(args.aboard, args.aboard_config, pending)
        core = read_run(args.core, args.core_config, pending)
        blocks = read_run(args.blocks, args.blocks_config, pending)
        macro = read_run(args.macro, args.macro_config, pending)
        if args.action == "check":
            spec = Path(args.aboard) / "spec"
            model_curves(spec)
            drift_points([args.aboard])
            duty_samples(spec)
            startup_wave(spec)
            fm_curves(spec)
            extraction_lines(aboard)
            layout_rows(core)
            layout_rows(blocks)
            layout_rows(macro)
            lef_sentence(macro)
            print(f"datasheet: {args.aboard}, {args.core}, {args.blocks} and {args.macro} hold every row and file "
                  "that the datasheet reads")
            return 0
        if not args.drift:
            raise DatasheetError(f"{args.action} needs --drift")
        if args.action == "drift-ready":
            values = Path(args.drift) / "spec" / "values.csv"
            report = Path(args.aboard) / "report.json"
            if not values.is_file() or values.stat().st_mtime <= report.stat().st_mtime:
                raise DatasheetError(f"{args.drift} is older than the sign-off run or missing")
            full_grid(drift_points([args.aboard, args.drift]))
            print(f"datasheet: {args.drift} holds the drift points at 27 C")
            return 0
        output = Path(args.output)
        check_plots(output.parent)
        for name in LAYOUT_PICTURES.values():
            if not (output.parent / name).is_file():
                raise DatasheetError(f"{output.parent}/{name} is missing: make doc/{name} draws it")
        found_drift = full_grid(drift_points([args.aboard, args.drift]))
        own = {relative(output), *(relative(output.parent / name) for name in PLOTS.values())}
        aboard["tree"] = tree_note(aboard["report"], own)
        aboard["changes"] = tree_changes(own)
        core["tree"] = tree_note(core["report"], own)
        blocks["tree"] = tree_note(blocks["report"], own)
        macro["tree"] = tree_note(macro["report"], own)
        text = write_document(aboard, core, blocks, macro, found_drift, args.drift_command, args.drift)
        check_rst(text, str(output))
        output.write_text(text)
        print(f"datasheet: wrote {output}")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

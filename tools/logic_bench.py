#!/usr/bin/env python3
"""The trim search's self-checking bench over every case of tests/cases, and its reset test in Icarus
on the RTL and on a netlist synthesised to the kit's cells."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "trim_search.sv"
MODEL = ROOT / "model" / "aboard_tick_model.sv"
BENCH = ROOT / "tb" / "trim_search_tb.sv"
RESET_BENCH = ROOT / "tb" / "trim_search_reset_tb.sv"
CASES = ROOT / "tests" / "cases"
CASE_PATTERN = "trim_*.txt"
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
# a case runs in about a second; these only stop a hung simulator
RUN_LIMIT_S = 300
RESET_SEARCHES = 2
NAME = r"[A-Z][A-Z0-9_]*"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def read_case(path):
    """[(name, value)] of a case file's 'NAME = value' lines; # starts a comment."""
    settings = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(rf"({NAME})\s*=\s*({NUMBER})", line)
        if not match:
            raise BenchError(f"{path}:{number}: expected NAME = number, read {line!r}")
        if match[1] in dict(settings):
            raise BenchError(f"{path}:{number}: {match[1]} is set twice")
        settings.append((match[1], match[2]))
    return settings


def read_figure(text, name):
    """The one integer printed as 'name = N' on a line of its own."""
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name} is not a count: {found[0]!r}")
    return int(found[0])


def searches(text):
    """[(code, count, error)] of every search that a bench run printed."""
    codes = re.findall(r"(?m)^search_code = (\d+)$", text)
    counts = re.findall(r"(?m)^search_count = (\d+)$", text)
    errors = re.findall(r"(?m)^search_error = ([01])$", text)
    if not len(codes) == len(counts) == len(errors):
        raise BenchError("search lines are incomplete")
    return [(int(code), int(count), int(error)) for code, count, error in zip(codes, counts, errors)]


def run(command, log, cwd=ROOT):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran over {RUN_LIMIT_S} s, see {log}") from None
    Path(log).write_text(f"$ {' '.join(map(str, command))}\n{done.stdout}{done.stderr}")
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}")
    return done.stdout


def simulate(folder, name, top, sources, parameters=()):
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", image]
    for key, value in parameters:
        command += ["-P", f"{top}.{key}={value}"]
    run(command + list(sources), folder / f"{name}.compile.log")
    return run(["vvp", "-n", image], folder / f"{name}.log")


def cell_models(pdk, folder):
    """A run-time copy of the kit's cell models without their specify blocks, which Icarus can't read;
    the timing checks' delayed inputs become the inputs themselves."""
    source = Path(pdk) / CELLS / "verilog"
    text = (source / "sg13g2_stdcell.v").read_text()
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)
    text = re.sub(r"(?m)^\s*wire\s+delayed_[^;]*;\s*\n", "", text)
    text = re.sub(r"\bdelayed_(\w+)", r"\1", text)
    copy = folder / "sg13g2_stdcell.v"
    copy.write_text(text)
    return [copy, source / "sg13g2_udp.v"]


def synthesise(pdk, folder):
    liberty = Path(pdk) / CELLS / LIBERTY
    netlist = folder / "trim_search_netlist.v"
    script = (f"read_slang {RTL}; synth -top trim_search -flatten; dfflibmap -liberty {liberty}; "
              f"abc -liberty {liberty}; opt_clean; hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; "
              f"write_verilog -noattr {netlist}")
    run(["yosys", "-q", "-p", script], folder / "synthesis.log")
    if "sg13g2_dfrbpq_1" not in netlist.read_text() and "sg13g2_dfrbp_1" not in netlist.read_text():
        raise BenchError(f"the netlist {netlist} holds no flop of the kit")
    return netlist


def run_case(folder, case):
    """(failures, [(code, count, error)], [failure lines]) of one case file."""
    case = Path(case)
    text = simulate(folder, case.stem, "trim_search_tb", [RTL, MODEL, BENCH], read_case(case))
    found = read_figure(text, "failures")
    results = searches(text)
    if not results:
        raise BenchError(f"case {case.stem} ran no search, see {folder / case.stem}.log")
    return found, results, re.findall(r"(?m)^failure .*$", text)


def run_reset(folder, name, sources):
    """(failures, unknown output bits, [(code, count, error)], [failure lines]) of the reset test on the given
    design sources. The test runs two whole searches, one from a start pulse and one with start held through
    the release of reset."""
    text = simulate(folder, name, "trim_search_reset_tb", list(sources) + [MODEL, RESET_BENCH])
    # printed as they are, because a broken design may leave them unknown, which the failures then count
    columns = [re.findall(rf"(?m)^search_{key} = (\S+)$", text) for key in ("code", "count", "error")]
    if any(len(column) != RESET_SEARCHES for column in columns):
        raise BenchError(f"the reset test {name} did not print {RESET_SEARCHES} whole searches, see {folder / name}.log")
    results = list(zip(*columns))
    return (read_figure(text, "failures"), read_figure(text, "unknown_outputs"), results,
            re.findall(r"(?m)^failure .*$", text))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--cases", default=str(CASES / CASE_PATTERN), help="case files (a glob)")
    arguments = parser.parse_args()

    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    pattern = Path(arguments.cases)
    cases = sorted(pattern.parent.glob(pattern.name))
    if not cases:
        raise BenchError(f"no case matches {arguments.cases}")

    failures = 0
    for case in cases:
        found, results, lines = run_case(folder, case)
        for line in lines:
            print(f"  {case.stem}: {line}")
        summary = ", ".join(f"code {code} count {count} error {error}" for code, count, error in results)
        print(f"case {case.stem}: {summary}; failures {found}")
        failures += found

    unknown = 0
    netlist = synthesise(pdk, folder)
    for name, sources in (("reset_rtl", [RTL]), ("reset_netlist", [netlist] + cell_models(pdk, folder))):
        found, bits, results, lines = run_reset(folder, name, sources)
        for line in lines:
            print(f"  {name}: {line}")
        summary = ", ".join(f"code {code} count {count} error {error}" for code, count, error in results)
        print(f"case {name}: {bits} output bits unknown after reset; after a start pulse and with start held "
              f"through the release: {summary}; failures {found}")
        failures += found
        unknown += bits

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""The trim search through the stock flow: worst setup and hold slack over the slow and fast corners
with the derate, and the routed block's DRC and antenna violations."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
STEPS = "ihp-sg13g2/trim_search/base"
# the flow takes about 4 minutes on 2 cores; this only stops a hung run
FLOW_LIMIT_S = 3600
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def sections(text):
    """{heading: body} of the '== heading' sections that flow/final_timing.tcl prints."""
    parts = re.split(r"(?m)^== (.+)$", text)
    found = {}
    for heading, body in zip(parts[1::2], parts[2::2]):
        if heading.strip() in found:
            raise ReportError(f"section {heading.strip()!r} appears twice")
        found[heading.strip()] = body
    return found


def value(body, name, pattern=NUMBER):
    found = re.findall(rf"(?m)^{name} (\S+)$", body)
    if len(found) != 1 or not re.fullmatch(pattern, found[0]):
        raise ReportError(f"expected one line '{name} NUMBER', read {found}")
    return found[0]


def worst_slack(text):
    """(setup, hold) in ns, each the worst over both corners."""
    found = sections(text)
    setups, holds = [], []
    for corner in CORNERS:
        if f"corner {corner}" not in found:
            raise ReportError(f"the timing report has no section for the {corner} corner")
        body = found[f"corner {corner}"]
        setups.append(float(value(body, "setup_slack_ns")))
        holds.append(float(value(body, "hold_slack_ns")))
    return min(setups), min(holds)


def antenna_violations(text):
    found = sections(text)
    if "antenna" not in found:
        raise ReportError("the timing report has no antenna section")
    return int(value(found["antenna"], "antenna_violations", r"\d+"))


def drc_violations(route_log):
    """The violation count after the detailed router's last iteration."""
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", route_log)
    if not counts:
        raise ReportError("the routing log has no violation count")
    return int(counts[-1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="build folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--no-run", action="store_true", help="read the reports already in the build folder")
    arguments = parser.parse_args()

    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    if not arguments.no_run:
        # stale reports must never be read as this run's
        for part in ("logs", "objects", "reports", "results", "flow.log", "final_timing.log"):
            path = folder / part
            if path.is_dir():
                shutil.rmtree(path)
            elif path.exists():
                path.unlink()
        folder.mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", "2"))
        try:
            done = subprocess.run(["bash", str(SCRIPT), str(folder)], cwd=ROOT, env=environment,
                                  capture_output=True, text=True, timeout=FLOW_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise ReportError(f"the flow ran over {FLOW_LIMIT_S} s, see {folder}/flow.log") from None
        if done.returncode != 0:
            raise ReportError(f"the flow failed with exit code {done.returncode}: {done.stderr.strip()[-2000:]}")

    timing = (folder / "final_timing.log").read_text()
    setup, hold = worst_slack(timing)
    antennas = antenna_violations(timing)
    drc = drc_violations((folder / "logs" / STEPS / "5_2_route.log").read_text())

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"violations = {drc + antennas}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        sys.exit(1)

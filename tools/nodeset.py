#!/usr/bin/env python3
"""Node sets for a bench, from the node voltages that ngspice printed for a settled operating point."""

import argparse
import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class NodesetError(Exception):
    pass


def read_voltages(text):
    """Every 'node = value' line of an ngspice 'print all'; branch currents are left out."""
    voltages = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NodesetError(f"line {number} is not 'node = value': {line.strip()}")
        name, value = match[1], match[2]
        if "#" in name:
            continue
        try:
            voltage = float(value)
        except ValueError:
            raise NodesetError(f"line {number}: {value} is not a number") from None
        if not math.isfinite(voltage):
            raise NodesetError(f"line {number}: {name} is not finite")
        if name.lower().startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        voltages[name.lower()] = voltage
    if not voltages:
        raise NodesetError("no node voltages found")
    return voltages


def chosen(voltages, prefixes, nodes):
    names = [name for name in voltages if name.startswith(tuple(prefixes)) or name in nodes]
    missing = sorted(set(nodes) - set(voltages))
    if missing:
        raise NodesetError(f"no voltage for {' '.join(missing)}")
    if not names:
        raise NodesetError("no node matches the prefixes or names given")
    return names


def nodeset_lines(voltages, names, vdd):
    """Nodes in the upper half of the supply are written from vdd down, so that one file serves 3.0 to 3.6 V."""
    lines = [".nodeset"]
    for name in names:
        voltage = voltages[name]
        if voltage > vdd / 2:
            lines.append(f"+ v({name})={{vdd-{vdd - voltage:.5f}}}")
        else:
            lines.append(f"+ v({name})={voltage:.5f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("dump", help="output of ngspice 'print all' at the settled point")
    parser.add_argument("out", help="include file to write")
    parser.add_argument("--vdd", type=float, required=True, help="supply of the run that printed the dump")
    parser.add_argument("--prefix", nargs="*", default=[], help="take every node whose name starts with one of these")
    parser.add_argument("--node", nargs="*", default=[], help="and these nodes by name")
    parser.add_argument("--source", required=True, help="the run that printed the dump, named in the file")
    args = parser.parse_args(argv)
    try:
        voltages = read_voltages(Path(args.dump).read_text())
        names = chosen(voltages, [prefix.lower() for prefix in args.prefix], [node.lower() for node in args.node])
        lines = [f"* written by tools/nodeset.py from {args.source}; do not edit"] + nodeset_lines(voltages, names, args.vdd)
        Path(args.out).write_text("\n".join(lines) + "\n")
    except (NodesetError, OSError) as error:
        print(f"nodeset: {error}", file=sys.stderr)
        return 1
    print(f"nodeset: {len(names)} nodes written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Folds the parallel fingers of a Magic extraction into multi-finger devices, for faster simulation."""

import argparse
import re
import sys
from pathlib import Path

# wot of each model card (sg13g2_moshv_parm.lib, sg13g2_moslv_parm.lib)
WIDTH_OFFSET = {"sg13_hv_nmos": 3e-8, "sg13_hv_pmos": 0.0, "sg13_lv_nmos": -1e-8, "sg13_lv_pmos": 1.5e-8}
MOS_MODELS = tuple(WIDTH_OFFSET)
# kit devices with no fingers to fold, written out as Magic extracted them
PASSIVE_MODELS = ("rppd", "rhigh", "rsil", "cap_cmim")
JUNCTIONS = ("as", "ad", "ps", "pd")
# the kit's own defaults for the diffusion it assumes when as is not given
Z1 = 0.34e-6
Z2 = 0.38e-6
WMIN = 0.15e-6
UNSET_AREA = 1e-50
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)


class MergeError(Exception):
    pass


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def kit_junctions(width, fingers):
    """as, ad, ps and pd that the kit's MOS subcircuit computes for itself when as is zero."""
    finger = max(width / fingers, WMIN)
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}
    return {"as": finger * (2 * Z1 + max(0, (fingers - 2) / 2) * Z2),
            "ad": finger * Z2 / 2 * fingers,
            "ps": 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * Z1 + max(fingers - 2, 0) / 2 * Z2),
            "pd": (finger + Z2) * fingers}


def logical_lines(text):
    """(line number, line) with continuation lines joined and blank lines dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise MergeError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read_device(number, line):
    tokens = line.split()
    if len(tokens) < 6 or tokens[5].lower() not in MOS_MODELS:
        raise MergeError(f"line {number}: expected a MOS device of the kit, read {line!r}")
    name, drain, gate, source, bulk, model = tokens[:6]
    parameters = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        key = key.lower()
        if not equals or not key or key in parameters:
            raise MergeError(f"line {number}: bad or repeated parameter {token!r}")
        parameters[key] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"line {number}: {name} has no {key}")
    numbers = {key: spice_number(parameters.pop(key)) for key in ("w", "l", "ng", "m", *JUNCTIONS)
               if key in parameters}
    if numbers.get("m", 1.0) != 1.0:
        raise MergeError(f"line {number}: {name} has m={numbers['m']:g}, which this fold does not take")
    fingers = numbers.get("ng", 1.0)
    if fingers < 1 or fingers != int(fingers):
        raise MergeError(f"line {number}: {name} has ng={fingers:g}")
    if numbers["w"] <= 0 or numbers["l"] <= 0:
        raise MergeError(f"line {number}: {name} has no size")
    if numbers.get("as", 0.0) <= UNSET_AREA:
        junctions = kit_junctions(numbers["w"], int(fingers))
    else:
        junctions = {key: numbers.get(key, 0.0) for key in JUNCTIONS}
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model.lower(),
            "w": numbers["w"], "l": numbers["l"], "ng": int(fingers), "junctions": junctions,
            "others": tuple(sorted(parameters.items()))}


def read_element(number, line):
    tokens = line.split()
    if len(tokens) != 4:
        raise MergeError(f"line {number}: expected 'name net net value', read {line!r}")
    spice_number(tokens[3])
    return line


def passive(number, line):
    tokens = line.split()
    models = [index for index, token in enumerate(tokens) if token.lower() in PASSIVE_MODELS]
    if not models:
        return False
    if models[0] < 3 or any("=" in token for token in tokens[:models[0]]):
        raise MergeError(f"line {number}: expected a resistor or capacitor of the kit, read {line!r}")
    return True


def read_netlist(text):
    """(head, subcircuit line, devices, passive devices, capacitors and resistors, ends line) of a flat netlist
    with one subcircuit."""
    head, subcircuit, devices, passives, elements = [], None, [], [], []
    ended = None
    for number, line in logical_lines(text):
        word = line.split()[0].lower()
        if line.startswith("*"):
            if subcircuit is None:
                head.append(line)
        elif ended is not None:
            if word != ".end":
                raise MergeError(f"line {number}: {line!r} after .ends")
        elif word == ".subckt":
            if subcircuit is not None:
                raise MergeError(f"line {number}: a second .subckt")
            subcircuit = line
        elif subcircuit is None:
            raise MergeError(f"line {number}: {line!r} before .subckt")
        elif word == ".ends":
            ended = line
        elif word.startswith("x") and passive(number, line):
            passives.append(line)
        elif word.startswith("x"):
            devices.append(read_device(number, line))
        elif word.startswith(("c", "r")):
            elements.append(read_element(number, line))
        else:
            raise MergeError(f"line {number}: cannot take {line!r}")
    if subcircuit is None or ended is None:
        raise MergeError("no complete .subckt ... .ends")
    if not devices and not passives:
        raise MergeError("the subcircuit holds no device")
    return head, subcircuit, devices, passives, elements, ended


def gate_edge(device, fingers=1):
    """Gate edge length that PSP takes out of ps and pd before it charges the rest as STI edge."""
    return fingers * (device["w"] - 2 * WIDTH_OFFSET[device["model"]] * device["ng"])


def fold(devices):
    """(folded devices, shorted dummies dropped). Devices fold when gate, bulk, drain and source (in either
    order), model and size agree.

    A finger whose drain is the group's source adds its drain side to the group's source and the other way
    round. The kit's cards use SWJUNCAP = 3, so each finger's STI edge is its perimeter less its gate edge,
    and never less than zero; Magic gives a shared strip less perimeter than its gate edge, so the folded
    perimeter is the folded gate edge plus the sum of the fingers' STI edges, not the plain sum."""
    groups = {}
    dummies = 0
    for device in devices:
        if device["drain"] == device["gate"] == device["source"] == device["bulk"]:
            dummies += 1
            continue
        ends = tuple(sorted((device["drain"], device["source"])))
        key = (device["model"], device["gate"], device["bulk"], ends, device["w"], device["l"], device["ng"],
               device["others"])
        edge = gate_edge(device)
        sides = {"as": device["junctions"]["as"], "ad": device["junctions"]["ad"],
                 "ps": max(device["junctions"]["ps"] - edge, 0.0), "pd": max(device["junctions"]["pd"] - edge, 0.0)}
        group = groups.get(key)
        if group is None:
            groups[key] = dict(device, sides=sides, fingers=1)
            continue
        if device["drain"] != group["drain"]:
            sides = {"as": sides["ad"], "ad": sides["as"], "ps": sides["pd"], "pd": sides["ps"]}
        for name in JUNCTIONS:
            group["sides"][name] += sides[name]
        group["fingers"] += 1
    for group in groups.values():
        if group["fingers"] > 1:
            edge = gate_edge(group, group["fingers"])
            group["junctions"] = {"as": group["sides"]["as"], "ad": group["sides"]["ad"],
                                  "ps": edge + group["sides"]["ps"], "pd": edge + group["sides"]["pd"]}
    return list(groups.values()), dummies


def device_line(group):
    parameters = [f"w={group['w'] * group['fingers']:.9g}", f"l={group['l']:.9g}",
                  f"ng={group['ng'] * group['fingers']}"]
    parameters += [f"{key}={group['junctions'][key]:.9g}" for key in JUNCTIONS]
    parameters += [f"{key}={value}" for key, value in group["others"]]
    nets = " ".join(group[key] for key in ("drain", "gate", "source", "bulk"))
    return f"{group['name']} {nets} {group['model']} {' '.join(parameters)}"


def merge(text):
    """(merged netlist text, summary line)."""
    head, subcircuit, devices, passives, elements, ends = read_netlist(text)
    groups, dummies = fold(devices)
    name = subcircuit.split()[1] if len(subcircuit.split()) > 1 else "?"
    summary = (f"{name}: {len(devices)} transistors into {len(groups)}, {dummies} shorted dummies dropped, "
               f"{len(passives)} resistors and capacitors of the kit and {len(elements)} wiring elements kept")
    lines = head + ["* written by tools/merge_extracted.py: parallel fingers folded, shorted dummies dropped",
                    subcircuit]
    lines += [device_line(group) for group in groups] + passives + elements + [ends, ""]
    return "\n".join(lines), summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="Magic's netlist, as signoff extract writes it")
    parser.add_argument("output")
    arguments = parser.parse_args()
    text, summary = merge(Path(arguments.extracted).read_text())
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(summary)


if __name__ == "__main__":
    try:
        main()
    except (MergeError, OSError) as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one multi-finger MOS each.

Magic writes every finger of a transistor as a device of its own. The kit's MOS takes the finger count as ng
and the drawn junction areas and perimeters as totals, so fingers with the same model, length and nodes become
one device with the summed width, areas and perimeters, and ng set to their count. Drain and source may be
swapped between fingers; a swapped finger brings its source junction to the drain side.
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class BadNetlist(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]?)", text.lower())
    if not match:
        raise BadNetlist(f"{text!r} is not a number")
    number, unit = match.groups()
    if unit and unit not in SUFFIX:
        raise BadNetlist(f"{text!r} has an unknown unit")
    return float(number) * SUFFIX.get(unit, 1.0)


def parse_mos(words):
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise BadNetlist(f"{name}: {word!r} is not a parameter")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise BadNetlist(f"{name} has no {key}")
    if int(value(parameters.get("ng", "1"))) != 1:
        raise BadNetlist(f"{name} already has several fingers")
    return name, [drain, gate, source, bulk], model, parameters


def merge(lines):
    """The lines of a netlist with the MOS fingers of each subcircuit merged; also the counts before and after."""
    out = []
    groups = {}
    order = []
    fingers = devices = 0

    def flush():
        nonlocal devices
        for key in order:
            group = groups[key]
            drain, gate, source, bulk, model, length = key
            total = {name: sum(finger[name] for finger in group["fingers"]) for name in SUMMED}
            extra = " ".join(f"{k}={v}" for k, v in group["rest"].items())
            out.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} w={total['w']:.6g} l={length} "
                       f"ng={len(group['fingers'])} ad={total['ad']:.6g} as={total['as']:.6g} "
                       f"pd={total['pd']:.6g} ps={total['ps']:.6g}" + (f" {extra}" if extra else ""))
            devices += 1
        groups.clear()
        order.clear()

    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".ends":
            flush()
        if len(words) >= 6 and words[0][0] in "xX" and words[5].lower() in MOS_MODELS:
            name, nodes, model, parameters = parse_mos(words)
            drain, gate, source, bulk = nodes
            swapped = drain > source
            if swapped:
                drain, source = source, drain
            key = (drain, gate, source, bulk, model, parameters["l"])
            finger = {name: value(parameters.get(name, "0")) for name in SUMMED}
            if swapped:
                finger = {name: finger[SWAPPED.get(name, name)] for name in SUMMED}
            rest = {k: v for k, v in parameters.items() if k not in SUMMED + ("l", "ng")}
            if key not in groups:
                groups[key] = {"name": name, "fingers": [], "rest": rest}
                order.append(key)
            elif groups[key]["rest"] != rest:
                raise BadNetlist(f"{name} differs from its parallel fingers in {sorted(rest)}")
            groups[key]["fingers"].append(finger)
            fingers += 1
            continue
        out.append(line)
    flush()
    return out, fingers, devices


def logical(text):
    """Continuation lines joined, so that each device is one line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise BadNetlist(f"no netlist {args.netlist}")
        lines, fingers, devices = merge(logical(args.netlist.read_text()))
        if not fingers:
            raise BadNetlist(f"{args.netlist} holds no MOS finger")
    except BadNetlist as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 2
    args.out.write_text("* written by scripts/merge_fingers.py from " + args.netlist.name + "\n" + "\n".join(lines) + "\n")
    print(f"{fingers} fingers merged into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())

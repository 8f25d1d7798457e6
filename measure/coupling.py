"""Net coupling from each summing node to the two outputs, from the capacitors of an extracted netlist."""

import argparse
import re
import sys

from .netlist import logical_lines
from .waveforms import BadData

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
# each summing node against its own output and the other side's
SIDES = (("xp", "outp", "outn"), ("xn", "outn", "outp"))


def farads(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.lower().removeprefix("c="))
    if not match:
        raise BadData(f"capacitance {text!r} is not a number")
    number, unit = match.groups()
    if unit and unit[0] not in SUFFIX:
        raise BadData(f"capacitance {text!r} has an unknown unit")
    return float(number) * (SUFFIX[unit[0]] if unit else 1.0)


def capacitors(path, cell):
    """Sum of the capacitor elements between each pair of nets of the cell."""
    pairs = {}
    inside = found = False
    for line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == cell
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise BadData(f"{path}: capacitor line {line!r} is short")
            key = frozenset((words[1].lower(), words[2].lower()))
            pairs[key] = pairs.get(key, 0.0) + farads(words[3])
    if not found:
        raise BadData(f"{path} holds no subcircuit {cell}")
    return pairs


def coupling(pairs, node, own, other):
    between = lambda a, b: pairs.get(frozenset((a, b)), 0.0)
    return between(node, own), between(node, other)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="rovane_core")
    args = parser.parse_args(argv)
    try:
        pairs = capacitors(args.netlist, args.cell.lower())
        nets = {net for pair in pairs for net in pair}
        missing = sorted({name for side in SIDES for name in side} - nets)
        if missing:
            raise BadData(f"no extracted capacitance touches {', '.join(missing)}")
        worst = 0.0
        for node, own, other in SIDES:
            to_own, to_other = coupling(pairs, node, own, other)
            net = to_own - to_other
            print(f"{node}_{own}_ff = {to_own * 1e15:.4f}")
            print(f"{node}_{other}_ff = {to_other * 1e15:.4f}")
            print(f"{node}_net_ff = {net * 1e15:.4f}")
            worst = max(worst, abs(net))
        print(f"net_ff = {worst * 1e15:.4f}")
    except BadData as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

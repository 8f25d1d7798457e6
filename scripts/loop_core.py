#!/usr/bin/env python3
"""Write rovane_core_loop: rovane_core with the OTA outputs on nets of their own, where a bench breaks the loops.

In the schematic the OTA is one instance, xota, whose output ports move to ota_outp and ota_outn. In the flat
extraction of the drawn core every element that joins outp or outn to a net inside the OTA (xota_...) moves
there: the second stage's devices, the lead-zero resistors and the wiring capacitance between them.
"""

import re
import sys
from pathlib import Path

OUTPUTS = {"outp": "ota_outp", "outn": "ota_outn"}


def element_nodes(words):
    """Positions of the nodes of an instance or element line, from the words of the line."""
    kind = words[0][0].lower()
    if kind in "rc":
        return range(1, 3)
    plain = [index for index, word in enumerate(words) if "=" not in word]
    return range(1, plain[-1])


def flat_loop(lines):
    """The flat form: (lines, number of devices moved, number of wiring capacitors moved)."""
    moved_devices = moved_wires = 0
    out = []
    for line in lines:
        words = line.split()
        if words and words[0][0].lower() in "xrc":
            places = list(element_nodes(words))
            nodes = [words[index].lower() for index in places]
            if set(nodes) & set(OUTPUTS) and any(node.startswith("xota_") for node in nodes):
                for index in places:
                    words[index] = OUTPUTS.get(words[index].lower(), words[index])
                line = " ".join(words)
                if words[0][0].lower() == "x":
                    moved_devices += 1
                else:
                    moved_wires += 1
        out.append(line)
    return out, moved_devices, moved_wires


def loop_core(text):
    text, renamed = re.subn(r"(?m)^\.subckt rovane_core\b", ".subckt rovane_core_loop", text)
    text = re.sub(r"(?m)^\.ends rovane_core\b", ".ends rovane_core_loop", text)
    if renamed != 1:
        sys.exit("loop_core: rovane_core needs exactly one .subckt")
    lines, found = [], 0
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == "xota" and words[-1].lower() == "ota":
            words[3:5] = ["ota_outp", "ota_outn"]
            line, found = " ".join(words), found + 1
        lines.append(line)
    if found == 1:
        return "\n".join(lines)
    if found > 1:
        sys.exit("loop_core: rovane_core holds more than one xota instance of ota")
    lines, devices, wires = flat_loop(lines)
    # each side's second stage (its pull-up and its sink) and lead-zero resistor at the least
    if devices < 6:
        sys.exit(f"loop_core: no xota instance, and only {devices} devices join an output to the OTA's nets")
    print(f"loop_core: flat netlist, {devices} devices and {wires} wiring capacitors moved to the OTA's outputs")
    return "\n".join(lines)


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.write_text(f"* written by scripts/loop_core.py from {source}\n" + loop_core(source.read_text()))


if __name__ == "__main__":
    main()

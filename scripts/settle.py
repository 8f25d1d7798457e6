#!/usr/bin/env python3
"""Write the settled states of the stage, one for each point that a row of the specification runs at.

Each point gets a start-up run at mid-scale input. Its stage state (benches/states/POINT.ic) holds the slow nodes
1 ns before the end of the last amplify phase, and its core state (POINT_core.ic) holds the same nodes under the
core bench's names, with the levels of x, out and cmc at the end of the last sampling and amplify phases.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import rawfile, state  # noqa: E402
from measure.waveforms import crossings  # noqa: E402

STATES = ROOT / "benches/states"
# samples after init; the output common mode settles over several samples at the ss corners, and a state taken
# after 8 left the benches' warm-up samples moving by more than 2 mV at ss_cold
SETTLE_SAMPLES = 16
# levels that the small-signal benches check their operating point against, by node of the stage
LEVELS = {"xp": "xstage.xcore.xp", "xn": "xstage.xcore.xn", "cmc": "xstage.xcore.cmc", "outp": "outp", "outn": "outn"}
# at most this many ngspice runs at once
PARALLEL = max(2, os.cpu_count() or 2)


def slow(node):
    """Only the slow state: the core, the ladder, the outputs and the next stage. Drivers, comparators and the
    reference dac follow from the phases at t = 0."""
    name = node.removeprefix("xstage.")
    # the source of each protect device floats just below vdd less a threshold, and held there at t = 0 it
    # stalls the first time step at 85 C
    if name.endswith("discharge"):
        return False
    return name.startswith(("xcore.", "xladder.", "xnext_", "next_")) or name in ("outp", "outn", "csp", "csn", "th_hi", "th_mid", "th_lo")


def settle_deck():
    """The start-up bench at mid-scale input, cut short after init and written to a raw file."""
    deck = (ROOT / "benches/startup.sp").read_text()
    record = ".include $ROOT/benches/stage_record.sp"
    if record not in deck:
        sys.exit("settle: benches/startup.sp no longer includes the stage record")
    deck = deck[:deck.index(record)]
    deck, inputs = re.subn(r"(?m)^(vinput_[pn] sig[pn] 0) .*$", r"\1 {vcm}", deck)
    if inputs != 2:
        sys.exit("settle: benches/startup.sp needs one vinput_p and one vinput_n line")
    # the raw file keeps the last two samples, since it holds every node
    stop = f"{{release + {16 + SETTLE_SAMPLES}*sample + 10n}} {{release + {16 + SETTLE_SAMPLES - 2}*sample}}"
    deck, count = re.subn(r"(?m)^\.tran (\S+) \S+$", rf".tran \1 {stop}", deck)
    if count != 1:
        sys.exit("settle: benches/startup.sp needs one .tran line")
    return deck + ".control\nrun\nwrite settle.raw\n.endc\n.end\n"


def simulate(points, folder):
    source = folder / "settle.sp"
    source.write_text(settle_deck())
    waiting, running, failed = list(points), [], []
    while waiting or running:
        while waiting and len(running) < PARALLEL:
            point = waiting.pop(0)
            command = [sys.executable, str(ROOT / "scripts/blocksim.py"), str(source), "--corner", point.corner,
                       "--temp", f"{point.temp:g}", "--param", f"fast={int(point.mode == 'fast')}",
                       "--out", str(folder / point.name), "--quiet"]
            running.append((point, subprocess.Popen(command)))
            print(f"settle: running {point.name} ({point.text()})")
        time.sleep(2)
        for entry in list(running):
            if entry[1].poll() is not None:
                running.remove(entry)
                if entry[1].returncode:
                    failed.append(entry[0].name)
    if failed:
        sys.exit(f"settle: the start-up run failed at {', '.join(failed)}")


def levels_at(vectors, moment):
    time_axis = vectors["time"]
    state_values = {}
    for name, values in vectors.items():
        match = re.fullmatch(r"v\(([^#()]+)\)", name)
        if match:
            state_values[match[1]] = float(np.interp(moment, time_axis, values))
    return state_values


def settled_state(folder, point):
    """The stage 1 ns before the last fall of p2, and the clocked levels just before the last falls of p1e and
    p2e before it."""
    vectors = rawfile.read(folder / "settle.raw")
    time_axis = vectors["time"]
    half = float(np.median(vectors["v(vdd)"])) / 2
    p2_falls = crossings(time_axis, vectors["v(p2)"], half, -1)
    if len(p2_falls) < 2:
        sys.exit(f"settle: the run at {point.name} finished {len(p2_falls)} of the two samples that it keeps")
    moment = p2_falls[-1] - 1e-9
    read = crossings(time_axis, vectors["v(p2e)"], half, -1)
    read = read[read < moment][-1]
    sampled = crossings(time_axis, vectors["v(xstage.p1e)"], half, -1)
    sampled = sampled[sampled < read][-1]
    clocked = {}
    for phase, instant in (("sample", sampled - 0.2e-9), ("amplify", read - 0.2e-9)):
        found = levels_at(vectors, instant)
        for name, node in LEVELS.items():
            if node not in found:
                sys.exit(f"settle: the run at {point.name} did not save {node}")
            clocked[f"clocked_{phase}_{name}"] = found[node]
    return moment, levels_at(vectors, moment), clocked


def state_file(point, moment, values, nodes, held, rename, clocked, number, hash_text):
    lines = [f"* written by scripts/settle.py from a start-up run at mid-scale input, {moment * 1e9:.1f} ns",
             f"* point {point.name} {point.text()}",
             f"* netlists {hash_text}",
             f".csparam state_stamp = {number}"]
    lines += [f".csparam {name} = {value:.6f}" for name, value in clocked.items()]
    lines += [f".ic v({rename(node)})={value:.6f}" for node, value in sorted(values.items())
              if slow(node) and rename(node) in nodes and rename(node) not in held]
    return "\n".join(lines) + "\n"


def pick_file(points, suffix):
    lines = ["* written by scripts/settle.py: each settled bench loads the state of its own supply, temperature and mode,",
             "* and of the specification's corners or the crossings",
             ".param state_temp = -1000",
             ".param crossing = 0"]
    for index, point in enumerate(points):
        condition = (f"abs(vdd - {point.vdd:g}) < 0.001 && abs(state_temp - ({point.temp:g})) < 0.01 && "
                     f"fast == {int(point.mode == 'fast')} && crossing == {int(point.crossing)}")
        lines.append(f"{'.if' if index == 0 else '.elseif'} ({condition})")
        lines.append(f".include $ROOT/benches/states/{point.name}{suffix}.ic")
    lines += [".else", ".csparam state_stamp = -1", ".endif",
              ".control",
              "* ngspice offers the temperature to the control language alone, so the deck is read again with it",
              "alterparam state_temp = $temp",
              "reset",
              "if state_stamp < 0",
              '  echo "Error: no settled state for this supply, temperature and mode; make settle writes them"',
              "  quit",
              "end",
              'echo "state_stamp = $&state_stamp"',
              ".endc"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build/settle")
    parser.add_argument("--reuse", action="store_true", help="read the raw files of the last runs instead of simulating")
    parser.add_argument("--point", action="append", help="only these points (default every point of a row)")
    args = parser.parse_args()

    points = state.points()
    keys = {(point.vdd, point.temp, point.mode, point.crossing) for point in points}
    if len(keys) != len(points):
        sys.exit("settle: two points share supply, temperature, mode and set of corners, so a deck could not tell them apart")
    chosen = [point for point in points if not args.point or point.name in args.point]
    args.out.mkdir(parents=True, exist_ok=True)
    if not args.reuse:
        simulate(chosen, args.out)

    hash_text = state.netlist_hash()
    STATES.mkdir(exist_ok=True)
    circuits = {suffix: state.circuit_nodes(suffix) for suffix in state.CIRCUITS}
    for point in chosen:
        moment, values, clocked = settled_state(args.out / point.name, point)
        number = state.stamp(hash_text, point.text())
        for suffix, (nodes, held) in circuits.items():
            rename = (lambda node: node) if suffix == "" else (lambda node: node.removeprefix("xstage."))
            text = state_file(point, moment, values, nodes, held, rename, clocked if suffix else {}, number, hash_text)
            (STATES / f"{point.name}{suffix}.ic").write_text(text)
        print(f"settle: {point.name} written, outputs {values['outp']:.4f} V and {values['outn']:.4f} V")
    for suffix, (_, pick) in state.CIRCUITS.items():
        (STATES / pick).write_text(pick_file(points, suffix))


if __name__ == "__main__":
    main()

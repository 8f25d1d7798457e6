#!/usr/bin/env python3
"""Stage benches of signoff/rovane.toml on the extracted core, outside CI.

A copy of the project gets the merged extraction of the drawn core (build/extracted/rovane_core_merged.spice) as
its netlist/rovane_core.sp. In that copy each extracted transistor that exactly one schematic transistor matches
(model, gate and the pair of channel nets) takes the schematic's instance path joined by underscores
(xota.xm1a becomes xota_xm1a) and its drain side; the benches' names of nodes and devices inside the core are
flattened the same way (xcore.xota.o1a becomes xcore.xota_o1a), as Magic names the nets; the copy settles its own
states from the extracted core and runs each bench through signoff sim. Every figure is recorded, failures too,
in build/extracted_stage/results_CORNER.md.
"""

import argparse
import re
import subprocess
import sys
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from crossings import bench_figures, copy_tree  # noqa: E402
from measure import netlist  # noqa: E402

EXTRACTED = ROOT / "build/extracted/rovane_core_merged.spice"
# the stage benches of signoff/rovane.toml; comparator and caps simulate no core
BENCHES = ["step", "gain", "ramp", "sfdr", "stress", "noise", "stability", "power", "startup", "recovery"]
MOS = re.compile(r"sg13_(lv|hv)_[np]mos$")
# the element inside each of the kit's transistor subcircuits, the last part of a device's path in ngspice
KIT_INNER = re.compile(r"[np]sg13_\w+")
# one transistor's drain and source and their areas and perimeters, exchanged where a device is turned
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def flat(node):
    """A node of the flat schematic under the core (xcore.xota.o1a) as the extraction names it (xota_o1a)."""
    return node.removeprefix("xcore.").replace(".", "_")


def schematic_devices(schematic):
    """{(model, gate, channel nets): [(flat path, drain), ...]} of every transistor of the core's schematic."""
    wrapper = schematic.parent / "rovane_core_wrapper.sp"
    ports = re.search(r"(?m)^\.subckt rovane_core\s+(.*)$", schematic.read_text())
    if not ports:
        sys.exit(f"extracted_stage: {schematic} holds no .subckt rovane_core")
    includes = "".join(f".include {path.name}\n" for path in sorted(schematic.parent.glob("*.sp")))
    wrapper.write_text(f"core wrapper\n{includes}xcore {ports[1]} rovane_core\n.end\n")
    try:
        found = defaultdict(list)
        for device in netlist.devices(wrapper, models=MOS):
            drain, gate, source = flat(device.drain), flat(device.gate), flat(device.source)
            found[(device.model, gate, frozenset((drain, source)))].append((flat(device.path), drain))
        return found
    finally:
        wrapper.unlink()


def name_devices(text, schematic):
    """The extraction with each transistor that one schematic transistor matches named and turned as that one.
    Returns (text, number named, number left with Magic's name)."""
    wanted = schematic_devices(schematic)
    lines, extracted = text.split("\n"), defaultdict(list)
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and MOS.match(words[5].lower()):
            extracted[(words[5].lower(), words[2].lower(), frozenset((words[1].lower(), words[3].lower())))].append(index)
    named = unnamed = 0
    for key, places in extracted.items():
        if len(places) != 1 or len(wanted.get(key, [])) != 1:
            unnamed += len(places)
            continue
        path, drain = wanted[key][0]
        words = lines[places[0]].split()
        if words[1].lower() != drain:
            words[1], words[3] = words[3], words[1]
            words[6:] = [re.sub(r"^(ad|as|pd|ps)=", lambda m: SWAPPED[m[1]] + "=", word) for word in words[6:]]
        words[0] = path
        lines[places[0]] = " ".join(words)
        named += 1
    return "\n".join(lines), named, unnamed


def flatten_names(text):
    """Benches' names below the core, xcore.xsample_p.top or xcore.xota.xm1a.nsg13_lv_nmos, as in the flat core."""
    def join(match):
        parts = match[1].split(".")[1:]
        tail = [parts.pop()] if len(parts) > 1 and KIT_INNER.fullmatch(parts[-1]) else []
        return ".".join(["xcore", "_".join(parts), *tail])

    return re.sub(r"\b(xcore(?:\.\w+){2,})", join, text)


def prepare(tree, log):
    """The copy of the project with the extracted core and its benches; returns a line that says what was done."""
    copy_tree(tree)
    schematic = tree / "netlist/rovane_core.sp"
    text, named, unnamed = name_devices(EXTRACTED.read_text(), schematic)
    schematic.write_text("* written by scripts/extracted_stage.py from build/extracted/rovane_core_merged.spice\n" + text)
    changed = 0
    for deck in sorted((tree / "benches").glob("*.sp")):
        before = deck.read_text()
        after = flatten_names(before)
        if after != before:
            deck.write_text(after)
            changed += 1
    note = f"{named} transistors named as in the schematic, {unnamed} left with Magic's names; {changed} benches renamed"
    log.write(f"extracted_stage: {note}\n")
    return note


def judge(out, benches, corner):
    return [entry for bench in benches for entry in bench_figures(out / corner / bench, bench)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build/extracted_stage")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default="signoff/rovane.toml", help="configuration whose benches and corner run")
    parser.add_argument("--point", action="append", help="settled states to write (default the corner, and tt_85c at tt)")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--jobs", type=int, default=4, help="benches at once")
    parser.add_argument("--reuse", action="store_true", help="judge the runs already in the folder")
    args = parser.parse_args()
    benches = args.bench or BENCHES
    # signoff sim runs in the copy, so the run folders are given as absolute paths
    args.out = args.out.resolve()
    tree = args.out / "tree"
    if not args.reuse:
        if not EXTRACTED.is_file():
            sys.exit(f"extracted_stage: no {EXTRACTED.relative_to(ROOT)}; make layout writes it")
        args.out.mkdir(parents=True, exist_ok=True)
        with open(args.out / "run.log", "w") as log:
            print(prepare(tree, log))
            points = args.point or ([args.corner, "tt_85c"] if args.corner == "tt" else [args.corner])
            steps = [["make", "stage"], [sys.executable, "scripts/settle.py", *[f"--point={p}" for p in points]]]
            for command in steps:
                log.flush()
                if subprocess.run(command, cwd=tree, stdout=log, stderr=subprocess.STDOUT).returncode:
                    sys.exit(f"extracted_stage: {' '.join(command)} failed; see {args.out / 'run.log'}")

        def run(bench):
            folder = args.out / args.corner / bench
            with open(args.out / f"{bench}.log", "w") as log:
                subprocess.run(["signoff", "sim", args.config, bench, "--corner", args.corner, "--out", str(folder)],
                               cwd=tree, stdout=log, stderr=subprocess.STDOUT)

        with ThreadPoolExecutor(args.jobs) as pool:
            list(pool.map(run, benches))
    found = judge(args.out, benches, args.corner)
    lines = ["| bench | row | figure | run |", "| --- | --- | --- | --- |"]
    lines += [f"| {bench} | {row} | {value} | {note} |" for bench, row, value, note in found]
    text = f"Stage benches on the extracted core at {args.corner}\n\n" + "\n".join(lines) + "\n"
    (args.out / f"results_{args.corner}.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Run one ngspice deck at one corner outside signoff, for block work and the crossing runs."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"

# crossings that the ranges allow, run outside CI
CROSSINGS = {
    "ff_hot": {"process": "ff", "vdd": 1.32, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ff_hot_low": {"process": "ff", "vdd": 1.08, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ss_cold_high": {"process": "ss", "vdd": 1.32, "temp": -20, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "ss_hot_high": {"process": "ss", "vdd": 1.32, "temp": 85, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "ss_cold_bcs": {"process": "ss", "vdd": 1.08, "temp": -20, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ff_cold_wcs": {"process": "ff", "vdd": 1.32, "temp": -20, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
}


def options():
    return tomllib.loads((ROOT / "signoff/rovane.toml").read_text()).get("spice", {}).get("options", "")


def corners():
    table = tomllib.loads((ROOT / "signoff/rovane.limits.toml").read_text())
    found = {}
    for entry in table["corner"]:
        found[entry["name"]] = entry
    params = table["corner"][0].get("params", {})
    for name, entry in CROSSINGS.items():
        found[name] = dict(entry, name=name, params=dict(params, crossing=1))
    return found


def header(corner, seed):
    end = "_mismatch" if seed else ""
    process = corner["process"]
    sections = [
        ("cornerMOSlv.lib", f"mos_{process}{end}"),
        ("cornerMOShv.lib", f"mos_{process}{end}"),
        ("cornerRES.lib", f"res_{corner.get('res', 'typ')}{end}"),
        ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}{end}"),
        ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}{end}"),
        ("cornerDIO.lib", f"dio_{process if process in ('ss', 'ff') else 'tt'}"),
    ]
    lines = [f".lib {MODELS / name} {section}" for name, section in sections]
    lines += [f".include {STDCELLS}", f".option seed={seed or 1} {options()}", f".temp {corner['temp']}"]
    return lines


def parameters(corner):
    """After the deck, since the last .param wins and a deck may hold defaults."""
    return [f".param vdd={corner['vdd']}"] + [f".param {key}={value}" for key, value in corner.get("params", {}).items()]


KIT = re.compile(r"/libs\.tech/|sg13g2_stdcell\.spice$")


def expand(path, seen=()):
    """The file's lines with the project's own .include files read in, as signoff reads a deck."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"""(?i)\s*\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if match and not KIT.search(match[1]):
            other = Path(match[1]) if Path(match[1]).is_absolute() else path.parent / match[1]
            other = other.resolve()
            if other not in seen:
                lines += expand(other, (*seen, path))
            continue
        if re.match(r"(?i)\s*\.lib\s", line) or re.match(r"(?i)\s*\.end\s*$", line) or (match and KIT.search(match[1])):
            continue
        lines.append(line)
    return lines


def body(deck):
    return expand(deck)[1:]


def link_cosim(text, out):
    """ngspice lowers the case of a sim_args path, so each d_cosim build is linked into the run folder under a
    lower-case name and named relative to it."""
    def relink(match):
        target = Path(match[1])
        link = out / target.name.lower()
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)
        return f'sim_args=["{link.name}"]'
    return re.sub(r'sim_args=\["([^"]+)"\]', relink, text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=0, help="mismatch sample; 0 runs without mismatch")
    parser.add_argument("--out", type=Path, help="run folder (default build/blocksim/DECK/CORNER)")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE after the corner's")
    parser.add_argument("--temp", type=float, help="temperature in C in place of the corner's")
    parser.add_argument("--quiet", action="store_true")
    args = parser.parse_args()

    known = corners()
    if args.corner not in known:
        sys.exit(f"blocksim: unknown corner {args.corner}; known: {', '.join(known)}")
    if args.temp is not None:
        known[args.corner] = dict(known[args.corner], temp=args.temp)
    deck = args.deck.resolve()
    out = args.out or ROOT / "build/blocksim" / deck.stem / (args.corner + (f"_s{args.seed}" if args.seed else ""))
    out.mkdir(parents=True, exist_ok=True)

    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    (out / ".spiceinit").write_text("\n".join(init) + "\n")

    extra = [f".param {item}" for item in args.param]
    text = [f"* {deck.stem} at {args.corner}", *header(known[args.corner], args.seed), *body(deck),
            *parameters(known[args.corner]), *extra, ".end", ""]
    (out / "run.sp").write_text(link_cosim("\n".join(text), out))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out), PDK="ihp-sg13g2")
    with open(out / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT, env=env)
    text = (out / "run.log").read_text(errors="replace")
    if not args.quiet:
        sys.stdout.write(text)
    bad = re.search(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open input file|IC on non-existent node", text)
    if done.returncode or bad:
        sys.exit(f"blocksim: ngspice failed in {out} ({bad[0] if bad else 'exit ' + str(done.returncode)})")


if __name__ == "__main__":
    main()

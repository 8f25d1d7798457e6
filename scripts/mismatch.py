#!/usr/bin/env python3
"""Step bench at tt over fixed-seed mismatch samples: each sample's residue error and stored OTA offset."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("residue_error_mv", "stored_offset_mv", "code_errors")


def figures(text):
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(values) != 1:
            raise ValueError(f"{name} printed {len(values)} times")
        found[name] = float(values[0])
    return found


def collect(folder, count):
    rows = []
    for index in range(1, count + 1):
        log = folder / f"tt_sample_{index}" / "post.log"
        if not log.exists():
            raise ValueError(f"sample {index} left no {log.name}")
        text = log.read_text()
        found = figures(text)
        unsettled = re.search(r"(?m)^residue: (.*)$", text)
        found["note"] = f"not judged: {unsettled[1]}" if unsettled else "judged"
        rows.append((index, found))
    return rows


def table(rows):
    lines = ["| sample | residue error (mV) | stored offset (mV) | code errors | run |", "| --- | --- | --- | --- | --- |"]
    for index, found in rows:
        lines.append(f"| {index} | {found['residue_error_mv']:.4f} | {found['stored_offset_mv']:.3f} | "
                     f"{found['code_errors']:.0f} | {found.get('note', '')} |")
    worst = max(found["residue_error_mv"] for _, found in rows)
    lines.append(f"\nworst residue error {worst:.4f} mV over {len(rows)} samples")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--out", type=Path, default=ROOT / "build/mismatch")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in the folder")
    args = parser.parse_args()
    done = subprocess.CompletedProcess([], 0) if args.reuse else subprocess.run(["signoff", "sim", "signoff/rovane.toml", "step", "--corner", "tt", "--samples",
                           str(args.samples), "--out", str(args.out)], cwd=ROOT)
    try:
        rows = collect(args.out / "spec/step", args.samples)
    except ValueError as error:
        sys.exit(f"mismatch: {error}")
    text = table(rows)
    (args.out / "results.md").write_text(text)
    print(text, end="")
    if done.returncode:
        sys.exit(f"mismatch: signoff sim exited {done.returncode}; the figures above are recorded all the same")


if __name__ == "__main__":
    main()

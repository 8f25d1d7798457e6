#!/usr/bin/env python3
"""Stage benches at the crossings that the specification's ranges allow, outside CI.

Each crossing gets a copy of the project in which the corner list holds that crossing alone, under the name tt,
its own settled state from scripts/settle.py, and the benches through signoff sim. Every figure is recorded,
failures too, in build/crossings/results.md.
"""

import argparse
import csv
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from blocksim import CROSSINGS  # noqa: E402

POINTS = ["ff_hot", "ff_hot_low", "ss_cold_high", "ss_hot_high"]
BENCHES = ["step", "gain", "stress"]
# the fault of the collapsed state was found at ff, 1.08 V and 85 C
EXTRA = {"ff_hot_low": ["recovery"]}


def corner_text(point):
    entry = CROSSINGS[point]
    return (f'[[corner]]\nname = "tt"\nprocess = "{entry["process"]}"\nvdd = {entry["vdd"]}\ntemp = {entry["temp"]}\n'
            f'res = "{entry["res"]}"\ncap = "{entry["cap"]}"\nhbt = "{entry["hbt"]}"\n'
            'params = {vrefp = 0.85, vrefn = 0.35, vcm = 0.6}\n')


def limits_at(text, point):
    """The specification's rows with the crossing as the only corner."""
    body = re.sub(r"(?ms)^\[\[corner\]\].*?(?=^\[|\Z)", "", text)
    body = re.sub(r"(?m)^(corners|reason) = .*\n", "", body)
    body = re.sub(r"(?m)^at = \{temp = .*\}\n", "", body)
    first = body.index("[[spec]]")
    return body[:first] + corner_text(point) + "\n" + body[first:]


def copy_tree(folder):
    if folder.exists():
        shutil.rmtree(folder)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)


def post_text(folder):
    """What the posts of a bench printed, for a run that gave no judged figure."""
    logs = sorted(folder.glob("spec/*/*/post.log"))
    lines = [line.strip() for log in logs for line in log.read_text(errors="replace").splitlines() if line.strip()]
    return "; ".join(lines) if lines else "no post output"


def bench_figures(folder, bench):
    """(bench, row, figure, where) of each row that one signoff sim run judged, or one line that says why none."""
    values = folder / "spec/values.csv"
    rows = list(csv.DictReader(open(values))) if values.exists() else []
    if not rows:
        return [(bench, "", "", f"not judged: {post_text(folder)}")]
    return [(bench, row["row"], f'{float(row["value"]):.4g} {row["unit"]}', row["where"]) for row in rows]


def judge(point, out):
    results = []
    for bench in BENCHES + EXTRA.get(point, []):
        results += bench_figures(out / point / bench, bench)
    return point, results


def run_point(point, out):
    tree = out / point / "tree"
    copy_tree(tree)
    limits = tree / "signoff/rovane.limits.toml"
    limits.write_text(limits_at(limits.read_text(), point))
    # the copy holds the crossing as its only corner, so the configuration of the hot crossings is left out
    (tree / "signoff/rovane_hot.toml").unlink(missing_ok=True)
    log = open(out / point / "run.log", "w")
    steps = [["make", "build"], [sys.executable, "scripts/settle.py"]]
    for command in steps:
        if subprocess.run(command, cwd=tree, stdout=log, stderr=subprocess.STDOUT).returncode:
            return point, [(bench, "", "", f"{' '.join(command[-1:])} failed") for bench in BENCHES + EXTRA.get(point, [])]
    for bench in BENCHES + EXTRA.get(point, []):
        subprocess.run(["signoff", "sim", "signoff/rovane.toml", bench, "--corner", "tt", "--out", str(out / point / bench)],
                       cwd=tree, stdout=log, stderr=subprocess.STDOUT)
    return judge(point, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build/crossings")
    parser.add_argument("--point", action="append", help="only these crossings")
    parser.add_argument("--reuse", action="store_true", help="judge the runs already in the folder")
    args = parser.parse_args()
    points = args.point or POINTS
    args.out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(len(points)) as pool:
        found = dict(pool.map(lambda point: (judge if args.reuse else run_point)(point, args.out), points))
    lines = ["| crossing | process, supply, temperature | bench | row | figure | run |", "| --- | --- | --- | --- | --- | --- |"]
    for point in points:
        entry = CROSSINGS[point]
        where = f'{entry["process"]}, {entry["vdd"]} V, {entry["temp"]} C'
        for bench, row, value, note in found[point]:
            lines.append(f"| {point} | {where} | {bench} | {row} | {value} | {note} |")
    text = "\n".join(lines) + "\n"
    (args.out / "results.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()

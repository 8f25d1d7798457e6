#!/usr/bin/env python3
"""Print the README's table of results from a sign-off run's spec/values.csv."""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def margin(spec, value):
    return min(([value - spec["min"]] if "min" in spec else []) + ([spec["max"] - value] if "max" in spec else []))


def cell(spec, numbers):
    """The worst figure at a corner, or both 3-sigma bounds of a mismatch row."""
    if not numbers:
        return ""
    if spec.get("statistic") == "3sigma":
        return f"{min(numbers):.3g} to {max(numbers):.3g}"
    return f"{min(numbers, key=lambda value: margin(spec, value)):.4g}"


def main():
    values = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/rovane/spec/values.csv"
    limits = tomllib.loads((ROOT / "signoff/rovane.limits.toml").read_text())["spec"]
    limits += tomllib.loads((ROOT / "signoff/rovane.toml").read_text()).get("spec", [])
    found = defaultdict(lambda: defaultdict(list))
    for row in csv.DictReader(values.open()):
        found[row["row"]][row["where"].split()[0].strip(",")].append(float(row["value"]))
    print("| row | limit | " + " | ".join(CORNERS) + " | status |")
    print("| --- | --- | " + " | ".join("---" for _ in CORNERS) + " | --- |")
    for spec in limits:
        bounds = " and ".join(part for part in (f"at least {spec['min']:g}" if "min" in spec else "",
                                                f"at most {spec['max']:g}" if "max" in spec else "") if part)
        limit = f"{bounds} {spec.get('unit', '')}".strip() + (" (stretch)" if spec.get("stretch") else "")
        cells = [cell(spec, found[spec["name"]].get(corner)) for corner in CORNERS]
        numbers = [value for values in found[spec["name"]].values() for value in values]
        status = ("met" if all(margin(spec, value) >= 0 for value in numbers) else "missed") if numbers else "not built"
        print(f"| {spec['name']} | {limit} | " + " | ".join(cells) + f" | {status} |")


if __name__ == "__main__":
    main()

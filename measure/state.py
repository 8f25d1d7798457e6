import argparse
import dataclasses
import hashlib
import os
import re
import sys
import tomllib
from pathlib import Path

from . import netlist
from .waveforms import BadData

ROOT = Path(__file__).resolve().parent.parent
STATES = ROOT / "benches/states"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# the stage state serves the stage benches and the core state the small-signal ones; each suffix names its
# deck and the file by which that deck picks its state
CIRCUITS = {"": ("benches/ramp.sp", "stage.sp"), "_core": ("benches/stability.sp", "core.sp")}
# the files that decide a settled state: the schematics and the logic that the settled benches run
SOURCES = ("netlist/*.sp", "rtl/*.sv")
# benches that run in fast mode, which get states of their own once the configuration holds them
FAST_BENCHES = {"step20"}
# configurations of the project's own whose corners cross the specification's ranges; their benches start
# settled too, and tell their state apart by the corner parameter crossing = 1
CROSSING_CONFIGS = ("rovane_hot.toml",)


@dataclasses.dataclass(frozen=True)
class Point:
    name: str
    corner: str
    process: str
    vdd: float
    temp: float
    mode: str = "slow"
    crossing: bool = False

    def text(self):
        return f"{self.process} {self.vdd:g} V {self.temp:g} C {self.mode}"


def netlist_hash(root=ROOT):
    digest = hashlib.sha256()
    files = sorted({path for pattern in SOURCES for path in root.glob(pattern)})
    if not files:
        raise BadData(f"no netlist under {root}")
    for path in files:
        digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:16]


def stamp(hash_text, point_text):
    """Six decimal digits, so that ngspice prints the number exactly."""
    return int(hashlib.sha256(f"{hash_text} {point_text}".encode()).hexdigest(), 16) % 1_000_000


def points(limits=ROOT / "signoff/rovane.limits.toml"):
    """Every point that a row of the specification runs at: each corner, and each temperature of a row's at."""
    table = tomllib.loads(Path(limits).read_text())
    configured = tomllib.loads((Path(limits).parent / "rovane.toml").read_text())
    benches = {entry["name"] for entry in configured.get("bench", [])}
    corners = {entry["name"]: entry for entry in table["corner"]}
    found = {}
    for name, entry in corners.items():
        found[name] = Point(name, name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
    for row in table.get("spec", []):
        for temp in row.get("at", {}).get("temp", []):
            for name in row.get("corners", list(corners)):
                entry = corners[name]
                if float(temp) != float(entry["temp"]):
                    key = f"{name}_{temp:g}c".replace("-", "m")
                    found[key] = Point(key, name, entry["process"], float(entry["vdd"]), float(temp))
        bench = row["figure"].split(".")[0]
        if bench in FAST_BENCHES and bench in benches:
            for name in row.get("corners", list(corners)):
                base = found[name]
                found[f"{name}_fast"] = dataclasses.replace(base, name=f"{name}_fast", mode="fast")
    for config in CROSSING_CONFIGS:
        path = Path(limits).parent / config
        if not path.exists():
            continue
        for entry in tomllib.loads(path.read_text()).get("corner", []):
            if entry.get("params", {}).get("crossing") != 1:
                raise BadData(f"{config}: corner {entry['name']} lacks the parameter crossing = 1")
            found[entry["name"]] = Point(entry["name"], entry["name"], entry["process"], float(entry["vdd"]),
                                         float(entry["temp"]), crossing=True)
    return list(found.values())


def point_from_environment(mode="slow"):
    """The point that signoff runs a post script at."""
    try:
        return Point(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                     float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), mode)
    except (KeyError, ValueError) as error:
        raise BadData(f"the point of the run is not in the environment ({error})") from None


def loaded_stamp(log_text):
    found = re.findall(r"(?m)^state_stamp = (-?\d+)\s*$", log_text)
    if len(found) != 1:
        raise BadData(f"the run log names {len(found)} settled states, not one")
    return int(found[0])


def check_run(log_path, point, root=ROOT):
    """The state that the deck loaded must carry the stamp of the run's own point and of the netlists as they are."""
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise BadData(f"cannot read {log_path}: {error.strerror}") from None
    gone = re.search(r"IC on non-existent node - (\S+)", text)
    if gone:
        raise BadData(f"the settled state names {gone[1]}, which the circuit no longer has; run make settle")
    expected = stamp(netlist_hash(root), point.text())
    found = loaded_stamp(text)
    if found != expected:
        raise BadData(f"the deck loaded a settled state stamped {found}, not {expected} for {point.text()} and the "
                      "netlists as they are; run make settle")
    return found


def read_state(path):
    return read_state_text(Path(path).read_text(), path)


def read_state_text(text, path="state"):
    """The point, the stamp and the nodes of a state file."""
    point = re.search(r"(?m)^\* point (\S+) (\S+) (\S+) V (\S+) C (\S+)$", text)
    number = re.search(r"(?m)^\.csparam state_stamp = (\d+)$", text)
    if not point or not number:
        raise BadData(f"{path} has no point or no stamp")
    name, process, vdd, temp, mode = point.groups()
    nodes = re.findall(r"(?m)^\.ic v\(([^)]+)\)=", text)
    return Point(name, name, process, float(vdd), float(temp), mode), int(number[1]), nodes


def circuit_nodes(suffix, root=ROOT):
    """Every node of the circuit that a state serves, and the nodes that its sources hold."""
    deck, pick = CIRCUITS[suffix]
    return netlist.top_nodes(root / deck, libraries=[STDCELLS], skip=[root / "benches/states" / pick])


def check_states(folder=STATES, root=ROOT, circuits=None):
    """Each point that a row uses has a stage state and a core state, both stamped for the netlists as they are,
    and naming only nodes that the benches hold. circuits maps a suffix to its nodes, or None to skip that check."""
    hash_text = netlist_hash(root)
    problems = []
    for point in points(root / "signoff/rovane.limits.toml"):
        for suffix, nodes in (circuits or {suffix: None for suffix in CIRCUITS}).items():
            path = Path(folder) / f"{point.name}{suffix}.ic"
            if not path.exists():
                problems.append(f"{path.name} is missing")
                continue
            pick = Path(folder) / CIRCUITS[suffix][1]
            if f"/benches/states/{path.name}\n" not in (pick.read_text() if pick.exists() else ""):
                problems.append(f"{pick.name} does not pick {path.name}")
            written, number, named = read_state(path)
            if written.text() != point.text():
                problems.append(f"{path.name} holds {written.text()}, not {point.text()}")
            if number != stamp(hash_text, point.text()):
                problems.append(f"{path.name} is stale: its stamp {number} is not that of the netlists as they are")
            if nodes is not None:
                gone = sorted(set(named) - nodes)
                if gone:
                    problems.append(f"{path.name} names {len(gone)} nodes that no longer exist, such as {gone[0]}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the settled state that a run loaded, or every state file.")
    parser.add_argument("log", nargs="?", help="run log of a settled bench")
    parser.add_argument("--mode", default="slow")
    parser.add_argument("--all", action="store_true", help="check the stamps and nodes of every state file")
    args = parser.parse_args(argv)
    try:
        if args.all:
            problems = check_states(circuits={suffix: circuit_nodes(suffix)[0] for suffix in CIRCUITS})
            for problem in problems:
                print(f"state: {problem}", file=sys.stderr)
            if problems:
                print("state: run make settle after a change to a netlist", file=sys.stderr)
                return 1
            print(f"state: {len(points()) * len(CIRCUITS)} settled states match the netlists")
        if args.log:
            found = check_run(args.log, point_from_environment(args.mode))
            print(f"state_checked = {found}")
    except BadData as error:
        print(f"state: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

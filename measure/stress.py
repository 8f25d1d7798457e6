import argparse
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import netlist, rawfile
from .waveforms import BadData, crossings

EARLY_SWITCH = "xearly"


def voltage(vectors, node, length):
    if node in netlist.GROUND:
        return np.zeros(length)
    for name in (node, f"v({node})"):
        if name in vectors:
            return vectors[name]
    raise BadData(f"the run saved no voltage of node {node}")


def record_time(vectors):
    time = vectors.get("time", [])
    if not len(time):
        raise BadData("the run saved no time vector")
    return time


def peaks(devices, vectors):
    """(volts, device, pair, time) for every device: the larger of its peak |VGS| and |VGD|, and when it came."""
    time = record_time(vectors)
    length = len(time)
    found = []
    for device in devices:
        gate = voltage(vectors, device.gate, length)
        source = np.abs(gate - voltage(vectors, device.source, length))
        drain = np.abs(gate - voltage(vectors, device.drain, length))
        pair, values = ("gs", source) if source.max() >= drain.max() else ("gd", drain)
        worst = int(np.argmax(values))
        found.append((float(values[worst]), device.path, pair, float(time[worst])))
    return found


def worst(found):
    """The entries of a peak list, largest first; the first is the figure."""
    if not found:
        raise BadData("no peak to judge")
    return sorted(found, key=lambda entry: entry[0], reverse=True)


def inside(devices, instance):
    """The devices that lie inside one instance, such as the stage under test."""
    found = [device for device in devices if device.path.startswith(instance.lower() + ".")]
    if not found:
        raise BadData(f"no device lies inside {instance}")
    return found


def early_peaks(devices, vectors):
    """Peak gate-to-x and gate-to-out voltage of the early switches, each as (volts, device, time). The switch's
    drain is x and its source is out. A flat netlist, such as the extracted core, names the switch with its
    instance path joined by underscores (xsample_p_xearly)."""
    switches = [device for device in devices if re.fullmatch(rf"(\w+_)?{EARLY_SWITCH}", device.path.rsplit(".", 1)[-1])]
    if not switches:
        raise BadData(f"no early switch ({EARLY_SWITCH}) among the devices")
    time = record_time(vectors)
    length = len(time)
    found = {"x": [], "out": []}
    for device in switches:
        gate = voltage(vectors, device.gate, length)
        for side, node in (("x", device.drain), ("out", device.source)):
            values = np.abs(gate - voltage(vectors, node, length))
            index = int(np.argmax(values))
            found[side].append((float(values[index]), device.path, float(time[index])))
    return {side: worst(entries)[0] for side, entries in found.items()}


def init_ends(vectors, init, outputs):
    """(time, values of the outputs) at every fall of init, taken one time step before the fall."""
    time = record_time(vectors)
    length = len(time)
    level = voltage(vectors, init, length)
    supply = float(np.max(level))
    if supply < 0.5:
        raise BadData(f"{init} never rises")
    found = []
    for moment in crossings(time, level, supply / 2, -1):
        index = max(int(np.searchsorted(time, moment)) - 1, 0)
        found.append((float(moment), [float(voltage(vectors, node, length)[index]) for node in outputs]))
    if not found:
        raise BadData(f"{init} never falls, so the record does not reach the end of init")
    return found


def offset_name(vectors):
    """plus or minus, from the sign of the offset vector that the deck writes with each run."""
    offset = vectors.get("offset")
    if offset is None or not len(offset):
        raise BadData("a run carries no offset vector")
    if offset[0] == 0:
        raise BadData("a run has no offset")
    return "plus" if offset[0] > 0 else "minus"


def plots(path):
    """Vectors of every plot of an ngspice raw file, in the order they were written."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise BadData(f"cannot read {path}: {error.strerror}") from None
    found, start = [], 0
    while start < len(data):
        head = re.compile(rb"^(Binary|Values):\n", re.M).search(data, start)
        count = re.compile(rb"^No\. Variables:\s*(\d+)", re.M).search(data, start)
        points = re.compile(rb"^No\. Points:\s*(\d+)", re.M).search(data, start)
        if not (head and count and points) or count.start() > head.start() or points.start() > head.start():
            raise BadData(f"{path} is not an ngspice raw file")
        if head[1] == b"Binary":
            end = head.end() + 8 * int(count[1]) * int(points[1])
        else:
            after = re.compile(rb"^Title:", re.M).search(data, head.end())
            end = after.start() if after else len(data)
        with tempfile.TemporaryDirectory() as folder:
            part = Path(folder) / "plot.raw"
            part.write_bytes(data[start:end])
            found.append(rawfile.read(part))
        start = end
        while start < len(data) and data[start:start + 1] in (b"\n", b"\r"):
            start += 1
    if not found:
        raise BadData(f"{path} holds no plot")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Peak gate-source and gate-drain voltage over every thin-oxide device of a run.")
    parser.add_argument("deck", help="the deck that was run, with its .include files beside it")
    parser.add_argument("raw", help="raw file with one plot for each run, every terminal node saved")
    parser.add_argument("--list", type=int, default=5, help="worst devices to print")
    parser.add_argument("--under", help="only devices inside this instance, such as the stage under test")
    parser.add_argument("--init", default="xstage.init", help="node of the init phase")
    parser.add_argument("--outputs", nargs=2, default=["outp", "outn"])
    args = parser.parse_args(argv)
    try:
        devices = netlist.devices(args.deck)
        if args.under:
            devices = inside(devices, args.under)
        runs = plots(args.raw)
        names = [offset_name(vectors) for vectors in runs]
        if sorted(names) != ["minus", "plus"]:
            raise BadData(f"{args.raw} holds runs with offsets {', '.join(names)}, where one of each sign is needed")
        found, early, ends = [], {"x": [], "out": []}, []
        for name, vectors in zip(names, runs):
            found += [(volts, path, pair, moment, name) for volts, path, pair, moment in peaks(devices, vectors)]
            for side, (volts, path, moment) in early_peaks(devices, vectors).items():
                early[side].append((volts, path, moment, name))
            ends.append((name, init_ends(vectors, args.init, args.outputs)))
        found = worst(found)
        early = {side: worst(entries)[0] for side, entries in early.items()}
    except BadData as error:
        print(f"stress: {error}", file=sys.stderr)
        return 2

    for volts, path, pair, moment, name in found[: args.list]:
        print(f"# {path} v{pair} {volts:.4f} V at {moment * 1e9:.2f} ns, offset {name}")
    for side, (volts, path, moment, name) in early.items():
        print(f"# early switch gate to {side}: {path} {volts:.4f} V at {moment * 1e9:.2f} ns, offset {name}")
    for name, moments in ends:
        for count, (moment, (positive, negative)) in enumerate(moments, 1):
            print(f"# end of init {count} at {moment * 1e9:.2f} ns, offset {name}: {args.outputs[0]} {positive:.4f} V, {args.outputs[1]} {negative:.4f} V")
            print(f"init{count}_{args.outputs[0]}_{name}_v = {positive:.4f}")
            print(f"init{count}_{args.outputs[1]}_{name}_v = {negative:.4f}")
    print(f"stress_devices = {len(found) // len(runs)}")
    print(f"early_gate_x_v = {early['x'][0]:.4f}")
    print(f"early_gate_out_v = {early['out'][0]:.4f}")
    print(f"peak_gate_v = {found[0][0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

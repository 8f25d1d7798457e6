import sys

import numpy as np

from . import common_mode
from .residue import arguments, extract
from .waveforms import BadData, at, column, read_table

LIMIT = 1e-3
# bias current within 1% of its final value, output common mode within 5 mV of its own
BIAS_BAND = 0.01
CM_BAND = 5e-3


def settled_from(samples, limit=LIMIT):
    """Index of the first sample from which every later one converts within the limit, with the right code."""
    good = [abs(sample.error) <= limit and not sample.code_wrong for sample in samples]
    if not good or not good[-1]:
        raise BadData("the last sample does not convert, so the stage never started")
    index = len(good)
    while index and good[index - 1]:
        index -= 1
    return index


def within_from(values, band):
    """Index of the first value from which every later one lies within the band of the last."""
    values = np.asarray(values, dtype=float)
    if not len(values) or np.isnan(values).any():
        raise BadData("no values to settle")
    outside = np.nonzero(np.abs(values - values[-1]) > band)[0]
    return int(outside[-1]) + 1 if len(outside) else 0


def supply_up(time, supply, share=0.999):
    """When the supply source first reaches its final level."""
    above = np.nonzero(supply >= share * supply[-1])[0]
    if supply[-1] <= 0 or not len(above):
        raise BadData("the supply never rises")
    return float(time[above[0]])


def start(samples, bias_table, minimum):
    """Start-up time and its parts, in seconds from the supply reaching its level; the index of the first sample of
    the started stage."""
    time = column(bias_table, "time")
    supply = supply_up(time, column(bias_table, "supply"))
    reads = np.array([sample.read_at for sample in samples])
    bias = at(time, column(bias_table, "bias"), reads)
    if bias[-1] <= 0:
        raise BadData("the bias carries no current at the end of the run")
    parts = {"bias": within_from(bias, BIAS_BAND * bias[-1]),
             "cm": within_from([sample.cm for sample in samples], CM_BAND),
             "converting": settled_from(samples)}
    first = max(parts.values())
    if len(samples) - first < minimum:
        raise BadData(f"only {len(samples) - first} samples follow the start, not {minimum}, so no final value is known")
    return supply, {name: samples[index].read_at - supply for name, index in parts.items()}, first


def main(argv=None):
    parser = arguments("Start-up time: from the supply reaching its level to bias, common mode and residue settled.")
    parser.add_argument("--bias", required=True, help="wrdata file with time bias supply")
    args = parser.parse_args(argv)
    try:
        samples = extract(read_table(args.data), args.vdd, args.vrefp - args.vrefn)
        supply, parts, first = start(samples, read_table(args.bias), args.samples)
        print(f"supply_us = {supply * 1e6:.4f}")
        for name, value in parts.items():
            print(f"{name}_settled_us = {value * 1e6:.4f}")
        print(f"converting_samples = {len(samples) - first}")
        print(f"start_us = {max(parts.values()) * 1e6:.4f}")
        # the sample that starts the stage is the edge, so the samples judged settled are those after it
        common_mode.report(samples, first + 1)
    except BadData as error:
        print(f"startup: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

import sys

import numpy as np

from . import common_mode
from .residue import arguments, extract
from .waveforms import BadData, column, read_table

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


def bias_settled(time, bias, period):
    """When the bias current enters the band about its mean over the last sample period and stays there."""
    last = time >= time[-1] - period
    final = float(np.mean(bias[last]))
    if final <= 0 or time[-1] - time[0] < 2 * period:
        raise BadData("the bias carries no current at the end of the run, or the run is shorter than two samples")
    outside = np.nonzero(np.abs(bias - final) > BIAS_BAND * final)[0]
    if len(outside) and outside[-1] + 1 >= len(time):
        raise BadData("the bias current is still outside its band at the end of the run")
    return float(time[outside[-1] + 1]) if len(outside) else float(time[0])


def start(samples, bias_table, minimum):
    """Start-up time and its parts, in seconds from the supply reaching its level, and the index of the first
    sample of the started stage. The bias is read throughout, the common mode and the residue at each read."""
    time = column(bias_table, "time")
    supply = supply_up(time, column(bias_table, "supply"))
    if len(samples) < 2:
        raise BadData(f"the run gave {len(samples)} samples")
    period = samples[-1].read_at - samples[-2].read_at
    cm = within_from([sample.cm for sample in samples], CM_BAND)
    converting = settled_from(samples)
    first = max(cm, converting)
    if len(samples) - first < minimum:
        raise BadData(f"only {len(samples) - first} samples follow the start, not {minimum}, so no final value is known")
    # a bias that settles while the supply still rises counts as settled with the supply
    parts = {"bias": max(0.0, bias_settled(time, column(bias_table, "bias"), period) - supply),
             "cm": samples[cm].read_at - supply, "converting": samples[converting].read_at - supply}
    return supply, parts, first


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
        # the common mode must hold over the sample that starts the stage and the one after it
        common_mode.report(samples, first + 2)
    except BadData as error:
        print(f"startup: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

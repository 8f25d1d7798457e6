import sys

import numpy as np

from . import common_mode
from .residue import arguments, check_state, extract, judged
from .waveforms import BadData, read_table


def segment_errors(samples):
    """Gain error of each code segment, from the least-squares slope of residue against input."""
    errors = {}
    for code in (-1, 0, 1):
        points = [(sample.vin, sample.vres) for sample in samples if sample.code == code]
        if len(points) < 2:
            raise BadData(f"segment D = {code:+d} has {len(points)} samples, and its slope needs two")
        vin, vres = np.array(points).T
        if np.ptp(vin) < 0.05:
            raise BadData(f"segment D = {code:+d} spans {np.ptp(vin) * 1e3:.1f} mV of input, too little for a slope")
        slope = np.polyfit(vin, vres, 1)[0]
        errors[code] = (slope / 2 - 1) * 100
    return errors


def worst_gain_error(errors):
    """The segment error of largest magnitude, as a magnitude."""
    return max(abs(value) for value in errors.values())


def main(argv=None):
    args = arguments("Static gain error of each segment of the residue.").parse_args(argv)
    try:
        check_state(args)
        every = extract(read_table(args.data), args.vdd, args.vrefp - args.vrefn)
        errors = segment_errors(judged(every, args.skip, args.samples))
        for code, value in errors.items():
            print(f"gain_error_{'mid' if code == 0 else 'high' if code > 0 else 'low'}_pct = {value:.5f}")
        print(f"gain_error_pct = {worst_gain_error(errors):.5f}")
        common_mode.report(every, args.skip, args.samples)
    except BadData as error:
        print(f"gain: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

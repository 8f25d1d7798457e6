import sys

import numpy as np

from . import common_mode
from .residue import arguments, check_state, extract, judged, write_csv
from .waveforms import BadData, read_table

# the most that a held input may move from one sample to the next
HELD = 1e-3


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


def held(samples, hold):
    """The samples of each held input after its first, since the first follows the residue of another input."""
    if hold < 1 or len(samples) % hold:
        raise BadData(f"{len(samples)} samples do not split into inputs held for {hold} samples each")
    kept = []
    for start in range(0, len(samples), hold):
        group = samples[start:start + hold]
        spread = np.ptp([sample.vin for sample in group])
        if spread > HELD:
            raise BadData(f"the input moves {spread * 1e3:.2f} mV over samples {start} to {start + hold - 1} of the "
                          f"judged ones, which must hold one level")
        kept += group[1:] if hold > 1 else group
    return kept


def worst_gain_error(errors):
    """The segment error of largest magnitude, as a magnitude."""
    return max(abs(value) for value in errors.values())


def main(argv=None):
    parser = arguments("Static gain error of each segment of the residue.")
    parser.add_argument("--hold", type=int, default=1, help="samples that each input is held for; the first of each "
                        "is left out")
    args = parser.parse_args(argv)
    try:
        check_state(args)
        every = extract(read_table(args.data), args.vdd, args.vrefp - args.vrefn)
        samples = judged(every, args.skip, args.samples)
        if args.csv:
            write_csv(samples, args.csv)
        errors = segment_errors(held(samples, args.hold))
        for code, value in errors.items():
            print(f"gain_error_{'mid' if code == 0 else 'high' if code > 0 else 'low'}_pct = {value:.5f}")
        print(f"gain_error_pct = {worst_gain_error(errors):.5f}")
        first = args.skip + (1 if args.hold > 1 else 0)
        common_mode.report(every, first, args.skip + args.samples - first)
    except BadData as error:
        print(f"gain: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

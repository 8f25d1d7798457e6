import math
import sys

import numpy as np

from . import common_mode
from .residue import arguments, check_state, extract, judged
from .waveforms import BadData, read_table


def held_samples(samples, vref):
    """The input as the stage saw it, rebuilt from residue and code: (Vres + D Vref) / 2."""
    if any(sample.code is None for sample in samples):
        raise BadData("a sample has both decisions high")
    return np.array([(sample.vres + sample.code * vref) / 2 for sample in samples])


def sfdr_db(values, cycles):
    """Spurious-free range of a coherent record, in dB below the fundamental at bin `cycles`."""
    count = len(values)
    if math.gcd(count, cycles) != 1 or not 0 < cycles < count / 2:
        raise BadData(f"{cycles} cycles in {count} points is not a coherent record")
    power = np.abs(np.fft.rfft(values - np.mean(values))) ** 2
    # a tone at Nyquist has all its power in one bin, where every other tone shares it with its mirror
    if count % 2 == 0:
        power[-1] /= 2
    fundamental = power[cycles]
    spurs = np.delete(power[1:], cycles - 1)
    if fundamental <= 0 or fundamental < spurs.max():
        raise BadData(f"bin {cycles} is not the largest, so the record holds no tone there")
    return 10 * math.log10(fundamental / max(spurs.max(), fundamental * 1e-30))


def main(argv=None):
    parser = arguments("SFDR of held samples rebuilt from a stage run.")
    parser.add_argument("--cycles", type=int, required=True, help="input cycles in the record")
    args = parser.parse_args(argv)
    vref = args.vrefp - args.vrefn
    try:
        check_state(args)
        every = extract(read_table(args.data), args.vdd, vref)
        print(f"sfdr_db = {sfdr_db(held_samples(judged(every, args.skip, args.samples), vref), args.cycles):.3f}")
        common_mode.report(every, args.skip, args.samples)
    except BadData as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

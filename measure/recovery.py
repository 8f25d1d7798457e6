import math
import sys

from . import common_mode
from .residue import arguments, extract, worst_error
from .waveforms import BadData, read_table

# the 16th sample is the first judged
FIRST = 15


def recovery_error(runs, count):
    """The worst residue error from the 16th sample on, over every run, with the worst of each run."""
    each = {}
    for name, samples in runs.items():
        if len(samples) < FIRST + count:
            raise BadData(f"the run from {name} gave {len(samples)} samples, not {FIRST + count}")
        each[name] = worst_error(samples[FIRST:FIRST + count])
    if not each:
        raise BadData("no run to judge")
    worst = math.nan if any(math.isnan(value) for value in each.values()) else max(each.values())
    return worst, each


def main(argv=None):
    parser = arguments("Residue error of the stage after it starts clocked from a collapsed state.")
    parser.add_argument("--high", help="wrdata file of a run that starts at VDD, judged with the first")
    args = parser.parse_args(argv)
    vref = args.vrefp - args.vrefn
    try:
        runs = {"first": extract(read_table(args.data), args.vdd, vref)}
        if args.high:
            runs["VDD"] = extract(read_table(args.high), args.vdd, vref)
        worst, each = recovery_error(runs, args.samples)
        if len(runs) > 1:
            for (name, value), label in zip(each.items(), ("first", "high")):
                print(f"residue_error_{label}_mv = {value * 1e3:.4f}")
        print(f"residue_error_mv = {worst * 1e3:.4f}")
        for (name, samples), label in zip(runs.items(), ("", "_high")):
            common_mode.report(samples, FIRST, args.samples, label)
    except BadData as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

import sys

import numpy as np

from .waveforms import BadData, at, column, crossings, read_table

# the output common mode may move at most this much between the last two samples before the first judged one
SETTLED = 2e-3


def settling(samples, first, count=None):
    """The change of the output common mode at the read instant between the last two samples before sample
    `first`, and its spread over the judged samples from there. The residue moves the common mode by a few mV,
    so the bench holds one input through those two samples."""
    if first < 2:
        raise BadData("fewer than two samples come before the first judged one, so the common mode cannot be seen "
                      "to settle")
    if first >= len(samples):
        raise BadData(f"the run gave {len(samples)} samples, none of them judged")
    judged = samples[first:] if count is None else samples[first:first + count]
    levels = np.array([sample.cm for sample in judged])
    before = samples[first - 2].cm, samples[first - 1].cm
    if np.isnan(levels).any() or np.isnan(before).any():
        raise BadData("the record holds no output common mode")
    return abs(before[1] - before[0]), float(np.ptp(levels))


def report(samples, first, count=None, name=""):
    """Print the settling before the first judged sample and the drift over the judged ones; fail where the
    common mode had not settled within SETTLED."""
    change, drift = settling(samples, first, count)
    print(f"cm_settle{name}_mv = {change * 1e3:.4f}")
    print(f"cm_drift{name}_mv = {drift * 1e3:.4f}")
    if change > SETTLED:
        raise BadData(f"the output common mode moved {change * 1e3:.2f} mV over the last sample before the judged "
                      f"ones, more than {SETTLED * 1e3:g} mV, so the judged samples start unsettled")


def tail_change(table, samples, window=5e-9):
    """The largest change of the output common mode over the last `window` of p2, over the samples given."""
    time = column(table, "time")
    cm = column(table, "cm")
    level = column(table, "p2").max() / 2
    ends = crossings(time, column(table, "p2"), level, -1)
    worst = None
    for sample in samples:
        after = ends[ends > sample.read_at]
        if not len(after) or after[0] - window < time[0]:
            raise BadData(f"no end of p2 follows the read instant at {sample.read_at * 1e9:.1f} ns")
        change = float(at(time, cm, after[0]) - at(time, cm, after[0] - window))
        worst = change if worst is None or abs(change) > abs(worst) else worst
    if worst is None:
        raise BadData("no sample to judge")
    return abs(worst)


def main(argv=None):
    from .residue import arguments, extract, check_state

    args = arguments("Settling and drift of the output common mode of a stage run.").parse_args(argv)
    try:
        check_state(args)
        samples = extract(read_table(args.data), args.vdd, args.vrefp - args.vrefn)
        if len(samples) < args.skip + args.samples:
            raise BadData(f"the run gave {len(samples)} samples, not {args.skip + args.samples}")
        report(samples, args.skip, args.samples)
    except BadData as error:
        print(f"common_mode: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

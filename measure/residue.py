import argparse
import dataclasses
import math
import sys

import numpy as np

from . import common_mode, state
from .waveforms import BadData, at, column, crossings, read_table

THRESHOLD = 0.125
CODE_MARGIN = 0.060


@dataclasses.dataclass
class Sample:
    sampled_at: float
    read_at: float
    vin: float
    vres: float
    code: int  # None where both decisions are high
    ideal_code: int
    error: float
    cm: float = math.nan

    @property
    def code_wrong(self):
        near = min(abs(self.vin - THRESHOLD), abs(self.vin + THRESHOLD))
        return self.code is None or (self.code != self.ideal_code and near > CODE_MARGIN)


def ideal_code(vin):
    return 1 if vin > THRESHOLD else -1 if vin < -THRESHOLD else 0


def decision(high, low):
    if high and low:
        return None
    return 1 if high else -1 if low else 0


def extract(table, vdd, vref):
    """One sample for each fall of p2e: the input at the fall of p1e before it, the residue and the code at the fall of p2e."""
    time = column(table, "time")
    level = vdd / 2
    sampled = crossings(time, column(table, "p1e"), level, -1)
    read = crossings(time, column(table, "p2e"), level, -1)
    cm = column(table, "cm")
    samples = []
    for moment in read:
        before = sampled[sampled < moment]
        if not len(before):
            continue
        start = before[-1]
        vin = float(at(time, column(table, "vin"), start))
        vres = float(at(time, column(table, "vres"), moment))
        high = at(time, column(table, "hi"), moment) > level
        low = at(time, column(table, "lo"), moment) > level
        code = decision(high, low)
        error = vres - (2 * vin - code * vref) if code is not None else math.nan
        samples.append(Sample(start, moment, vin, vres, code, ideal_code(vin), error, float(at(time, cm, moment))))
    return samples


def stored_offsets(table, samples, before=0.2e-9):
    """The differential output just before each sampling instant, where the reset loop has stored the OTA's offset."""
    time = column(table, "time")
    vres = column(table, "vres")
    return [float(at(time, vres, sample.sampled_at - before)) for sample in samples]


def judged(samples, skip, count):
    kept = samples[skip:]
    if len(kept) < count:
        raise BadData(f"the run gave {len(kept)} samples after the first {skip}, not {count}")
    return kept[:count]


def worst_error(samples):
    errors = [abs(sample.error) for sample in samples]
    if any(math.isnan(error) for error in errors):
        return math.nan
    return max(errors)


def write_csv(samples, path):
    with open(path, "w") as out:
        out.write("sampled_ns,read_ns,vin_v,vres_v,code,ideal_code,error_mv,cm_v\n")
        for sample in samples:
            code = "" if sample.code is None else sample.code
            out.write(f"{sample.sampled_at * 1e9:.4f},{sample.read_at * 1e9:.4f},{sample.vin:.6f},{sample.vres:.6f},"
                      f"{code},{sample.ideal_code},{sample.error * 1e3:.4f},{sample.cm:.6f}\n")


def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("data", help="wrdata file with time vin vres p1e p2e hi lo")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vrefp", type=float, required=True)
    parser.add_argument("--vrefn", type=float, required=True)
    parser.add_argument("--skip", type=int, default=0, help="warm-up samples left out")
    parser.add_argument("--samples", type=int, required=True, help="samples judged after the warm-up")
    parser.add_argument("--csv", help="where to list the samples")
    parser.add_argument("--log", help="run log of a settled bench, whose state is checked against the point of the run")
    parser.add_argument("--mode", default="slow", help="mode of the settled state")
    return parser


def check_state(args):
    if args.log:
        state.check_run(args.log, state.point_from_environment(args.mode))


def main(argv=None):
    parser = arguments("Residue error and code errors of a stage run.")
    parser.add_argument("--tail-ns", type=float, help="also print the common-mode change over this end of p2")
    args = parser.parse_args(argv)
    try:
        check_state(args)
        table = read_table(args.data)
        every = extract(table, args.vdd, args.vrefp - args.vrefn)
        samples = judged(every, args.skip, args.samples)
        if args.csv:
            write_csv(samples, args.csv)
        print(f"residue_error_mv = {worst_error(samples) * 1e3:.4f}")
        print(f"code_errors = {sum(sample.code_wrong for sample in samples)}")
        print(f"stored_offset_mv = {np.mean(stored_offsets(table, samples)) * 1e3:.4f}")
        if args.tail_ns:
            print(f"cm_tail_mv = {common_mode.tail_change(table, samples, args.tail_ns * 1e-9) * 1e3:.4f}")
        common_mode.report(every, args.skip, args.samples)
    except BadData as error:
        print(f"residue: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

ramp: full-scale ramp at 10 MS/s, whole stage
.param tick=2.5n fast=0
.param start={tick + 2*40*tick - 25n}
.param stop={start + 24*40*tick}
.include $ROOT/benches/stage_settled.sp

* two warm-up samples at -FS, then -FS to +FS over 24 samples
vinput_p sigp 0 pwl(0 {vcm-0.25} {start} {vcm-0.25} {stop} {vcm+0.25})
vinput_n sign 0 pwl(0 {vcm+0.25} {start} {vcm+0.25} {stop} {vcm-0.25})

.tran 0.5n {tick + 26*40*tick + 10n}
.include $ROOT/benches/stage_record.sp
.end

gain: static residue gain at a slow clock, two inputs in each code segment
.param tick=10n fast=0
.param sample={40*tick}
.param edge={tick - 25n}
.include $ROOT/benches/stage_settled.sp

* three warm-up samples, since the state is settled at 10 MS/s and the common mode moves at this clock,
* then -450, -200, -100, +100, +200 and +450 mV
vinput_p sigp 0 pwl(0 {vcm-0.225}
+ {edge+4*sample} {vcm-0.225} {edge+4*sample+1n} {vcm-0.1}
+ {edge+5*sample} {vcm-0.1} {edge+5*sample+1n} {vcm-0.05}
+ {edge+6*sample} {vcm-0.05} {edge+6*sample+1n} {vcm+0.05}
+ {edge+7*sample} {vcm+0.05} {edge+7*sample+1n} {vcm+0.1}
+ {edge+8*sample} {vcm+0.1} {edge+8*sample+1n} {vcm+0.225})
vinput_n sign 0 pwl(0 {vcm+0.225}
+ {edge+4*sample} {vcm+0.225} {edge+4*sample+1n} {vcm+0.1}
+ {edge+5*sample} {vcm+0.1} {edge+5*sample+1n} {vcm+0.05}
+ {edge+6*sample} {vcm+0.05} {edge+6*sample+1n} {vcm-0.05}
+ {edge+7*sample} {vcm-0.05} {edge+7*sample+1n} {vcm-0.1}
+ {edge+8*sample} {vcm-0.1} {edge+8*sample+1n} {vcm-0.225})

.tran 1n {tick + 9*sample + 10n}
.include $ROOT/benches/stage_record.sp
.end

step: input stepping between -FS and +FS, then mid-scale samples, at 10 MS/s
.param tick=2.5n fast=0
.param sample={40*tick}
.param edge={tick - 25n}
.include $ROOT/benches/stage_settled.sp

* two warm-up samples at -FS, four full-scale steps, then D = 0 at +-120 mV and both outputs at 0.6 V at +-250 mV
vinput_p sigp 0 pwl(0 {vcm-0.25}
+ {edge+2*sample} {vcm-0.25} {edge+2*sample+1n} {vcm+0.25}
+ {edge+3*sample} {vcm+0.25} {edge+3*sample+1n} {vcm-0.25}
+ {edge+4*sample} {vcm-0.25} {edge+4*sample+1n} {vcm+0.25}
+ {edge+5*sample} {vcm+0.25} {edge+5*sample+1n} {vcm-0.25}
+ {edge+6*sample} {vcm-0.25} {edge+6*sample+1n} {vcm+0.06}
+ {edge+7*sample} {vcm+0.06} {edge+7*sample+1n} {vcm-0.06}
+ {edge+8*sample} {vcm-0.06} {edge+8*sample+1n} {vcm+0.125}
+ {edge+9*sample} {vcm+0.125} {edge+9*sample+1n} {vcm-0.125})
vinput_n sign 0 pwl(0 {vcm+0.25}
+ {edge+2*sample} {vcm+0.25} {edge+2*sample+1n} {vcm-0.25}
+ {edge+3*sample} {vcm-0.25} {edge+3*sample+1n} {vcm+0.25}
+ {edge+4*sample} {vcm+0.25} {edge+4*sample+1n} {vcm-0.25}
+ {edge+5*sample} {vcm-0.25} {edge+5*sample+1n} {vcm+0.25}
+ {edge+6*sample} {vcm+0.25} {edge+6*sample+1n} {vcm-0.06}
+ {edge+7*sample} {vcm-0.06} {edge+7*sample+1n} {vcm+0.06}
+ {edge+8*sample} {vcm+0.06} {edge+8*sample+1n} {vcm-0.125}
+ {edge+9*sample} {vcm-0.125} {edge+9*sample+1n} {vcm+0.125})

.tran 0.5n {tick + 10*sample + 10n}
.include $ROOT/benches/stage_record.sp
.end

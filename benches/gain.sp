gain: static residue gain with each input held for three samples at 10 MS/s
.param tick=2.5n fast=0
.param sample={40*tick}
.param edge={tick - 25n}
.include $ROOT/benches/stage_settled.sp

* two warm-up samples at -500 mV, then -500, -200, -100, +100, +200 and +500 mV, three samples each; the first
* sample of each level follows the last residue of the level before
vinput_p sigp 0 pwl(0 {vcm-0.25}
+ {edge+5*sample} {vcm-0.25} {edge+5*sample+1n} {vcm-0.1}
+ {edge+8*sample} {vcm-0.1} {edge+8*sample+1n} {vcm-0.05}
+ {edge+11*sample} {vcm-0.05} {edge+11*sample+1n} {vcm+0.05}
+ {edge+14*sample} {vcm+0.05} {edge+14*sample+1n} {vcm+0.1}
+ {edge+17*sample} {vcm+0.1} {edge+17*sample+1n} {vcm+0.25})
vinput_n sign 0 pwl(0 {vcm+0.25}
+ {edge+5*sample} {vcm+0.25} {edge+5*sample+1n} {vcm+0.1}
+ {edge+8*sample} {vcm+0.1} {edge+8*sample+1n} {vcm+0.05}
+ {edge+11*sample} {vcm+0.05} {edge+11*sample+1n} {vcm-0.05}
+ {edge+14*sample} {vcm-0.05} {edge+14*sample+1n} {vcm-0.1}
+ {edge+17*sample} {vcm-0.1} {edge+17*sample+1n} {vcm-0.25})

.tran 0.5n {tick + 20*sample + 10n}
.include $ROOT/benches/stage_record.sp
.end

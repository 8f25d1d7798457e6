sfdr: 0.9 Vpp differential near Nyquist, 31 cycles in 64 held samples after 4 warm-up samples
.param tick=2.5n fast=0
.param sample={40*tick}
.param fin={31/(64*sample)}
.include $ROOT/benches/stage_settled.sp

* the input holds its starting level through the four warm-up samples, so that the common mode settles on one
* residue, and the sine runs from the end of the fourth
vinput_p sigp 0 sin({vcm} 0.225 {fin} {tick + 4*sample - 25n} 0 20)
vinput_n sign 0 sin({vcm} -0.225 {fin} {tick + 4*sample - 25n} 0 20)

.tran 0.5n {tick + 68*sample + 10n}
.include $ROOT/benches/stage_record.sp
.end

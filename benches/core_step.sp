core_step: power-up, init, then full-scale steps at 10 MS/s, with the core as drawn and its neighbours as schematics
.param tick=2.5n fast=0
.param sample={40*tick}
.param rise=200n
.param release=500n
* the steps keep the phase of the step bench's, 25 ns before a sample ends
.param steps={release + 25*sample + tick - 25n}
.include $ROOT/benches/stage_fixture.sp
.model phase_gen_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/phase_gen.vvp"] delay=150p

vsupply supply 0 pwl(0 0 {rise} {vdd})
* reset rises between clock edges, so the first counted edge is one tick after the release
vreset reset 0 pwl(0 0 {release+tick/2} 0 {release+tick/2+100p} {vdd})

* -FS through init and the warm-up, then +FS and -FS in turn; each step lands between samples
vinput_p sigp 0 pwl(0 {vcm-0.25}
+ {steps} {vcm-0.25} {steps+1n} {vcm+0.25}
+ {steps+sample} {vcm+0.25} {steps+sample+1n} {vcm-0.25}
+ {steps+2*sample} {vcm-0.25} {steps+2*sample+1n} {vcm+0.25}
+ {steps+3*sample} {vcm+0.25} {steps+3*sample+1n} {vcm-0.25})
vinput_n sign 0 pwl(0 {vcm+0.25}
+ {steps} {vcm+0.25} {steps+1n} {vcm-0.25}
+ {steps+sample} {vcm-0.25} {steps+sample+1n} {vcm+0.25}
+ {steps+2*sample} {vcm+0.25} {steps+2*sample+1n} {vcm-0.25}
+ {steps+3*sample} {vcm-0.25} {steps+3*sample+1n} {vcm+0.25})

.tran 0.5n {steps + 4*sample + 40n}
.include $ROOT/benches/stage_record.sp
.end

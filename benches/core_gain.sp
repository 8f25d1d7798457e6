core_gain: power-up, init, then the static residue gain with each input held for three samples at 10 MS/s, with the core as drawn and its neighbours as schematics
.param tick=2.5n fast=0
.param sample={40*tick}
.param rise=200n
.param release=500n
* the levels keep the phase of the gain bench's, 25 ns before a sample ends; the first level starts after eight
* warm-up samples
.param start={release + 24*sample + tick - 25n}
.include $ROOT/benches/stage_fixture.sp
.model phase_gen_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/phase_gen.vvp"] delay=150p

vsupply supply 0 pwl(0 0 {rise} {vdd})
* reset rises between clock edges, so the first counted edge is one tick after the release
vreset reset 0 pwl(0 0 {release+tick/2} 0 {release+tick/2+100p} {vdd})

* -500 mV through init and the warm-up, then -500, -200, -100, +100, +200 and +500 mV, three samples each
vinput_p sigp 0 pwl(0 {vcm-0.25}
+ {start+3*sample} {vcm-0.25} {start+3*sample+1n} {vcm-0.1}
+ {start+6*sample} {vcm-0.1} {start+6*sample+1n} {vcm-0.05}
+ {start+9*sample} {vcm-0.05} {start+9*sample+1n} {vcm+0.05}
+ {start+12*sample} {vcm+0.05} {start+12*sample+1n} {vcm+0.1}
+ {start+15*sample} {vcm+0.1} {start+15*sample+1n} {vcm+0.25})
vinput_n sign 0 pwl(0 {vcm+0.25}
+ {start+3*sample} {vcm+0.25} {start+3*sample+1n} {vcm+0.1}
+ {start+6*sample} {vcm+0.1} {start+6*sample+1n} {vcm+0.05}
+ {start+9*sample} {vcm+0.05} {start+9*sample+1n} {vcm-0.05}
+ {start+12*sample} {vcm-0.05} {start+12*sample+1n} {vcm-0.1}
+ {start+15*sample} {vcm-0.1} {start+15*sample+1n} {vcm-0.25})

.tran 0.5n {start + 18*sample + 40n}
.include $ROOT/benches/stage_record.sp
.end

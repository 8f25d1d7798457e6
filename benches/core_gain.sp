core_gain: power-up, init, then the static residue gain at a slow clock, with the core as drawn and its neighbours as schematics
.param tick=10n fast=0
.param sample={40*tick}
.param rise=200n
.param release=500n
* the inputs keep the phase of the gain bench's, 25 ns before a sample ends
.param start={release + 25*sample + tick - 25n}
.include $ROOT/benches/stage_fixture.sp
.model phase_gen_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/phase_gen.vvp"] delay=150p

vsupply supply 0 pwl(0 0 {rise} {vdd})
* reset rises between clock edges, so the first counted edge is one tick after the release
vreset reset 0 pwl(0 0 {release+tick/2} 0 {release+tick/2+100p} {vdd})

* -450 mV through init and the warm-up, then -200, -100, +100, +200 and +450 mV
vinput_p sigp 0 pwl(0 {vcm-0.225}
+ {start} {vcm-0.225} {start+1n} {vcm-0.1}
+ {start+sample} {vcm-0.1} {start+sample+1n} {vcm-0.05}
+ {start+2*sample} {vcm-0.05} {start+2*sample+1n} {vcm+0.05}
+ {start+3*sample} {vcm+0.05} {start+3*sample+1n} {vcm+0.1}
+ {start+4*sample} {vcm+0.1} {start+4*sample+1n} {vcm+0.225})
vinput_n sign 0 pwl(0 {vcm+0.225}
+ {start} {vcm+0.225} {start+1n} {vcm+0.1}
+ {start+sample} {vcm+0.1} {start+sample+1n} {vcm+0.05}
+ {start+2*sample} {vcm+0.05} {start+2*sample+1n} {vcm-0.05}
+ {start+3*sample} {vcm-0.05} {start+3*sample+1n} {vcm-0.1}
+ {start+4*sample} {vcm-0.1} {start+4*sample+1n} {vcm-0.225})

.tran 1n {start + 5*sample + 40n}
.include $ROOT/benches/stage_record.sp
.end

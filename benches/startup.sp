startup: supply ramp from 0 V with rst_n low, release, init, then conversion of a slow ramp past the 5 us limit
.param tick=2.5n fast=0
.param sample={40*tick}
.param rise=200n
.param release=500n
.param stop=5.2u
.include $ROOT/benches/stage_fixture.sp
.model phase_gen_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/phase_gen.vvp"] delay=150p

vsupply supply 0 pwl(0 0 {rise} {vdd})
vreset reset 0 pwl(0 0 {release} 0 {release+100p} {vdd})

vinput_p sigp 0 pwl(0 {vcm-0.2} {stop} {vcm+0.2})
vinput_n sign 0 pwl(0 {vcm+0.2} {stop} {vcm-0.2})

.tran 0.5n {stop}
.include $ROOT/benches/stage_record.sp

* the bias current, read as the drop across the constant-gm resistor, and the supply
.save v(xstage.xcore.xbias.rs) v(supply)
.control
let bias = v(xstage.xcore.xbias.rs)
let supply = v(supply)
wrdata bias.txt bias supply
.endc
.end

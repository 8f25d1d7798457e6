recovery: the stage clocked with rst_n high and no init, from x and out at 0 V, or at VDD with start_high=1
.param tick=2.5n fast=0
.param sample={40*tick}
.param start_high=0
.include $ROOT/benches/stage_fixture.sp
.model phase_gen_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/phase_gen_settled.vvp"] delay=150p

* a 1 Tohm shunt on every node lets the operating point from the rails converge at ss_cold
.option rshunt=1e12

* supply on and reset released before the first clock edge, so no init sample runs
vsupply supply 0 {vdd}
vreset reset 0 pwl(0 0 {tick/2} 0 {tick/2+100p} {vdd})

* a slow ramp through all three segments
vinput_p sigp 0 pwl(0 {vcm-0.2} {tick + 20*sample} {vcm+0.2})
vinput_n sign 0 pwl(0 {vcm+0.2} {tick + 20*sample} {vcm-0.2})

* both summing nodes and both outputs start at the same rail
.ic v(xstage.xcore.xp)={start_high*vdd} v(xstage.xcore.xn)={start_high*vdd}
.ic v(outp)={start_high*vdd} v(outn)={start_high*vdd}

.tran 0.5n {tick + 20*sample + 10n}
.include $ROOT/benches/stage_record.sp
.end

.include $ROOT/benches/stage_fixture.sp
.include $ROOT/benches/states/stage.sp

* supply on and reset released before the first clock edge
* the phase generator built with no init samples, since the initial conditions already hold the state that init would make
vsupply supply 0 {vdd}
vreset reset 0 pwl(0 0 {tick/2} 0 {tick/2+100p} {vdd})
.model phase_gen_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/phase_gen_settled.vvp"] delay=150p

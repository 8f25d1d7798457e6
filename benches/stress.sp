stress: every device through power-up with +FS held, init, full-scale steps, a reset in mid-amplify and a near-Nyquist sine
.param tick=2.5n fast=0
.param sample={40*tick}
.param release=300n
.param steps={release + 16*sample + tick - 25n}
.param pulse={release + 19*sample + 30.5*tick}
.param sine={steps + 4*sample}
.param reinit_end={pulse + 4.5*tick + 16*sample - tick}
.include $ROOT/benches/stage_fixture.sp
.model phase_gen_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/phase_gen.vvp"] delay=150p

* reset released on a clock edge, then pulsed low for four ticks in the amplify phase of the fourth
* full-scale step. the pulse ends half a tick before a clock edge, which starts the second init
vsupply supply 0 pwl(0 0 200n {vdd})
vreset reset 0 pwl(0 0 {release} 0 {release+100p} {vdd}
+ {pulse} {vdd} {pulse+100p} 0 {pulse+4*tick} 0 {pulse+4*tick+100p} {vdd})

* +FS through power-up and init, four full-scale steps, then mid-scale plus a near-Nyquist sine through the
* second init and two samples beyond it
vinput_p steps_p 0 pwl(0 {vcm+0.25}
+ {steps} {vcm+0.25} {steps+1n} {vcm-0.25}
+ {steps+sample} {vcm-0.25} {steps+sample+1n} {vcm+0.25}
+ {steps+2*sample} {vcm+0.25} {steps+2*sample+1n} {vcm-0.25}
+ {steps+3*sample} {vcm-0.25} {steps+3*sample+1n} {vcm+0.25}
+ {sine} {vcm+0.25} {sine+1n} {vcm})
vinput_n steps_n 0 pwl(0 {vcm-0.25}
+ {steps} {vcm-0.25} {steps+1n} {vcm+0.25}
+ {steps+sample} {vcm+0.25} {steps+sample+1n} {vcm-0.25}
+ {steps+2*sample} {vcm-0.25} {steps+2*sample+1n} {vcm+0.25}
+ {steps+3*sample} {vcm+0.25} {steps+3*sample+1n} {vcm-0.25}
+ {sine} {vcm-0.25} {sine+1n} {vcm})
vsine_p sigp steps_p sin(0 0.225 {31/(64*sample)} {sine})
vsine_n sign steps_n sin(0 -0.225 {31/(64*sample)} {sine})

.param record={reinit_end + tick + 2*sample}
.param first_record={release + 17*sample + 2*tick}
.tran 0.5n {record}
.include $ROOT/build/stress_save.sp

.csparam first_record={first_record}

.control
* 10 mV of offset on one input device, +10 mV over the whole record and -10 mV from power-up to the first
* sample after init. the phase generator's co-simulation runs once in a process, so the -10 mV run is this deck
* again in a second ngspice, with the variable minus set, and its plot is appended to the same raw file. each
* plot carries its offset as a vector, by which the stress search names it
if $?minus
  alter @n.xstage.xcore.xota.xm1a.nsg13_lv_nmos[delvto] = -0.01
  set stop = "$&first_record"
  tran 0.5n $stop
  let offset = time*0 - 0.01
  write stress_minus.raw
else
  alter @n.xstage.xcore.xota.xm1a.nsg13_lv_nmos[delvto] = 0.01
  run
  let offset = time*0 + 0.01
  write stress.raw
  shell ngspice -b -D minus run.sp -o run_minus.log
  load stress_minus.raw
  set appendwrite
  write stress.raw
end
.endc
.end

power: supply power over whole samples while converting a full-scale sine at 10 MS/s
.param tick=2.5n fast=0
.param sample={40*tick}
.include $ROOT/benches/stage_settled.sp

* two warm-up samples at mid-scale, then the sine
vinput_p sigp 0 sin({vcm} 0.25 {1/(4.5*sample)} {tick + 2*sample - 25n} 0 0)
vinput_n sign 0 sin({vcm} -0.25 {1/(4.5*sample)} {tick + 2*sample - 25n} 0 0)

.save i(vsupply) v(vdd)
.tran 0.5n {tick + 5*sample}
.include $ROOT/benches/stage_record.sp

* three whole samples from tick + 2 sample; a .meas card would make batch ngspice run the transient twice
.control
meas tran supply_current avg i(vsupply) from=202.5n to=502.5n
meas tran supply_volts avg v(vdd) from=202.5n to=502.5n
let supply_mw = -supply_current * supply_volts * 1e3
echo "supply_mw = $&supply_mw"
.endc
.end

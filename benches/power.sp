power: supply power over whole samples while converting a full-scale sine at 10 MS/s
.param tick=2.5n fast=0
.param sample={40*tick}
.include $ROOT/benches/stage_settled.sp

* the sine peaks midway between the first two sampling instants, so that the warm-up sample and the first
* judged one hold the same residue, and with it the same output common mode
.param peak={19*tick + sample/2}
vinput_p sigp 0 sin({vcm} 0.25 {1/(4.5*sample)} 0 0 {90 - 360*peak/(4.5*sample)})
vinput_n sign 0 sin({vcm} -0.25 {1/(4.5*sample)} 0 0 {90 - 360*peak/(4.5*sample)})

.save i(vsupply) v(vdd)
.tran 0.5n {tick + 4*sample}
.include $ROOT/benches/stage_record.sp

* three whole samples from tick + sample; a .meas card would make batch ngspice run the transient twice
.control
meas tran supply_current avg i(vsupply) from=102.5n to=402.5n
meas tran supply_volts avg v(vdd) from=102.5n to=402.5n
let supply_mw = -supply_current * supply_volts * 1e3
echo "supply_mw = $&supply_mw"
.endc
.end

power: supply power over whole samples while converting a full-scale sine at 10 MS/s
.param tick=2.5n fast=0
.param sample={40*tick}
.include $ROOT/benches/stage_settled.sp

vinput_p sigp 0 sin({vcm} 0.25 {1/(4.5*sample)} 0 0 0)
vinput_n sign 0 sin({vcm} -0.25 {1/(4.5*sample)} 0 0 0)

.save i(vsupply) v(vdd)
.tran 0.5n {tick + 4*sample}
.meas tran supply_current avg i(vsupply) from={tick + sample} to={tick + 4*sample}
.meas tran supply_volts avg v(vdd) from={tick + sample} to={tick + 4*sample}
.meas tran supply_mw param='-supply_current * supply_volts * 1e3'
.include $ROOT/benches/stage_record.sp
.end

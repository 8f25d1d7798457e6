ota headroom: least vds - vdsat of the ota's saturated devices at the end of sampling and of amplify
.param tick=2.5n fast=0
.param sample={40*tick}
.include $ROOT/benches/stage_settled.sp

* a 250 mV differential input resolves to D = +1 with a zero residue, so both phases end with the
* outputs at their common mode, the state that the gain bench's swing then moves from
vinput_p sigp 0 {vcm+0.125}
vinput_n sign 0 {vcm-0.125}

.save v(vdd) v(vrefn) v(p1) v(p2) v(outp) v(outn) v(xstage.xcore.xp) v(xstage.xcore.xn) v(xstage.xcore.xota.tail)
.save @n.xstage.xcore.xota.xmt.nsg13_lv_nmos[vds] @n.xstage.xcore.xota.xmt.nsg13_lv_nmos[vdss]
.save @n.xstage.xcore.xota.xm1a.nsg13_lv_nmos[vds] @n.xstage.xcore.xota.xm1a.nsg13_lv_nmos[vdss]
.save @n.xstage.xcore.xota.xm1b.nsg13_lv_nmos[vds] @n.xstage.xcore.xota.xm1b.nsg13_lv_nmos[vdss]
.save @n.xstage.xcore.xota.xm3a.nsg13_lv_nmos[vds] @n.xstage.xcore.xota.xm3a.nsg13_lv_nmos[vdss]
.save @n.xstage.xcore.xota.xm3b.nsg13_lv_nmos[vds] @n.xstage.xcore.xota.xm3b.nsg13_lv_nmos[vdss]
.save @n.xstage.xcore.xota.xm13a.nsg13_lv_nmos[vds] @n.xstage.xcore.xota.xm13a.nsg13_lv_nmos[vdss]
.save @n.xstage.xcore.xota.xm13b.nsg13_lv_nmos[vds] @n.xstage.xcore.xota.xm13b.nsg13_lv_nmos[vdss]
.save @n.xstage.xcore.xota.xm12a.nsg13_lv_nmos[vds] @n.xstage.xcore.xota.xm12a.nsg13_lv_nmos[vdss]
.save @n.xstage.xcore.xota.xm12b.nsg13_lv_nmos[vds] @n.xstage.xcore.xota.xm12b.nsg13_lv_nmos[vdss]
.save @n.xstage.xcore.xota.xm5a.nsg13_lv_pmos[vds] @n.xstage.xcore.xota.xm5a.nsg13_lv_pmos[vdss]
.save @n.xstage.xcore.xota.xm5b.nsg13_lv_pmos[vds] @n.xstage.xcore.xota.xm5b.nsg13_lv_pmos[vdss]
.save @n.xstage.xcore.xota.xm7a.nsg13_lv_pmos[vds] @n.xstage.xcore.xota.xm7a.nsg13_lv_pmos[vdss]
.save @n.xstage.xcore.xota.xm7b.nsg13_lv_pmos[vds] @n.xstage.xcore.xota.xm7b.nsg13_lv_pmos[vdss]
.save @n.xstage.xcore.xota.xm8a.nsg13_lv_pmos[vds] @n.xstage.xcore.xota.xm8a.nsg13_lv_pmos[vdss]
.save @n.xstage.xcore.xota.xm8b.nsg13_lv_pmos[vds] @n.xstage.xcore.xota.xm8b.nsg13_lv_pmos[vdss]
.save @n.xstage.xcore.xota.xm9a.nsg13_lv_pmos[vds] @n.xstage.xcore.xota.xm9a.nsg13_lv_pmos[vdss]
.save @n.xstage.xcore.xota.xm9b.nsg13_lv_pmos[vds] @n.xstage.xcore.xota.xm9b.nsg13_lv_pmos[vdss]
.save @n.xstage.xcore.xota.xm1a.nsg13_lv_nmos[vth]
.tran 0.5n {tick + 3*sample}

.control
run

* each instant is 1 ns before the last fall of its phase
let half = v(vdd)[0] / 2
meas tran p1_fall when v(p1)=half fall=last
meas tran p2_fall when v(p2)=half fall=last
if p1_fall < 2 * 100n or p2_fall < 2 * 100n
  echo "Error: ota_headroom found no settled fall of p1 or p2"
  quit 1
end
let instant_sample = p1_fall - 1n
let instant_amplify = p2_fall - 1n

let least = 1e3
set least_device = none
foreach phase sample amplify
  let moment = instant_{$phase}
  foreach entry xmt.nsg13_lv_nmos xm1a.nsg13_lv_nmos xm1b.nsg13_lv_nmos xm3a.nsg13_lv_nmos xm3b.nsg13_lv_nmos xm13a.nsg13_lv_nmos xm13b.nsg13_lv_nmos xm12a.nsg13_lv_nmos xm12b.nsg13_lv_nmos xm5a.nsg13_lv_pmos xm5b.nsg13_lv_pmos xm7a.nsg13_lv_pmos xm7b.nsg13_lv_pmos xm8a.nsg13_lv_pmos xm8b.nsg13_lv_pmos xm9a.nsg13_lv_pmos xm9b.nsg13_lv_pmos
    let room_trace = abs(@n.xstage.xcore.xota.{$entry}[vds]) - abs(@n.xstage.xcore.xota.{$entry}[vdss])
    let captured = -1e3
    meas tran captured find room_trace at=$&moment
    if captured < -100
      echo "Error: ota_headroom could not read $entry at the end of $phase"
      quit 1
    end
    let room_mv = captured * 1e3
    echo "room_{$phase}_{$entry} = $&room_mv mV"
    if room_mv < least
      let least = room_mv
      set least_device = "$entry in $phase"
    end
  end

  * a keep-alive device at the pair's length, gate at vrefn and source on the tail, must stay 0.2 V below threshold
  let keepalive_trace = @n.xstage.xcore.xota.xm1a.nsg13_lv_nmos[vth] - (v(vrefn) - v(xstage.xcore.xota.tail))
  let captured = -1e3
  meas tran captured find keepalive_trace at=$&moment
  if captured < -100
    echo "Error: ota_headroom could not read the tail at the end of $phase"
    quit 1
  end
  let keepalive_mv = captured * 1e3
  echo "keepalive_room_{$phase}_mv = $&keepalive_mv"
  meas tran level_outp find v(outp) at=$&moment
  meas tran level_outn find v(outn) at=$&moment
  let out_cm = (level_outp + level_outn) / 2
  echo "out_cm_{$phase}_v = $&out_cm"
end
echo "least_room_mv = $&least"
echo "least_room_device = $least_device"
.endc
.end

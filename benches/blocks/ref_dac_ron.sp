* reference dac switch resistance
.include $ROOT/netlist/ref_dac.sp

.param vdd=1.2

vsup supply 0 {vdd}
rsup supply vdd_dac 1

* decision and phase inputs, altered for each state
vhi hi 0 0
vlo lo 0 0
vp2 p2 0 {vdd}

* test voltages
* both ends of every switch follow vcommon, and each plate sits 1 mV above its reference.
* vgap_n is zero for d = 0, so that the whole 1 mV then lies across the short
vcommon common 0 0.6
eref_p vrefp 0 common 0 1
eref_n vrefn 0 common 0 1
eplate_p plate_p 0 common 0 1
vgap_p plate_p gap_p 1m
vmeas_p gap_p csp 0
eplate_n plate_n 0 common 0 1
vgap_n plate_n gap_n 1m
vmeas_n gap_n csn 0

xdac csp csn vrefp vrefn hi lo p2 vdd_dac 0 ref_dac

.control
* sweep index 0 is 0.35 v, 10 is 0.6 v and 20 is 0.85 v. a reference switch is judged
* over the plate's travel towards its reference, the short from 0.5 to 0.7 v
op
let drive = v(supply)
set drive = "$&drive"

* d = +1: csp to vrefp, csn to vrefn
alter vhi dc = $drive
alter vlo dc = 0
dc vcommon 0.35 0.85 0.025
let r_csp = 1m/abs(i(vmeas_p))
let r_csn = 1m/abs(i(vmeas_n))
let ron_csp_vrefp_ohm = r_csp[20]
let ron_csp_vrefp_max_ohm = vecmax(r_csp[10,20])
let ron_csn_vrefn_ohm = r_csn[0]
let ron_csn_vrefn_max_ohm = vecmax(r_csn[0,10])
print ron_csp_vrefp_ohm ron_csp_vrefp_max_ohm ron_csn_vrefn_ohm ron_csn_vrefn_max_ohm

* d = -1: csp to vrefn, csn to vrefp
alter vhi dc = 0
alter vlo dc = $drive
dc vcommon 0.35 0.85 0.025
let r_csp = 1m/abs(i(vmeas_p))
let r_csn = 1m/abs(i(vmeas_n))
let ron_csp_vrefn_ohm = r_csp[0]
let ron_csp_vrefn_max_ohm = vecmax(r_csp[0,10])
let ron_csn_vrefp_ohm = r_csn[20]
let ron_csn_vrefp_max_ohm = vecmax(r_csn[10,20])
print ron_csp_vrefn_ohm ron_csp_vrefn_max_ohm ron_csn_vrefp_ohm ron_csn_vrefp_max_ohm

* d = 0: csp shorted to csn, plates from 0.5 to 0.7 V
alter vhi dc = 0
alter vlo dc = 0
alter vgap_n dc = 0
dc vcommon 0.35 0.85 0.025
let r_short = 1m/abs(i(vmeas_p))
let ron_short_ohm = r_short[10]
let ron_short_max_ohm = vecmax(r_short[6,14])
print ron_short_ohm ron_short_max_ohm

* out of p2 every switch is open, whatever the decisions
alter vp2 dc = 0
alter vgap_n dc = 1m
alter vhi dc = $drive
dc vcommon 0.35 0.85 0.025
let leak_hi = abs(i(vmeas_p)) + abs(i(vmeas_n))
alter vhi dc = 0
alter vlo dc = $drive
dc vcommon 0.35 0.85 0.025
let leak_lo = abs(i(vmeas_p)) + abs(i(vmeas_n))
alter vlo dc = 0
alter vgap_n dc = 0
dc vcommon 0.35 0.85 0.025
let leak_zero = abs(i(vmeas_p))
let leak = vecmax(dc4.leak_hi)
if vecmax(dc5.leak_lo) gt leak
  let leak = vecmax(dc5.leak_lo)
end
if vecmax(leak_zero) gt leak
  let leak = vecmax(leak_zero)
end
let roff_min_mohm = 1m/leak/1e6
print roff_min_mohm
.endc

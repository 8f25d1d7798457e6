sampler switch resistance over the signal range
.include $ROOT/netlist/sampler.sp
.include $ROOT/netlist/phase_driver.sp
.param vdd=1.2 vrefp=0.85 vrefn=0.35 vcm=0.6
.option method=gear reltol=1e-4

* supply and references
vsupply supply 0 dc {vdd}
rsupply supply vdd 1
vss vss 0 0
vrefp refp_source 0 dc {vrefp}
rrefp refp_source refp 10
vrefn refn_source 0 dc {vrefn}
rrefn refn_source refn 10

* ladder mid tap as its passive equivalent
xtap_high refp mid vss rhigh w=0.5u l=16u
xtap_low mid refn vss rhigh w=0.5u l=16u
xtap_decouple mid vss cap_cmim w=36u l=36u

* phases as logic outputs, 10 ms/s, 2.5 ns ticks, first sample at 10 ns
vp1 p1_logic 0 pulse(0 {vdd} 10n 100p 100p 47.4n 100n)
vp1e p1e_logic 0 pulse(0 {vdd} 7.5n 100p 100p 47.4n 100n)
vp2 p2_logic 0 pulse(0 {vdd} 60n 100p 100p 47.4n 100n)
vp2e p2e_logic 0 pulse(0 {vdd} 60n 100p 100p 44.9n 100n)
vlatch latch_logic 0 pulse(0 {vdd} 55n 100p 100p 52.4n 100n)
vinit init_logic 0 dc 0
xdrive p1_logic p1e_logic p2_logic p2e_logic latch_logic init_logic
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b latch init init_b vdd vss phase_driver

* signal level, stepped in the gap after p1
* sample k holds level k from p2 of sample k-1 through p1 of sample k
vsignal signal 0 pwl(0 0.35 58.5n 0.35 58.6n 0.35 158.5n 0.35 158.6n 0.45 258.5n 0.45 258.6n 0.55
+ 358.5n 0.55 358.6n 0.6 458.5n 0.6 458.6n 0.65 558.5n 0.65 558.6n 0.75 658.5n 0.75 658.6n 0.85)

* ammeters, each 5 mv across its switch
vmeas_in signal vin dc 0
vmeas_s csb signal dc 5m
vmeas_f cfb signal dc 5m
vmeas_x x signal dc 5m
vmeas_out signal out dc 0

xsampler vin csb cfb x out out mid refp refn p1 p1_b p1e p1e_b p2 p2_b init init_b vdd vss sampler

.control
tran 20p 810n 0 50p
let vgs_main = v(xsampler.gate) - v(vin)
let vgs_early = v(xsampler.early_gate) - v(out)
let vgs_flip = v(xsampler.flip_gate) - v(out)

* main and early over 2 ns late in p1 of samples 1 to 7, flip late in p2 of samples 0 to 6
let results = vector(7)
let levels = results
let ron_main = results
let ron_early = results
let ron_flip = results
let gate_main = results
let gate_early = results
let gate_flip = results
let k = 0
while k < 7
  let in_p1 = (time gt (150.5n + k*100n)) and (time lt (152.5n + k*100n))
  let in_p2 = (time gt (100.5n + k*100n)) and (time lt (102.5n + k*100n))
  let levels[k] = mean(v(signal)*in_p1)/mean(in_p1)
  let ron_main[k] = 5m/abs(mean(i(vmeas_s)*in_p1)/mean(in_p1))
  let ron_early[k] = 5m/abs(mean(i(vmeas_x)*in_p1)/mean(in_p1))
  let ron_flip[k] = 5m/abs(mean(i(vmeas_f)*in_p2)/mean(in_p2))
  let gate_main[k] = mean(vgs_main*in_p1)/mean(in_p1)
  let gate_early[k] = mean(vgs_early*in_p1)/mean(in_p1)
  let gate_flip[k] = mean(vgs_flip*in_p2)/mean(in_p2)
  let k = k + 1
end

setplot new
let levels = tran1.levels
let ron_main = tran1.ron_main
let ron_early = tran1.ron_early
let ron_flip = tran1.ron_flip
let gate_main = tran1.gate_main
let gate_early = tran1.gate_early
let gate_flip = tran1.gate_flip
print levels ron_main ron_early ron_flip gate_main gate_early gate_flip

let ron_main_max = vecmax(ron_main)
let ron_main_var_pct = 100*(vecmax(ron_main)/vecmin(ron_main) - 1)
let ron_early_mid = ron_early[3]
let ron_early_max = vecmax(ron_early)
let ron_flip_max = vecmax(ron_flip)
print ron_main_max
print ron_main_var_pct
print ron_early_mid
print ron_early_max
print ron_flip_max
.endc
.end

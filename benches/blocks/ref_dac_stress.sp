reference dac decode through decision changes, with the comparators and phase driver of the stage
.include $ROOT/netlist/ref_dac.sp
.include $ROOT/netlist/comparator.sp
.include $ROOT/netlist/ladder.sp
.include $ROOT/netlist/phase_driver.sp
.param vdd=1.2 vrefp=0.85 vrefn=0.35 vcm=0.6
.option method=gear reltol=1e-4

* supply and references
vsupply supply 0 dc {vdd}
rsupply supply vdd 1
vss vss 0 0
vrefp refp_source 0 dc {vrefp}
rrefp refp_source vrefp 10
vrefn refn_source 0 dc {vrefn}
rrefn refn_source vrefn 10

* phases as logic outputs, 10 ms/s, 2.5 ns ticks, first sample at 10 ns
vp1 p1_logic 0 pulse(0 {vdd} 10n 100p 100p 47.4n 100n)
vp1e p1e_logic 0 pulse(0 {vdd} 7.5n 100p 100p 47.4n 100n)
vp2 p2_logic 0 pulse(0 {vdd} 60n 100p 100p 47.4n 100n)
vp2e p2e_logic 0 pulse(0 {vdd} 60n 100p 100p 44.9n 100n)
vlatch latch_logic 0 pulse(0 {vdd} 55n 100p 100p 52.4n 100n)
vinit init_logic 0 dc 0
xdrive p1_logic p1e_logic p2_logic p2e_logic latch_logic init_logic
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b latch init init_b vdd vss phase_driver

* decisions +1, -1, 0, +1, 0, -1, +1: every change between codes once, the input stepped in p2
vinp inp_source 0 pwl(0 {vcm+0.25} 80n {vcm+0.25} 81n {vcm-0.25} 180n {vcm-0.25} 181n {vcm}
+ 280n {vcm} 281n {vcm+0.25} 380n {vcm+0.25} 381n {vcm} 480n {vcm} 481n {vcm-0.25} 580n {vcm-0.25} 581n {vcm+0.25})
rinp inp_source inp 50
vinn inn_source 0 pwl(0 {vcm-0.25} 80n {vcm-0.25} 81n {vcm+0.25} 180n {vcm+0.25} 181n {vcm}
+ 280n {vcm} 281n {vcm-0.25} 380n {vcm-0.25} 381n {vcm} 480n {vcm} 481n {vcm+0.25} 580n {vcm+0.25} 581n {vcm-0.25})
rinn inn_source inn 50

* sub-adc
xladder vrefp vrefn th_hi th_mid th_lo vss ladder
xcompare_hi inp inn th_hi th_lo latch hi high_b vdd vss comparator
xcompare_lo inp inn th_lo th_hi latch low_b lo vdd vss comparator

* sampling capacitors, their plates following the input in p1 and their top plates at mid
xtrack_pn inp p1 csp vss sg13_lv_nmos w=28u l=0.13u ng=8
xtrack_pp inp p1_b csp vdd sg13_lv_pmos w=28u l=0.13u ng=8
xtrack_nn inn p1 csn vss sg13_lv_nmos w=28u l=0.13u ng=8
xtrack_np inn p1_b csn vdd sg13_lv_pmos w=28u l=0.13u ng=8
vtop top 0 {vcm}
xcs_p top csp cap_cmim w=20u l=20u
xcs_n top csn cap_cmim w=20u l=20u

xdac csp csn vrefp vrefn hi lo p2 vdd vss ref_dac

.save v(vdd) v(hi) v(lo) v(p2) v(latch) v(csp) v(csn)
.save v(xdac.p2_soft) v(xdac.zero_level) v(xdac.neg_level) v(xdac.pos_b) v(xdac.neg_b) v(xdac.zero)
.save v(xdac.pos_n) v(xdac.pos_p) v(xdac.neg_n) v(xdac.neg_p) v(xdac.zero_n) v(xdac.zero_p)
.save v(xdac.xd1.net1) v(xdac.xd2.b) v(xdac.xd2.net1) v(xdac.xd3.net1) v(xdac.xd4.net1) v(xdac.xd5.net2) v(xdac.xd5.net4)

.control
tran 20p 700n 0 20p
write ref_dac_stress.raw

* highest and lowest level of every decode node and of the decisions; their span bounds the gate
* voltage of every device of the decode
set nodes = ( hi lo xdac.p2_soft xdac.zero_level xdac.neg_level xdac.pos_b xdac.neg_b xdac.zero )
set nodes = ( $nodes xdac.pos_n xdac.pos_p xdac.neg_n xdac.neg_p xdac.zero_n xdac.zero_p )
set nodes = ( $nodes xdac.xd1.net1 xdac.xd2.b xdac.xd2.net1 xdac.xd3.net1 xdac.xd4.net1 xdac.xd5.net2 xdac.xd5.net4 )
let decode_high_v = vecmax(v(vdd))
let decode_low_v = 0
set highest = vdd
set lowest = vss
foreach node $nodes
  let node_high = vecmax(v($node))
  let node_low = vecmin(v($node))
  echo "$node $&node_high $&node_low"
  if vecmax(v($node)) > decode_high_v
    let decode_high_v = vecmax(v($node))
    set highest = $node
  end
  if vecmin(v($node)) < decode_low_v
    let decode_low_v = vecmin(v($node))
    set lowest = $node
  end
end
let decode_span_v = decode_high_v - decode_low_v
echo "highest node $highest, lowest node $lowest"
print decode_high_v decode_low_v decode_span_v

* decisions of the samples, at the middle of each amplify phase
let half = vecmax(v(vdd))/2
let k = 0
while k < 7
  let at = k*100n + 85n
  meas tran hi_level find v(hi) at=$&at
  meas tran lo_level find v(lo) at=$&at
  let code = (hi_level gt half) - (lo_level gt half)
  echo "sample $&k code $&code"
  let k = k + 1
end
.endc
.end

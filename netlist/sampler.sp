.subckt sampler vin csb cfb x out out_cross mid vrefp vrefn p1 p1_b p1e p1e_b p2 p2_b init init_b vdd vss

* input switches
xsample_s csb gate vin vss sg13_lv_nmos w=28u l=0.13u ng=8 $ 54 ohm at ss_hot with vgs near 0.97 v
xsample_f cfb gate vin vss sg13_lv_nmos w=28u l=0.13u ng=8 $ matches xsample_s

* input bootstrap
* the capacitor is refilled through xcharge, whose gate is the switch gate and whose well is the top plate,
* so no node rises above vin + vdd and no clock multiplier is needed
xboot top bottom cap_cmim w=28u l=28u $ 1.2 pf keeps vgs at 0.9 vdd against the gate load
xcharge top gate vdd top sg13_lv_pmos w=4u l=0.13u ng=2 $ refills the capacitor within p2
xconnect gate hold top top sg13_lv_pmos w=4u l=0.13u ng=2 $ gate rise near 200 ps, slow enough for xanchor to hold the plate
xrelease hold gate top top sg13_lv_pmos w=0.5u l=0.13u $ weak, so xturnon wins at the rising edge
xturnon hold p1 bottom vss sg13_lv_nmos w=1u l=0.13u $ pulls xconnect on
xtrack hold gate bottom vss sg13_lv_nmos w=1u l=0.13u $ holds xconnect at vgs = vdd for any vin
xbottom bottom gate vin vss sg13_lv_nmos w=8u l=0.13u ng=2 $ carries the plate charge from vin
xprotect gate vdd discharge vss sg13_lv_nmos w=8u l=0.13u ng=2 $ keeps vgd of xdischarge below vdd
xdischarge discharge p1_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ holds the off gate against input steps

* input bootstrap plate ground
* the plate is grounded only through a delayed p1_b. at the rising edge it stays at vss while the gate takes
* its charge, so it is not dragged below vss; at the falling edge the gate is low before the plate is pulled
* down, so xbottom does not drag vin and csb with it
xanchor bottom anchor vss vss sg13_lv_nmos w=16u l=0.13u ng=4 $ outruns xconnect while the gate charges
xanchor_delay p1_b anchor vss rhigh w=0.5u l=8u $ about 0.3 ns with the xanchor gate

* early switch
xearly x early_gate out vss sg13_lv_nmos w=11u l=0.13u ng=2 $ 143 ohm at ss_cold, ng=2 keeps the x side small

* early switch copy
* always off, from x to the other side's output and drawn mirrored beside xearly, so that the drain-to-source
* capacitance of xearly cancels in the differential residue
xearly_copy x vss out_cross vss sg13_lv_nmos w=11u l=0.13u ng=2 $ same as xearly

* early gate balance
* the boosted gate takes its charge while out still holds the last residue, and the channel of xearly couples
* that residue into the gate, which then carries it to the next sampling instant. this gate capacitor on the
* other side's output takes the opposite share, so the residue drops out of the differential turn-off charge
xearly_balance out_cross early_gate out_cross vss sg13_lv_nmos w=4.7u l=0.13u ng=1 $ about half of xearly, since x sits at its reset level

* early bootstrap
* the plate is lifted to vrefp, not to out, so the gate level at the sampling instant is the same whatever
* residue out held when p1e rose. xeload shares the boost down to about 0.6 vdd, which puts the gate near
* 1.62 v at ff and 1.32 v
xeboot early_top early_bottom cap_cmim w=14u l=14u $ 0.29 pf, ratio with xeload sets the boost
xeload early_gate early_bottom cap_cmim w=9.3u l=9.3u $ 0.13 pf, holds the gate at most 1.3 v above an out at 0.35 v
xecharge early_top early_gate vdd early_top sg13_lv_pmos w=2u l=0.13u $ refills within p2
xeconnect early_gate early_hold early_top early_top sg13_lv_pmos w=4u l=0.13u $ gate at 90 % within 0.5 ns at ff_cold, 2 ns at ss_cold
xerelease early_hold early_gate early_top early_top sg13_lv_pmos w=0.3u l=0.2u $ weak against xeturnon
xeturnon early_hold p1e early_bottom vss sg13_lv_nmos w=0.5u l=0.13u $ small to limit the p1e kick on early_hold
xetrack early_hold early_gate early_bottom vss sg13_lv_nmos w=1u l=0.13u $ holds xeconnect on for any out
xebottom early_bottom early_gate vrefp vss sg13_lv_nmos w=4u l=0.13u $ carries the plate charge from vrefp
xeprotect early_gate vdd early_discharge vss sg13_lv_nmos w=8u l=0.13u ng=2 $ keeps vgd of xedischarge below vdd
xedischarge early_discharge p1e_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ gate below out + 0.3 v within 0.3 ns at ss

* early bootstrap plate ground
xeanchor early_bottom early_anchor vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ holds the plate while the gate charges
xeanchor_delay p1e_b early_anchor vss rhigh w=0.5u l=8u $ plate released after the gate, so out is not dragged at the sampling instant

* flip switch
xflip cfb flip_gate out vss sg13_lv_nmos w=4u l=0.13u ng=2 $ 560 ohm at ss_cold, half the limit

* flip bootstrap
* same circuit as the early bootstrap, boost 0.8 vdd, because cfb and out differ by up to 0.25 v as p2 closes
xfboot flip_top flip_bottom cap_cmim w=14u l=14u $ 0.3 pf, ratio with xfload sets the boost
xfload flip_gate flip_bottom cap_cmim w=5u l=5u $ fixed load, larger than the gate it drives
xfcharge flip_top flip_gate vdd flip_top sg13_lv_pmos w=1u l=0.13u $ refills within p1
xfconnect flip_gate flip_hold flip_top flip_top sg13_lv_pmos w=2u l=0.13u $ gate rise near 200 ps
xfrelease flip_hold flip_gate flip_top flip_top sg13_lv_pmos w=0.3u l=0.2u $ weak against xfturnon
xfturnon flip_hold p2 flip_bottom vss sg13_lv_nmos w=0.5u l=0.13u $ small to limit the p2 kick on flip_hold
xftrack flip_hold flip_gate flip_bottom vss sg13_lv_nmos w=1u l=0.13u $ holds xfconnect on for any out
xfbottom flip_bottom flip_gate out vss sg13_lv_nmos w=2u l=0.13u $ carries the plate charge from out
xfprotect flip_gate vdd flip_discharge vss sg13_lv_nmos w=2u l=0.13u $ keeps vgd of xfdischarge below vdd
xfdischarge flip_discharge p2_b vss vss sg13_lv_nmos w=2u l=0.13u $ gate fall within 0.5 ns

* flip bootstrap plate ground
xfanchor flip_bottom flip_anchor vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ holds the plate while the gate charges
xfanchor_delay p2_b flip_anchor vss rhigh w=0.5u l=8u $ about 0.3 ns with the xfanchor gate

* init ties
* x goes to the ladder's mid tap. out goes to its own divider between the references, because in init out
* still feeds the plates of the flip and next-stage bootstraps, about 10 ua a side, which dragged the mid
* tap, with 44 kohm behind it, down to 0.26 v
xtie_n x init mid vss sg13_lv_nmos w=1u l=0.13u $ small, only lifts x from vss over the init samples
xtie_p x init_b mid vdd sg13_lv_pmos w=1u l=0.13u $ matches xtie_n
xtie_high tie_high init_b vrefp vdd sg13_lv_pmos w=4u l=0.13u $ 0.85 v of drive at every corner
xtie_low tie_low init vrefn vss sg13_lv_nmos w=2u l=0.13u $ 0.73 v of drive at ss_cold
xtie_rhigh tie_high out vss rppd w=1u l=8u $ 2 kohm, 1 kohm source for out with 0.13 ma from the references in init only
xtie_rlow tie_low out vss rppd w=1u l=8u $ matches xtie_rhigh

* wire loads
* plate-to-substrate loads of the capacitor array are carried here, since the array has no substrate port
xwcsb csb vss cparasitic c=12f $ cs bottom plate and its route
xwcfb cfb vss cparasitic c=12f $ cf bottom plate and its route
xwx x vss cparasitic c=5f $ top plate route to the early switch and the ota
xwgate gate vss cparasitic c=5f
xwtop top vss cparasitic c=10f $ n-well of xcharge, xconnect and xrelease
xwbottom bottom vss cparasitic c=10f $ bottom plate of xboot
xwearly_top early_top vss cparasitic c=5f
xwearly_bottom early_bottom vss cparasitic c=4f
xwflip_top flip_top vss cparasitic c=3f
xwflip_bottom flip_bottom vss cparasitic c=2f
.ends sampler

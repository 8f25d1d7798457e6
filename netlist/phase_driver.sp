.subckt phase_driver p1_in p1e_in p2_in p2e_in latch_in init_in p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b latch init init_b vdd vss
* p1, 180 ff a line
* each complement runs one stage more than its true phase, at a lower fan-out, so that
* both edges land within 20 ps
xa1 p1_n p1_in vdd vss sg13g2_inv_4 $ drives xa2 and xa3
xa2 p1 p1_n vdd vss sg13g2_inv_8 $ 180 ff
xa3 p1_m p1_n vdd vss sg13g2_inv_8 $ drives xa4
xa4 p1_b p1_m vdd vss sg13g2_inv_16 $ 180 ff, matched to xa2 through the extra stage

* p1e, 50 ff a line
xb1 p1e_n p1e_in vdd vss sg13g2_inv_2 $ drives xb2 and xb3
xb2 p1e p1e_n vdd vss sg13g2_inv_4 $ 50 ff, sharp sampling edge
xb3 p1e_m p1e_n vdd vss sg13g2_inv_4 $ drives xb4
xb4 p1e_b p1e_m vdd vss sg13g2_inv_8 $ 50 ff, matched to xb2

* p2, 100 ff a line
xc1 p2_n p2_in vdd vss sg13g2_inv_4 $ drives xc2 and xc3
xc2 p2 p2_n vdd vss sg13g2_inv_8 $ 100 ff
xc3 p2_m p2_n vdd vss sg13g2_inv_8 $ drives xc4
xc4 p2_b p2_m vdd vss sg13g2_inv_16 $ 100 ff, matched to xc2

* p2e, 50 ff a line
xd1 p2e_n p2e_in vdd vss sg13g2_inv_2 $ drives xd2 and xd3
xd2 p2e p2e_n vdd vss sg13g2_inv_4 $ 50 ff
xd3 p2e_m p2e_n vdd vss sg13g2_inv_4 $ drives xd4
xd4 p2e_b p2e_m vdd vss sg13g2_inv_8 $ 50 ff, matched to xd2

* init, 10 ff a line
xe1 init_n init_in vdd vss sg13g2_inv_1 $ drives xe2 and xe3
xe2 init init_n vdd vss sg13g2_inv_1 $ 10 ff
xe3 init_m init_n vdd vss sg13g2_inv_1 $ small, a larger stage overshoots init_m
xe4 init_b init_m vdd vss sg13g2_inv_2 $ 10 ff, matched to xe2

* latch
* the delay is an rc of kit passives between inverters. the kit delay cells and bare
* buffer chains carry their lightly loaded nodes past 1.40 v at ff_cold
xf1 latch_d1 latch_in vdd vss sg13g2_inv_2 $ drives the rc
xr1 latch_d1 latch_rc vss rppd w=0.5u l=10u $ 5 kohm
xk1 latch_rc vss cap_cmim w=7.3u l=7.3u $ 80 ff, sets 0.5 ns from p1e to latch at tt
xf2 latch_d2 latch_rc vdd vss sg13g2_inv_2 $ squares the rc edge
xf3 latch latch_d2 vdd vss sg13g2_buf_8 $ two comparator clocks, about 120 ff

* wire loads
xw_p1 p1 vss cparasitic c=10f $ estimate
xw_p1b p1_b vss cparasitic c=10f $ estimate
xw_p1e p1e vss cparasitic c=5f $ estimate
xw_p1eb p1e_b vss cparasitic c=5f $ estimate
xw_p2 p2 vss cparasitic c=10f $ estimate
xw_p2b p2_b vss cparasitic c=10f $ estimate
xw_p2e p2e vss cparasitic c=5f $ estimate
xw_p2eb p2e_b vss cparasitic c=5f $ estimate
xw_latch latch vss cparasitic c=5f $ estimate
.ends

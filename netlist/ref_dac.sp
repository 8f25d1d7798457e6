.subckt ref_dac csp csn vrefp vrefn hi lo p2 vdd vss
* decision decode
* each gate has two inputs, with p2 on the device next to the output. a middle device in a three-high stack
* left a node that the p2 edges pumped 0.15 v past the supply while the device beside it was on
xd1 zero_level hi lo vdd vss sg13g2_nor2_1 $ neither decision
xd2 neg_level hi lo vdd vss sg13g2_nor2b_1 $ lo and not hi, so the two references are never shorted
xd3 pos_b p2_soft hi vdd vss sg13g2_nand2_1 $ d = +1 in p2
xd4 neg_b p2_soft neg_level vdd vss sg13g2_nand2_1 $ d = -1 in p2
xd5 zero p2_soft zero_level vdd vss sg13g2_and2_1 $ d = 0 in p2

* edge softening
* the decode nodes carry only a few gates, and the sharp edges of p2 and of the comparator latches coupled them
* 0.05 to 0.09 v past the rails through the cells' own gate-drain overlap
xr_p2 p2 p2_soft vss rppd w=0.5u l=12u $ 6 kohm, with xc_p2 an edge near 200 ps
xc_p2 p2_soft vss cap_cmim w=3.65u l=3.65u $ 20 ff, so the decode's own kicks move p2_soft little
xc_hi hi vss cap_cmim w=7.3u l=7.3u $ 80 ff, holds the latch's dip on hi under 20 mv
xc_lo lo vss cap_cmim w=7.3u l=7.3u $ as xc_hi
xc_zero_level zero_level vss cap_cmim w=3.2u l=3.2u $ 15 ff, softens the kick of the hi and lo edges
xc_neg_level neg_level vss cap_cmim w=3.2u l=3.2u $ as xc_zero_level
xc_pos_b pos_b vss cap_cmim w=3.2u l=3.2u $ 15 ff against the miller kick of xg1
xc_neg_b neg_b vss cap_cmim w=3.2u l=3.2u $ 15 ff against the miller kick of xg3
xc_zero zero vss cap_cmim w=3.2u l=3.2u $ 15 ff against the miller kick of xg5

* gate drivers
xg1 pos_n pos_b vdd vss sg13g2_inv_4 $ 200 ff of nmos gate
xg2 pos_p pos_n vdd vss sg13g2_inv_4 $ 60 ff of pmos gate
xg3 neg_n neg_b vdd vss sg13g2_inv_4 $ as xg1
xg4 neg_p neg_n vdd vss sg13g2_inv_4 $ as xg2
xg5 zero_p zero vdd vss sg13g2_inv_4 $ 60 ff of pmos gate, also drives xg6
xg6 zero_n zero_p vdd vss sg13g2_inv_8 $ 300 ff of nmos gate

* d = +1
xn1 csp pos_n vrefp vss sg13_lv_nmos w=20u l=0.5u ng=4 $ long for low threshold, carries the plate through mid-range
xp1 csp pos_p vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ 250 ohm at 0.85 v at ss
xn2 csn pos_n vrefn vss sg13_lv_nmos w=20u l=0.5u ng=4 $ 240 ohm at 0.35 v at ss_hot
xp2 csn pos_p vrefn vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ as xp1, for mid-range

* d = -1
xn3 csp neg_n vrefn vss sg13_lv_nmos w=20u l=0.5u ng=4 $ as xn2
xp3 csp neg_p vrefn vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ as xp2
xn4 csn neg_n vrefp vss sg13_lv_nmos w=20u l=0.5u ng=4 $ as xn1
xp4 csn neg_p vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ as xp1

* d = 0
xn5 csp zero_n csn vss sg13_lv_nmos w=40u l=0.5u ng=8 $ wide and long, 0.48 v of drive at 0.6 v at ss_cold
xp5 csp zero_p csn vdd sg13_lv_pmos w=40u l=0.13u ng=8 $ takes over above 0.62 v, where the nmos body effect bites

* wire loads
xw_csp csp vss cparasitic c=10f $ estimate, route to the plates
xw_csn csn vss cparasitic c=10f $ estimate
xw_pos pos_n vss cparasitic c=5f $ estimate
xw_neg neg_n vss cparasitic c=5f $ estimate
xw_zero zero_n vss cparasitic c=5f $ estimate
.ends

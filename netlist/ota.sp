.subckt ota inp inn outp outn cmc init init_b vdd vss nbias ncas ocas pcas
* input pair and tail
xmt tail nbias vss vss sg13_lv_nmos w=80u l=1u ng=16 $ 16 times the nbias diode
xm1a d1a inp tail vss sg13_lv_nmos w=24u l=0.4u ng=6 $ short and narrow to keep the miller load on x low
xm1b d1b inn tail vss sg13_lv_nmos w=24u l=0.4u ng=6 $ matches xm1a

* telescopic cascodes
xm3a o1a ncas d1a vss sg13_lv_nmos w=24u l=0.8u ng=6 $ longer for output resistance
xm3b o1b ncas d1b vss sg13_lv_nmos w=24u l=0.8u ng=6 $ matches xm3a
xm5a o1a pcas s5a vdd sg13_lv_pmos w=48u l=0.5u ng=12 $ wide for a low source pole
xm5b o1b pcas s5b vdd sg13_lv_pmos w=48u l=0.5u ng=12 $ matches xm5a

* first-stage loads
* each side's load is split between gates on o1a and o1b, so the loads act as current
* sources for the differential signal and as diodes for the common mode of o1
xm7a s5a o1a vdd vdd sg13_lv_pmos w=32u l=0.25u ng=8 $ same length and density as xm9, which then mirrors it
xm7b s5b o1a vdd vdd sg13_lv_pmos w=32u l=0.25u ng=8 $ matches xm7a
xm8a s5a o1b vdd vdd sg13_lv_pmos w=32u l=0.25u ng=8 $ matches xm7a
xm8b s5b o1b vdd vdd sg13_lv_pmos w=32u l=0.25u ng=8 $ matches xm7a

* second stage
xm9a outp o1a s9a vdd sg13_lv_pmos w=150u l=0.25u ng=30 $ short to keep the first-stage load small
xm9b outn o1b s9b vdd sg13_lv_pmos w=150u l=0.25u ng=30 $ matches xm9a
xm13a outp ocas s11a vss sg13_lv_nmos w=120u l=0.5u ng=24 $ wide, holds gain down to 0.35 v out
xm13b outn ocas s11b vss sg13_lv_nmos w=120u l=0.5u ng=24 $ matches xm13a
xm11a s11a nbias s12a vss sg13_lv_nmos w=64u l=1u ng=16 $ fixed two thirds of the sink
xm11b s11b nbias s12b vss sg13_lv_nmos w=64u l=1u ng=16 $ matches xm11a
xm12a s11a cmc s12a vss sg13_lv_nmos w=32u l=1u ng=8 $ common-mode third, steered by the cmfb
xm12b s11b cmc s12b vss sg13_lv_nmos w=32u l=1u ng=8 $ matches xm12a

* init hold-off
* in init the second stage is cut at both ends and o1a is tied to o1b, so the output ties carry no current
* and o1 waits at its working level with no differential gain to rail it; the stage runs again within
* two inverter delays of the fall of init
xh9a s9a halt vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32 $ about 20 ohm, its noise stays under a tenth of xm9's
xh9b s9b halt vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32 $ matches xh9a
xh12a s12a run vss vss sg13_lv_nmos w=40u l=0.13u ng=8 $ about 15 ohm, 3 mV off the sink headroom
xh12b s12b run vss vss sg13_lv_nmos w=40u l=0.13u ng=8 $ matches xh12a
xho1n o1a init o1b vss sg13_lv_nmos w=1u l=0.13u ng=1 $ only has to beat the first-stage output resistance
xho1p o1a init_b o1b vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ matches xho1n

* local drivers, so that init and init_b see one small gate each
xdh1 halt_b init vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdh2 halt_b init vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdh3 halt halt_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ 0.6 pf of switch gate
xdh4 halt halt_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xdr1 run_b init_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdr2 run_b init_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdr3 run run_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ 0.15 pf of switch gate
xdr4 run run_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* miller compensation
xrza outp za vss rppd w=1u l=4u $ about 1 kohm, zero near the output pole
xrzb outn zb vss rppd w=1u l=4u $ matches xrza
xcca o1a za cap_cmim w=28.3u l=28.3u $ 1.2 pF, top plate on the high-impedance node
xccb o1b zb cap_cmim w=28.3u l=28.3u $ matches xcca

* wire loads
xwo1a o1a vss cparasitic c=8f
xwo1b o1b vss cparasitic c=8f
xwouta outp vss cparasitic c=15f
xwoutb outn vss cparasitic c=15f
xwtail tail vss cparasitic c=5f
xwcmc cmc vss cparasitic c=5f
.ends

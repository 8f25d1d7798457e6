.subckt ota inp inn outp outn cmc init init_b vdd vss nbias ncas ocas pcas vrefn
* input pair and tail
xmt tail nbias vss vss sg13_lv_nmos w=360u l=1u ng=72 $ 36 times the nbias diode, about 330 uA
xm1a d1a inp tail vss sg13_lv_nmos w=52u l=0.3u ng=13 $ near weak inversion for gm and tail room, width capped by the miller load on x
xm1b d1b inn tail vss sg13_lv_nmos w=52u l=0.3u ng=13 $ matches xm1a

* keep-alive pair
* off while the input common mode is near 0.6 v; if x collapses toward ground the tail follows these gates at
* vrefn, so the first stage keeps a common-mode current and the second stage can lift the outputs again
xka_a d1a vrefn tail vss sg13_lv_nmos w=12u l=0.3u ng=3 $ a quarter of xm1a, fingers as xm1a
xka_b d1b vrefn tail vss sg13_lv_nmos w=12u l=0.3u ng=3 $ matches xka_a

* cascode gate
* the replica hangs from the tail, so ncas follows the input common mode and the pair's vgs
xmca ncas ncas ncas_rep vss sg13_lv_nmos w=2u l=0.5u ng=1 $ xm3 at its current density
xmcb ncas_rep ncas tail vss sg13_lv_nmos w=1u l=3.3u ng=1 $ in triode, its vds is the pair's vdsat and a margin

* telescopic cascodes
xm3a o1a ncas d1a vss sg13_lv_nmos w=96u l=0.5u ng=24 $ wide for a small vdsat under the 1.08 v stack
xm3b o1b ncas d1b vss sg13_lv_nmos w=96u l=0.5u ng=24 $ matches xm3a
xm5a o1a pcas s5a vdd sg13_lv_pmos w=160u l=0.5u ng=20 $ 1 ua/um, so its vdsat fits beside the loads' under the load vsg at ff and 85 c
xm5b o1b pcas s5b vdd sg13_lv_pmos w=160u l=0.5u ng=20 $ matches xm5a

* first-stage loads
* each side's load is split between gates on o1a and o1b, so the loads act as current
* sources for the differential signal and as diodes for the common mode of o1
xm7a s5a o1a vdd vdd sg13_lv_pmos w=80u l=0.25u ng=20 $ wide, so o1 sits high enough for the nmos stack at ss; xm9 mirrors its density
xm7b s5b o1a vdd vdd sg13_lv_pmos w=80u l=0.25u ng=20 $ matches xm7a
xm8a s5a o1b vdd vdd sg13_lv_pmos w=80u l=0.25u ng=20 $ matches xm7a
xm8b s5b o1b vdd vdd sg13_lv_pmos w=80u l=0.25u ng=20 $ matches xm7a

* second stage
xm9a outp o1a s9a vdd sg13_lv_pmos w=220u l=0.25u ng=44 $ density of xm7, short to keep the first-stage load small
xm9b outn o1b s9b vdd sg13_lv_pmos w=220u l=0.25u ng=44 $ matches xm9a
xm13a outp ocas s11a vss sg13_lv_nmos w=240u l=0.5u ng=48 $ wide, holds gain down to 0.35 v out
xm13b outn ocas s11b vss sg13_lv_nmos w=240u l=0.5u ng=48 $ matches xm13a
* every sink is steered by the cmfb: a fixed part would hold collapsed outputs down
xm12a s11a cmc s12a vss sg13_lv_nmos w=48u l=0.25u ng=12 $ short, so the sense capacitors see little gate
xm12b s11b cmc s12b vss sg13_lv_nmos w=48u l=0.25u ng=12 $ matches xm12a

* init hold-off
* in init the second stage is cut at both ends and o1a is tied to o1b, so the output ties carry no current
* and o1 waits at its working level with no differential gain to rail it; the stage runs again one
* inverter delay after the fall of init
xh9a s9a halt vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32 $ about 20 ohm in series with xm9
xh9b s9b halt vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32 $ matches xh9a
xh12a s12a run vss vss sg13_lv_nmos w=40u l=0.13u ng=8 $ about 15 ohm, a few mv off the sink headroom
xh12b s12b run vss vss sg13_lv_nmos w=40u l=0.13u ng=8 $ matches xh12a
xho1n o1a init o1b vss sg13_lv_nmos w=1u l=0.13u ng=1 $ only has to beat the first-stage output resistance
xho1p o1a init_b o1b vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ matches xho1n

* local drivers
* one stage each, from the opposite port; a two-stage chain stopped the small-signal benches'
* first time step at the cold corners
xdh1 halt init_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ about 0.3 pf of switch gate
xdh2 halt init_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdr1 run init vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ about 0.1 pf of switch gate
xdr2 run init vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* miller compensation
xrza outp za vss rppd w=2u l=4u $ about 0.5 kohm, lead zero near the reset-loop crossing; less peaks the loop and raises the sampled noise
xrzb outn zb vss rppd w=2u l=4u $ matches xrza
xcca o1a za cap_cmim w=38.3u l=38.3u $ 2.2 pf, sets the kT/C-like noise of the first stage; top plate on o1
xccb o1b zb cap_cmim w=38.3u l=38.3u $ matches xcca

* wire loads
xwo1a o1a vss cparasitic c=8f
xwo1b o1b vss cparasitic c=8f
xwouta outp vss cparasitic c=15f
xwoutb outn vss cparasitic c=15f
xwtail tail vss cparasitic c=5f
xwcmc cmc vss cparasitic c=5f
.ends

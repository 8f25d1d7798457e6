.subckt cmfb outp outn cmc vrefp vrefn p1 p1_b p2 p2_b vdd vss cmref init
* sense capacitors
xcmp cmc outp cap_cmim w=8.2u l=8.2u $ 100 fF, four times a refresh capacitor
xcmn cmc outn cap_cmim w=8.2u l=8.2u $ matches xcmp

* set a, refreshed in p1 and applied in p2
xcap bap tap cap_cmim w=4.1u l=4.1u $ 25 fF, a fifth of the error removed per refresh
xcan ban tan cap_cmim w=4.1u l=4.1u $ matches xcap
xn1 tap p1 vrefp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, injection lands on cmc
xp1 tap p1_b vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, cancels part of its charge
xn2 tan p1 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, injection lands on cmc
xp2 tan p1_b vrefn vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, cancels part of its charge
xn3 bap p1 cmref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, injection lands on cmc
xp3 bap p1_b cmref vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, cancels part of its charge
xn4 ban p1 cmref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, injection lands on cmc
xp4 ban p1_b cmref vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, cancels part of its charge
xn5 tap p2 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, injection lands on cmc
xp5 tap p2_b outp vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, cancels part of its charge
xn6 tan p2 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, injection lands on cmc
xp6 tan p2_b outn vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, cancels part of its charge
xn7 bap p2 cmc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, injection lands on cmc
xp7 bap p2_b cmc vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, cancels part of its charge
xn8 ban p2 cmc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, injection lands on cmc
xp8 ban p2_b cmc vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, cancels part of its charge

* set b, refreshed in p2 and applied in p1
xcbp bbp tbp cap_cmim w=4.1u l=4.1u $ matches xcap
xcbn bbn tbn cap_cmim w=4.1u l=4.1u $ matches xcap
xn9 tbp p2 vrefp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, injection lands on cmc
xp9 tbp p2_b vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, cancels part of its charge
xn10 tbn p2 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, injection lands on cmc
xp10 tbn p2_b vrefn vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, cancels part of its charge
xn11 bbp p2 cmref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, injection lands on cmc
xp11 bbp p2_b cmref vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, cancels part of its charge
xn12 bbn p2 cmref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, injection lands on cmc
xp12 bbn p2_b cmref vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, cancels part of its charge
xn13 tbp p1 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, injection lands on cmc
xp13 tbp p1_b outp vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, cancels part of its charge
xn14 tbn p1 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, injection lands on cmc
xp14 tbn p1_b outn vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, cancels part of its charge
xn15 bbp p1 cmc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, injection lands on cmc
xp15 bbp p1_b cmc vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, cancels part of its charge
xn16 bbn p1 cmc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, injection lands on cmc
xp16 bbn p1_b cmc vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, cancels part of its charge

* init hold
* in init only the output ties hold out, and the next stage's plates pull it down at each p2 edge; the sense
* capacitors would carry that dip onto cmc and the a set's bottom plate below ground, so cmc waits at cmref
xhold cmc init cmref vss sg13_lv_nmos w=4u l=0.13u ng=1 $ about 0.5 kohm, a few hundred ps with the cmc node

* wire loads
xwcmc cmc vss cparasitic c=5f
xwbap bap vss cparasitic c=1f
xwban ban vss cparasitic c=1f
xwbbp bbp vss cparasitic c=1f
xwbbn bbn vss cparasitic c=1f
.ends

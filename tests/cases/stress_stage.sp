stress case with early switches and init ties
.subckt side x out gate init mid
xearly x gate out 0 sg13_lv_nmos w=1u l=0.13u
xtie x init mid 0 sg13_lv_nmos w=1u l=0.13u
.ends
.subckt stage outp outn
xp xp outp gate_p init mid side
xn xn outn gate_n init mid side
.ends
xstage outp outn stage
xnext outp outn stage
.end

stress case with the early switches of a flat netlist, named as the extracted core names them
.subckt stage outp outn
xp_xearly xp gate_p outp 0 sg13_lv_nmos w=1u l=0.13u
xp_xtie xp init mid 0 sg13_lv_nmos w=1u l=0.13u
xn_xearly xn gate_n outn 0 sg13_lv_nmos w=1u l=0.13u
xn_xtie xn init mid 0 sg13_lv_nmos w=1u l=0.13u
xp_xnotearly xp gate_p mid 0 sg13_lv_nmos w=1u l=0.13u
.ends
xstage outp outn stage
.end

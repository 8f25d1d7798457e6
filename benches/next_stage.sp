* next stage sampler with half-size capacitors
* its summing nodes return through its early switches to a decoupled 0.6 v tap, where its own amplifier would hold them
xnext_p outp next_csp next_cfp next_xp next_mid next_mid next_mid vrefp vrefn p2 p2_b p2e p2e_b p1 p1_b 0 vdd vdd 0 sampler
xnext_n outn next_csn next_cfn next_xn next_mid next_mid next_mid vrefp vrefn p2 p2_b p2e p2e_b p1 p1_b 0 vdd vdd 0 sampler
xnext_cs_p next_xp next_csp cap_cmim w=14.14u l=14.14u
xnext_cf_p next_xp next_cfp cap_cmim w=14.14u l=14.14u
xnext_cs_n next_xn next_csn cap_cmim w=14.14u l=14.14u
xnext_cf_n next_xn next_cfn cap_cmim w=14.14u l=14.14u
xnext_ladder vrefp vrefn next_hi next_mid next_lo 0 ladder
xnext_hold next_mid 0 cap_cmim w=80u l=80u

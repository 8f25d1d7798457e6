.subckt rovane_core vinp vinn csp csn mid outp outn vrefp vrefn p1 p1_b p1e p1e_b p2 p2_b init init_b fast vdd vss

* sampling network
xsample_p vinp csp cfp xp outp outn mid vrefp vrefn p1 p1_b p1e p1e_b p2 p2_b init init_b vdd vss sampler
xsample_n vinn csn cfn xn outn outp mid vrefp vrefn p1 p1_b p1e p1e_b p2 p2_b init init_b vdd vss sampler
xcaps csp cfp xp csn cfn xn cap_array

* residue amplifier
* xp drives the input that is inverting for outp, so reset and flip-around both close negative loops
xota xn xp outp outn cmc init init_b vdd vss nbias ncas ocas pcas vrefn ota
xcmfb outp outn cmc vrefp vrefn p1 p1_b p2 p2_b vdd vss cmref init cmfb
xbias nbias ncas ocas pcas cmref fast vdd vss bias
.ends rovane_core

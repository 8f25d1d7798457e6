.save v(sigp) v(sign) v(outp) v(outn) v(xstage.p1e) v(p2) v(p2e) v(code_hi) v(code_lo)

.control
run
let vin = v(sigp) - v(sign)
let vres = v(outp) - v(outn)
let p1e = v(xstage.p1e)
let p2 = v(p2)
let p2e = v(p2e)
let hi = v(code_hi)
let lo = v(code_lo)
let cm = (v(outp) + v(outn)) / 2
set wr_singlescale
set wr_vecnames
wrdata stage.txt vin vres p1e p2 p2e hi lo cm
.endc

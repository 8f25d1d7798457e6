.control
* three clocked samples; the small-signal analyses hold the levels of the last one at the end of each phase,
* 0.2 ns before its p1e falls at 248.5 ns and its p2e at 298.5 ns
tran 0.5n 300n
let boot_main_p = v(xcore.xsample_p.top) - v(xcore.xsample_p.bottom)
let boot_main_n = v(xcore.xsample_n.top) - v(xcore.xsample_n.bottom)
let boot_early_p = v(xcore.xsample_p.early_top) - v(xcore.xsample_p.early_bottom)
let boot_early_n = v(xcore.xsample_n.early_top) - v(xcore.xsample_n.early_bottom)
let boot_flip_p = v(xcore.xsample_p.flip_top) - v(xcore.xsample_p.flip_bottom)
let boot_flip_n = v(xcore.xsample_n.flip_top) - v(xcore.xsample_n.flip_bottom)
let boot_next_p = v(xnext_p.top) - v(xnext_p.bottom)
let boot_next_n = v(xnext_n.top) - v(xnext_n.bottom)
let boot_next_early_p = v(xnext_p.early_top) - v(xnext_p.early_bottom)
let boot_next_early_n = v(xnext_n.early_top) - v(xnext_n.early_bottom)
let level_xp = v(xcore.xp)
let level_xn = v(xcore.xn)
let level_cmc = v(xcore.cmc)
let level_outp = v(outp)
let level_outn = v(outn)
let level_vdd = v(vdd)
foreach value boot_main_p boot_main_n boot_early_p boot_early_n level_xp level_xn level_cmc level_outp level_outn level_vdd
  meas tran captured find $value at=248.3n
  set sample_$value = "$&captured"
end
foreach value boot_flip_p boot_flip_n boot_next_p boot_next_n boot_next_early_p boot_next_early_n level_xp level_xn level_cmc level_outp level_outn
  meas tran captured find $value at=298.3n
  set amplify_$value = "$&captured"
end
.endc

.control
* dc state of the amplify phase, at D = 0 with the input at mid-scale
set phase = amplify
alter vlevel_p1 dc = 0
alter vlevel_p1e dc = 0
alter vlevel_p2 dc = 0
alter vlevel_p2e dc = $sample_level_vdd
alter vlevel_latch dc = 0
alter vhold_cmc dc = $amplify_level_cmc
set hold_cmc = $amplify_level_cmc
alter vhold_xp dc = $amplify_level_xp
alter vhold_xn dc = $amplify_level_xn
alter vhold_flip_p dc = $amplify_boot_flip_p
alter vhold_flip_n dc = $amplify_boot_flip_n
alter vhold_next_p dc = $amplify_boot_next_p
alter vhold_next_n dc = $amplify_boot_next_n
alter vhold_next_early_p dc = $amplify_boot_next_early_p
alter vhold_next_early_n dc = $amplify_boot_next_early_n
foreach hold rhold_main_p rhold_main_n rhold_early_p rhold_early_n
  alter $hold = 1e15
end
foreach hold rhold_cmc rhold_xp rhold_xn rhold_flip_p rhold_flip_n rhold_next_p rhold_next_n rhold_next_early_p rhold_next_early_n
  alter $hold = 1
end
set settled_outp = $amplify_level_outp
set settled_outn = $amplify_level_outn
.endc
.include $ROOT/benches/core_op_check.sp

.control
* dc state of the sampling phase
set phase = sample
alter vlevel_p1 dc = $sample_level_vdd
alter vlevel_p1e dc = $sample_level_vdd
alter vlevel_p2 dc = -$sample_level_vdd
alter vlevel_p2e dc = 0
alter vlevel_latch dc = -$sample_level_vdd
alter vhold_cmc dc = $sample_level_cmc
set hold_cmc = $sample_level_cmc
alter vhold_xp dc = $sample_level_xp
alter vhold_xn dc = $sample_level_xn
alter vhold_main_p dc = $sample_boot_main_p
alter vhold_main_n dc = $sample_boot_main_n
alter vhold_early_p dc = $sample_boot_early_p
alter vhold_early_n dc = $sample_boot_early_n
foreach hold rhold_cmc rhold_xp rhold_xn rhold_main_p rhold_main_n rhold_early_p rhold_early_n
  alter $hold = 1
end
foreach hold rhold_flip_p rhold_flip_n rhold_next_p rhold_next_n rhold_next_early_p rhold_next_early_n
  alter $hold = 1e15
end
set settled_outp = $sample_level_outp
set settled_outn = $sample_level_outn
.endc
.include $ROOT/benches/core_op_check.sp

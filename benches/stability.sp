stability: loop gain of the core at the OTA outputs in each phase, differential and common mode
.param tick=2.5n fast=0
.include $ROOT/benches/core_loop.sp
.include $ROOT/benches/core_holds.sp
.tran 0.5n 300n

.include $ROOT/benches/core_settle.sp
.include $ROOT/benches/core_sample.sp
.include $ROOT/benches/loop_gain.sp
.include $ROOT/benches/core_amplify.sp
.include $ROOT/benches/loop_gain.sp
.end

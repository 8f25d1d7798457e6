noise: input-referred noise of the core, an estimate from .noise in each phase, since ngspice has no periodic noise analysis
.param tick=2.5n fast=0
.include $ROOT/benches/core_loop.sp
.include $ROOT/benches/core_holds.sp
.tran 0.5n 300n

* sampled charge on each summing node referred to the input: x less the mean of its two plates, p side less n side
esense_x sense_x 0 xcore.xp xcore.xn 1
esense_s sense_s sense_x csp csn -0.5
esense_f sense sense_s xcore.cfp xcore.cfn -0.5

.include $ROOT/benches/core_settle.sp
.include $ROOT/benches/core_sample.sp
.include $ROOT/benches/noise_analysis.sp
.include $ROOT/benches/core_amplify.sp
.include $ROOT/benches/noise_analysis.sp
.control
let total_uv = sqrt($noise_sample^2 + $noise_amplify^2)
echo "input_noise_uv = $&total_uv"
.endc
.end

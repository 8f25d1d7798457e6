.include $ROOT/benches/cells.sp
.include $ROOT/build/rovane_core_loop.sp
.include $ROOT/benches/states/core.sp

* a 1 Tohm shunt on every node lets the operating point of the transient converge at ss_cold; it is open from 1 kHz up
.option rshunt=1e12
* from the held state the default search for the operating point failed at tt, ss_cold or ff_cold, depending on
* small changes to the settled state, while gmin stepping from the start converged at every corner
.option noopiter

* supply, references and a mid-scale input
* the source resistances are the bench's, so they make no noise
vsupply supply 0 {vdd}
rsupply supply vdd 1 noisy=0
vreference_p reference_p 0 {vrefp}
rreference_p reference_p vrefp 10 noisy=0
vreference_n reference_n 0 {vrefn}
rreference_n reference_n vrefn 10 noisy=0
vinput_p sigp 0 dc {vcm} ac 0
vinput_n sign 0 {vcm}
rinput_p sigp vinp 50 noisy=0
rinput_n sign vinn 50 noisy=0
vfast fast_level 0 {fast}
rfast fast_level fast 50 noisy=0

* phases
* the transient starts 1 ns before the end of amplify, as the settled state does, and clocks the core at 10 MS/s
* with the edges of the phase generator; the operating point takes each waveform at t = 0, so the level sources
* in series turn that into the phase under test for the small-signal analyses
vphase_p1 p1_d p1_level pwl(0 0 {1n+tick} 0 {1.1n+tick} {vdd} {1n+20*tick} {vdd} {1.1n+20*tick} 0 {40*tick} 0) r=0
vphase_p1e p1e_d p1e_level pwl(0 0 1n 0 1.1n {vdd} {1n+19*tick} {vdd} {1.1n+19*tick} 0 {40*tick} 0) r=0
vphase_p2 p2_d p2_level pwl(0 {vdd} 1n {vdd} 1.1n 0 {1n+21*tick} 0 {1.1n+21*tick} {vdd} {40*tick} {vdd}) r=0
vphase_p2e p2e_d p2e_level pwl(0 0 {1n+21*tick} 0 {1.1n+21*tick} {vdd} {1n+39*tick} {vdd} {1.1n+39*tick} 0 {40*tick} 0) r=0
vphase_latch latch_d latch_level pwl(0 {vdd} 1n {vdd} 1.1n 0 {1n+19*tick} 0 {1.1n+19*tick} {vdd} {40*tick} {vdd}) r=0
vphase_init init_d 0 dc 0
vlevel_p1 p1_level 0 dc 0
vlevel_p1e p1e_level 0 dc 0
vlevel_p2 p2_level 0 dc 0
vlevel_p2e p2e_level 0 dc 0
vlevel_latch latch_level 0 dc 0
xdrive p1_d p1e_d p2_d p2e_d latch_d init_d p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b latch init init_b vdd 0 phase_driver

* core, ladder and reference dac at D = 0
xcore vinp vinn csp csn th_mid outp outn vrefp vrefn p1 p1_b p1e p1e_b p2 p2_b init init_b fast vdd 0 rovane_core_loop
xladder vrefp vrefn th_hi th_mid th_lo 0 ladder
xdac csp csn vrefp vrefn code_hi code_lo p2 vdd 0 ref_dac
vcode_hi code_hi 0 0
vcode_lo code_lo 0 0

* loop break at the OTA outputs, for voltage and current injection
vbreak_p xcore.ota_outp outp dc 0 ac 0
vbreak_n xcore.ota_outn outn dc 0 ac 0
ibreak_p 0 outp dc 0 ac 0
ibreak_n 0 outn dc 0 ac 0

.include $ROOT/benches/next_stage.sp

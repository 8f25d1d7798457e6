.subckt rovane_stage vinp vinn vrefp vrefn clk rst_n fast outp outn code_hi code_lo p1 p1_b p2 p2_b p2e p2e_b vdd vss

* core
xcore vinp vinn csp csn th_mid outp outn vrefp vrefn p1 p1_b p1e p1e_b p2 p2_b init init_b fast vdd vss rovane_core

* sub-adc
xladder vrefp vrefn th_hi th_mid th_lo vss ladder
xcompare_hi vinp vinn th_hi th_lo latch code_hi high_b vdd vss comparator
xcompare_lo vinp vinn th_lo th_hi latch low_b code_lo vdd vss comparator
xdac csp csn vrefp vrefn code_hi code_lo p2 vdd vss ref_dac

* phases
xdrive p1_d p1e_d p2_d p2e_d latch_d init_d p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b latch init init_b vdd vss phase_driver

* phase generator
* the testbench defines phase_gen_model, the d_cosim build of the phase generator that it runs
abridge_in [clk rst_n fast] [clk_q rst_n_q fast_q] bridge_in
alogic [clk_q rst_n_q fast_q] [p1_q p1e_q p2_q p2e_q latch_q init_q] phase_gen_model
abridge_out [p1_q p1e_q p2_q p2e_q latch_q init_q] [p1_d p1e_d p2_d p2e_d latch_d init_d] bridge_out
* the input threshold sits at the top of the clock's edge, where its source has a breakpoint, so that the analog
* time step cannot move an edge of the logic
.model bridge_in adc_bridge(in_low={0.98*vdd} in_high={0.98*vdd} rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.ends rovane_stage

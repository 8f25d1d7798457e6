Design review
=============

Two readings of the plan, by readers who had no part in it and worked from the specification and the plan
alone, found the cases below before design (R1 to R11) and after the first plan was fixed (S1 to S3). Each
row is a case that held for the plan, with its severity, the fix that the design carries and the bench or
run that covers it in this project. A bench named here runs at all four corners in CI unless its row in the
specification names fewer. The later sections hold the review of the first cut (C1 to C12), of the changed
plan (D1 to D5), of the fix for the collapsed state (K1, K2, L1 to L3), of the drawn core (E1 to E5), the
gain with a held input (H1) and the review of its fix (F1 to F10).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Nothing connected Cf to the output in amplify, so the OTA had no feedback in p2 and both outputs
       railed.
     - high
     - The sampler carries a bootstrapped flip switch from cfb to out on p2.
     - ramp at tt (function_typical); stability, dm_pm_amplify_deg; sampler_ron block bench for the flip
       switch at ss_cold
   * - R2
     - A switch driven from VDD barely conducts at 0.6 V at 1.08 V and -20 C, which puts a 30 to 60 MHz pole
       inside the unity-gain reset loop.
     - high
     - The early switch is a small NMOS with its own bootstrap, whose plate is lifted from vrefp and whose
       boost is shared down to about 0.6 VDD. p1e rises in the gap after p2, so it closes on at most the
       residue.
     - stability, dm_pm_sample_deg; sampler_ron block bench at ss_cold and ff_cold; stress
   * - R3
     - The gain budget had no margin and left out the input pair's Miller capacitance at x.
     - high
     - The OTA has a telescopic first stage for at least 74 dB, and the static error is budgeted at 0.05%
       with the Miller term counted in beta.
     - gain at every corner and stability, whose amplify loop carries the Miller term; no kept bench prints
       the input capacitance at x
   * - R4
     - CI would have taken about 90 minutes on 8 cores and over 5 hours on 2.
     - high
     - Four corners, settled starts, short sample counts and tolerances chosen by comparison with tighter
       runs. The times are recorded in the README.
     - the benchmark table of the README
   * - R5
     - The clock multiplier of the original lifts the charging device's gate to about 1.9 VDD, overstressing
       it, most of all in the first cycle after power-up.
     - high
     - The bootstrap capacitor is refilled through a PMOS whose gate is the switch gate and whose n-well is
       the capacitor's top plate, with no clock multiplier.
     - stress, through a supply ramp with +FS held, init, steps and a sine; sampler_stress block bench
   * - R6
     - The unity-gain reset has a second stable state with x = out = 0 V at power-up.
     - high
     - While init is high, p1e stays low and each x is tied to the ladder's 0.6 V tap during p1.
     - startup at every corner, from a supply ramp at 0 V through init to converting samples
   * - R7
     - Comparator kickback moves a 23 kohm ladder tap by 30 to 50 mV.
     - medium
     - Each tap is decoupled by about 2 pF of cap_cmim.
     - comparator, which prints the worst tap kickback
   * - R8
     - Capacitance from x to out joins Cf in amplify, 0.17% of gain for each fF.
     - medium
     - The early switch is kept small, and the drawn core mirrors its off copy beside it and runs a vss
       track between x and the output tracks in each sampler. The extracted net coupling is 0.0035 fF a
       side (2.2263 fF to the own output, 2.2228 fF to the other).
     - gain on the schematic; core_coupling in the core's configuration, with the x_shield_removed fault
   * - R9
     - Small-signal benches had no valid operating point, since x, cmc and the bootstrap capacitors float in
       DC.
     - medium
     - The small-signal benches run a settled transient first and hold each floating node at the level that
       it leaves, through noiseless resistors, then compare the operating point with the transient.
     - stability and noise, which print op_error and stop on more than 5 mV
   * - R10
     - At 20 MS/s the residue has 20 ns, too little at beta f_u of 45 MHz.
     - low
     - The fast input raises the bias currents.
     - step20 is not written yet (listed in signoff/pending)
   * - R11
     - d_cosim draws no supply current, so the power figure leaves out the logic.
     - low
     - The logic's share waits for the gate netlist.
     - listed in signoff/pending
   * - S1
     - With rst_n low the phases stop, so the CMFB gets no refresh through reset, and two samples of init
       after release did not bring the common mode back before the first p1e.
     - high
     - init lasts 16 samples after rst_n rises, with every phase but p1e running. The startup bench releases
       rst_n and ends start_us at the first sample from which every later one converts within 1 mV.
     - startup at every corner
   * - S2
     - No row checked the residue at D = 0 or near mid-scale, where the reference short and the flip switch
       are weakest.
     - high
     - The step bench follows its full-scale steps with samples at +-120 mV (D = 0) and +-250 mV (both
       outputs at 0.6 V).
     - step at every corner
   * - S3
     - OTA offset rails the outputs while x is tied in init, so the first p1e closed on more than the
       residue and overstressed the early switch.
     - high
     - Init now holds the OTA's second stage off and ties each x and each out near 0.6 V for its whole
       length, and cmc waits at cmref (C2, D1 below). The earlier fix, an x tie during p1 alone, left the
       outputs railed in the p1 phases of init.
     - stress at every corner, whose power-up part runs init with 10 mV of offset of each sign

Review of the first cut
-----------------------

The first cut of the whole stage at typical was read as at a design review, with its waveforms at tt, ss_cold
and 85 C, its measurement code and runs inside the specification's ranges that CI does not make.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - ff at 1.08 V and 85 C, started from the typical state, held x at -0.15 V and both outputs under 12 mV
       for every sample, and only a reset left that state. The recovery bench then found it at every corner
       from 0 V (176.6 mV of residue error).
     - high
     - A keep-alive pair on the OTA's tail with its gates at vrefn, and every second-stage sink steered by
       the CMFB, so collapsed outputs turn every sink off while the first stage keeps a common-mode
       current. Reviewed before it was built (K1, K2, L1 to L3 below).
     - recovery, a row of the project's own, at every corner from 0 V and from VDD; the crossing run at ff,
       1.08 V and 85 C
   * - C2
     - With x tied and p1e open in init, the OTA ran open loop, its offset railed the outputs and the CMFB's
       refresh plates reached 1.55 V at ff_cold.
     - high
     - Init lasts whole samples. While it is high the OTA's second stage is cut at both ends, each x is
       tied to mid, each out is tied through 1 kohm to a switched divider of the references, and cmc waits
       at cmref.
     - stress at every corner, with 10 mV of OTA offset of each sign, printing both outputs at each end of
       init
   * - C3
     - The small-signal benches took their state from a phase held for 145 ns, which collapses at 85 C;
       the amplify noise at 85 C came from a dead stage.
     - high
     - The core is clocked for three samples from its point's settled state, and each phase holds the
       levels of x, out, cmc and the bootstrap capacitors from 0.2 ns before p1e or p2e falls. The deck
       prints those levels and fails beyond 50 mV.
     - noise at 27 and 85 C; stability at every corner
   * - C4
     - Margin was printed as 180 deg plus the phase at unity, so a loop of the wrong sign read 270 deg.
     - medium
     - Stability fails when the loop phase at 1 kHz is more than 60 deg from zero or the margin lies
       outside 0 to 180 deg.
     - stability; a test deck with an ideal one-pole loop of each sign (make test)
   * - C5
     - Benches at the ss corners started from the typical state were judged while the output common mode
       still moved by 60 mV.
     - medium
     - A settled state for each point, and every transient post fails unless the output common mode moved
       under 2 mV between its last two warm-up samples; the drift over the judged samples is printed.
     - ramp, step, gain, sfdr, power, startup and recovery
   * - C6
     - The NMOS cascode and sinks had 11 to 25 mV of VDS - VDSsat at ss_cold.
     - medium
     - ncas comes from a replica of the cascode standing on the tail, the tail density is halved and the
       loads are wider. The least room is 59.8 mV at tt and 51.2 mV at ff_cold, but 34.2 mV at ss_cold and
       24.3 mV at ss_hot, short of the 50 mV aim; still open.
     - benches/blocks/ota_headroom.sp with blocksim at each corner (run before the collapse fix)
   * - C7
     - The CM loop had 12.5 dB of gain and the output common mode crept 13 mV over the last 15 ns of p2.
     - medium
     - Short steered sinks carrying the whole sink current, so the sense capacitors drive little gate. The
       common mode moves 0.6 mV over the last 5 ns of p2 at tt. The dip at the start of p2 is as before,
       since it is charge from the p2 switches and faster than the loop. The switched-capacitor refresh
       still brings the common mode back over several samples at ss, so the 2 mV guard of C5 rejects
       recovery from 0 V at ss_cold and startup at ss_hot. Refresh capacitors of 50 fF in place of 25 fF
       brought recovery at ss_cold under the guard (1.95 mV) but left startup at ss_hot at 2.01 mV, and
       75 fF gave 2.74 mV, since each refresh then kicks cmref harder; neither was kept, and the case is
       still open.
     - step prints cm_tail_mv; stability prints the CM loop gain
   * - C8
     - Decode cells of the reference DAC reached 1.45 to 1.47 V from gate to drain at 1.32 V.
     - medium
     - The three-input decode cells trapped stack nodes that the p2 edges pumped past the supply. The
       decode uses two-input cells with p2 next to the output, p2 is softened by 6 kohm and 20 fF, and the
       decision and decode nodes are loaded.
     - stress at every corner; benches/blocks/ref_dac_stress.sp
   * - C9
     - Sampled noise read 245 uVrms against the specification's 200.
     - high
     - Miller capacitance 2.2 pF and a 330 uA tail: 199.1 uVrms at 27 C and 221.3 uVrms at 85 C. Still
       missed at 85 C; listed in signoff/pending with its attempts.
     - noise at 27 and 85 C
   * - C10
     - The tests passed with the worst picks reversed, the input read at the wrong edge and the Nyquist spur
       left out.
     - medium
     - Tests call the functions that print each figure, with unequal values in both orders, an input that
       changes after sampling, a spur at Nyquist, and missing or garbled inputs.
     - make test
   * - C11
     - The start-up figure was the release time plus 16 samples at every corner.
     - low
     - The figure counts from the supply reaching its level to the latest of the bias current within 1%,
       the output common mode within 5 mV and the first of the samples that all convert; the bench runs to
       5.2 us.
     - startup at every corner
   * - C12
     - The missed stretch row had no pending row, CI fell back to pip for numpy, the benchmark counted
       failed runs and the README miscounted runs.
     - low
     - As stated.
     - CI on a clean clone

Review of the plan change
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - Init as first written left the OTA open loop, since Cf blocks DC.
     - high
     - The second stage is held off in init (see C2).
     - stress, outputs at each end of init
   * - D2
     - The first p1e after init could close on a large difference between x and out.
     - high
     - Init falls on tick N - 1 of its last sample, together with the first p1e, never with p1.
     - stress through power-up, init, four samples and a reset in mid-amplify followed by a second init
   * - D3
     - On paper the early switch's gate reaches 1.40 V from x at ff.
     - low
     - No change; its peaks are printed apart.
     - stress prints the early switch's gate to x and to out
   * - D4
     - The early switch alone would give about 0.4 fF from x to out.
     - high
     - An always-off copy of the early switch runs from each x to the other side's output, drawn beside it.
     - core_coupling on the extracted core; the x_shield_removed fault moves it to 0.40 fF
   * - D5
     - Settled states chosen by file age or by corner name could be stale or foreign.
     - medium
     - One state for each point, stamped with a hash of the netlists and the point; a post script rejects
       a state of another point or an older netlist, and make test rejects a stale state.
     - make test; the post of every settled bench

Review of the fix for the collapsed state
-----------------------------------------

The fix for C1 was given twice to a reader who had no part in it, with the specification and the written
change.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - K1
     - A keep-alive pair alone does not leave the state: with its gates at 0.35 V the tail rises only 3 to
       30 mV, the tail source is in triode, and the first stage keeps 6% (ss_cold) to 32% (ff, 1.08 V,
       85 C) of its current against two thirds of the sinks fixed.
     - high
     - Every sink is steered by the CMFB, so collapsed outputs turn them all off.
     - recovery from 0 V at every corner
   * - K2
     - The keep-alive current grows as the input common mode falls: 4% of the tail at 0.45 V at ff, 1.08 V,
       85 C.
     - low
     - None needed: the input common mode stays near 0.6 V in both phases, where the pair carries 0.14% at
       that crossing and 2 nA at ss_cold.
     - step and gain at the crossings (make crossings)
   * - L1
     - Moving all sinks to cmc at 1 um length would put about 2 pF of gate on cmc, cut the sense divider
       from 0.22 to 0.09 and let a 10 to 50 mV error on cmc collapse the stage for several samples.
     - high
     - The steered sinks are 48 um by 0.25 um, about a quarter of that gate area.
     - recovery; stability prints the CM loop gain
   * - L2
     - Stability from a state of the former netlists measured a collapsed stage and its operating-point
       check passed.
     - medium
     - States by point with stamps (D5) and the level check of C3.
     - make test; stability
   * - L3
     - The written change claimed three times the CM loop gain; the divider loss keeps it near the old
       value.
     - low
     - The claim is not made.
     - stability

Drawn core
----------

Cases found while the core was drawn and extracted, with the extracted figures of signoff/rovane_core.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - Top plates joined on TopMetal1 buses between the rows of the array coupled xp 15 fF more to csp than
       to cfp, about 2.5% of the Cs to Cf ratio.
     - high
     - The top plates are joined on TopMetal2 lanes over the plates, with the trunks inside the outer
       columns and a cf strip under each exit. The net imbalance, (C(x, cs) - C(x, cs of the other side)) -
       (C(x, cf) - C(x, cf of the other side)), is 0.36 fF on xp and 0.59 fF on xn, 0.06% and 0.10% of
       600 fF.
     - core_gain_error on the extracted core at every corner
   * - E2
     - The extraction's wire loads are far above the schematic's estimates: 113 fF on each first-stage
       output of the OTA against 8, 120 fF on each output against 15, 134 fF on the tail against 5.
     - medium
     - None in the schematic yet; the core's own rows run extracted, and the stage benches run on the
       extracted core outside CI (make extracted), as listed in signoff/pending.
     - core_step and core_gain at every corner; make extracted at tt
   * - E3
     - Each summing node couples 2.2 fF to its own output inside the sampler, where the early switch's
       output stubs cross x.
     - high
     - The off copy of the early switch crosses x the same way towards the other output, and a vss track
       lies between x and the output tracks; net 0.0035 fF a side.
     - core_coupling; the x_shield_removed fault
   * - E4
     - On the extracted core at tt the init line, 145 fF of wiring beside p2_b (38 fF) and init_b (46 fF) and
       driven by an inv_1, fell 0.2 V below ground at each fall of p2_b: 1.406 V from gate to source on the
       OTA's init inverter, against 1.40 V, and 1.552 V at ff_cold.
     - high
     - Open. A stronger init driver, wider spacing of init and init_b in the clock bus, and both together
       were run. The spacing alone left 1.462 V at ff_cold, and the stronger driver, which with the
       spacing gave 1.390 V, stopped the schematic's small-signal runs at their first time step, so none
       is kept; listed in signoff/pending.
     - make extracted (stress at tt); scripts/extracted_stage.py --corner ff_cold --bench stress
   * - E5
     - Two corners of the core's own rows give no figure: core_step at ff_cold stops at 1.348 us with a time
       step too small, and core_gain at ss_cold is rejected by its 2 mV common-mode guard (2.49 mV).
     - medium
     - Since the change of H1 both corners give figures (core_step 0.0518 mV at ff_cold, core_gain
       0.02799 % at ss_cold); no change was aimed at this case.
     - signoff/rovane_core.toml in CI

Held input
----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - H1
     - Held DC input, ff, 85 C: 0.128 % gain error. The early gate kept the last residue, and xm5 left
       saturation.
     - high
     - Plate from vrefp, a balance gate to the other output, xm5 160 um, xrpc 27 um.
     - gain; gain_error_hot

Review of the held-input fix
----------------------------

The fix of H1 changes the plan's early bootstrap, so it was given to one fresh reader with the specification,
the plan, the changed netlists and layout scripts and the design failure notes. The reader ran one block deck
of its own, with the outputs driven to fixed levels, at ff_cold and ss_cold; figures marked "reader" come
from it, the others from the runs named. All are schematic figures unless a row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - With both outputs at 0 V when p1e rises, the early gate still sits near vrefp plus the boost: 1.603 V
       from gate to out and to x on xearly and 1.611 V on xearly_balance at ff_cold, 1.480 V at ss_cold
       (reader). A design run of the recovery start from 0 V reads 1.59 V at ff_cold.
     - high
     - Open, listed in signoff/pending. A plate lifted from out with a 2.45 um cap_cmim from the gate to the
       other output held 1.15 V in the same recovery deck and kept the carry-over within 0.012 % of the
       residue step at tt, ss_cold and ff at 85 C in design runs; it is not drawn yet.
     - none in CI; the stress bench powers up through init, where the early gate reaches 1.27 V from x at
       ff_cold
   * - F2
     - With x and out both at 0.85 V the early switch reads 1140 ohm at ss_cold (reader).
     - low
     - None. In reset x sits near 0.6 V and the switch conducts from there; the case does not arise.
     - step and gain at ss_cold; sampler_ron block bench
   * - F3
     - The two early bootstraps draw 211 fC from vrefp as p1e rises (7.9 mV dip behind 10 ohm) and 33 fC as
       it falls (5.7 mV) at ff_cold (reader). A following stage that shares vrefp reads its residue at that
       fall.
     - medium
     - Open, listed with F1, whose out-lifted plate draws nothing from vrefp.
     - reader's deck only
   * - F4
     - xm5 still reads 26 mV into triode by the kit's VDSsat at ff, 1.32 V, 85 C, and the sink cascode xm13
       is unchanged.
     - medium
     - None further. The amplify loop gain there is 70.9 dB, near 79 dB of OTA gain at the common mode,
       and the held gain is judged at both hot fast corners, extracted at 1.32 V as well.
     - gain_error_hot; scripts/extracted_stage.py --config signoff/rovane_hot.toml --corner ff_hot
   * - F5
     - The wider cascode adds capacitance on s5 and o1, and neither noise nor the margins had been run.
     - medium
     - Run. The margins hold; noise at 27 C moved from 199.1 to 200.3 uVrms, over the limit, listed.
     - noise; stability
   * - F6
     - An output below about 0.23 V during p1e would put the early gate more than 1.40 V above it, an input
       about 25 % over full scale (reader's estimate, not run).
     - low
     - None; outside the specified input range, and the fix of F1 removes it.
     - none
   * - F7
     - pcas is set by the drop of a rhigh resistor carrying the constant-gm current, and each um of xrpc moves
       the cascode's room by about 7 mV.
     - low
     - None. The hot fast corners run with the kit's bcs resistors.
     - gain_error_hot
   * - F8
     - xearly_balance was sized at ff, 1.32 V, 85 C only, and is drawn at the end of row 1, not beside
       xearly.
     - low
     - None needed so far. The first sample of each held level differs from the later two by at most 6 uV at
       all four CI corners.
     - gain at every corner
   * - F9
     - With out at VDD the early gate is only 0.33 V above out at ff_cold (reader), so the CMFB alone must
       bring out down.
     - low
     - None; recovery from VDD is judged at every corner.
     - recovery
   * - F10
     - R2, three netlist comments and signoff/pending described the circuit before the change.
     - low
     - Corrected.
     - none

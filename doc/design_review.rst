Design review
=============

Two readings of the plan, by readers who had no part in it and worked from the specification and the plan
alone, found the cases below before design (R1 to R11) and after the first plan was fixed (S1 to S3). Each
row is a case that held for the plan, with its severity, the fix that the design carries and the bench or
run that covers it in this project. A bench named here runs at all four corners in CI unless its row in the
specification names fewer. The later sections hold the review of the first cut (C1 to C12), of the changed
plan (D1 to D5) and of the fix for the collapsed state (K1, K2, L1 to L3).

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
     - The early switch is a small NMOS with its own bootstrap referenced to out, its boost set by charge
       sharing to about 0.87 VDD. p1e rises in the gap after p2, so it closes on at most the residue.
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
     - The early switch is kept small. The layout that holds C(x, out) to 0.2 fF is not drawn yet.
     - gain on the schematic; the extracted check waits for the layout (listed in signoff/pending)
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

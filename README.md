# Rovane

Rovane is the front stage of a 10-bit, 10 MS/s pipeline ADC on IHP SG13G2 at 1.2 V. It samples a 1.0 Vpp
differential input with constant-VGS bootstrapped switches and bottom-plate sampling, resolves it to 1.5 bits
with two StrongARM comparators at +125 mV and -125 mV, and amplifies the residue by two in a flip-around MDAC
with a two-stage Miller OTA and a switched-capacitor CMFB. A synchronous phase generator in SystemVerilog
makes the non-overlapping phases, with an early phase for bottom-plate sampling.

```
             +---------------------------- rovane_core ----------------------------+
 vinp ---+---| sampler p --- Cs, Cf ---+                                           |
         |   |   (bootstrapped switch,  |--- xp ---+                               |
         |   |    early switch x-out,   |          |   +-----+                     |--- outp
         |   |    flip switch, x tie)   |          +---|-    |                     |
 vinn ---+---| sampler n --- Cs, Cf ---+--- xn ------|+ OTA |=== CMFB             |--- outn
         |   |                                         +-----+    bias             |
         |   +----------- csp, csn --------------------------------+---------------+
         |                    |                                    | mid
         |                 ref_dac <--- hi, lo ---+              ladder --- vrefp, vrefn
         +------> comparator +125 mV, comparator -125 mV <-- th_hi, th_lo
 clk, rst_n, fast --> phase_gen (d_cosim) --> phase_driver --> p1 p1e p2 p2e latch init
```

## Results

Every row of the specification, with its limit and its worst figure at each corner. All figures come from
the schematic with estimated wire loads, since no block is drawn yet, and from `.ci/run` on a clean clone
of commit 8c1a94e. A threshold row gives the mean less and plus three sigma of 30 mismatch samples, and so does
the capacitor row. The noise row runs at tt only, where it reads 245.3 uVrms at 27 C and 227.2 uVrms at
85 C. It is an estimate from .noise in each phase, since ngspice has no periodic noise analysis. Rows that
miss, and rows and parts not built yet, stand in signoff/pending with their reasons.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
| --- | --- | --- | --- | --- | --- | --- |
| function_typical | at most 1 mV | 0.2389 |  |  |  | met |
| function_corners | at most 0 | 0 | 0 | 0 | 0 | met |
| residue_error | at most 1 mV | 0.1976 | 0.1304 | 0.1731 | 0.3171 | met |
| gain_error | at most 0.1 % | 0.0238 | 0.0222 | 0.03549 | 0.0239 | met |
| sfdr | at least 64 dB | 89.74 | 92.27 | 87.08 | 88.2 | met |
| noise | at most 200 uVrms | 245.3 |  |  |  | missed |
| gate_stress | at most 1.4 V | 1.417 | 1.302 | 1.272 | 1.554 | missed |
| threshold_high | at least -60 and at most 60 mV | -24.8 to 29.1 | -27.3 to 31 |  |  | met |
| threshold_low | at least -60 and at most 60 mV | -28.4 to 21.7 | -29.3 to 23.3 |  |  | met |
| power | at most 3 mW | 0.7576 |  |  |  | met |
| dm_margin_sample | at least 55 deg | 71.96 | 72.9 | 74.11 | 68.16 | met |
| dm_margin_amplify | at least 55 deg | 87.26 | 86.02 | 86.3 | 87.47 | met |
| cm_margin_sample | at least 45 deg | 105.9 | 105.8 | 109.9 | 105.2 | met |
| cm_margin_amplify | at least 45 deg | 105.8 | 106 | 108.8 | 105.2 | met |
| startup | at most 5 us | 2.195 | 2.195 | 2.195 | 2.195 | met |
| model_agreement | at most 0.5 mVrms |  |  |  |  | not built |
| logic_bench | at most 0 |  |  |  |  | not built |
| logic_reset | at most 0 |  |  |  |  | not built |
| logic_setup | at least 0 ns |  |  |  |  | not built |
| logic_hold | at least 0 ns |  |  |  |  | not built |
| logic_route | at most 0 |  |  |  |  | not built |
| cap_ratio_mismatch | at least -0.1 and at most 0.1 % (stretch) | -0.235 to 0.228 |  |  |  | missed |
| residue_error_20msps | at most 1 mV (stretch) |  |  |  |  | not built |
| pipeline_sndr | at least 58 dB (stretch) |  |  |  |  | not built |

The start-up time is the same at every corner because the stage converts from its first sample after the
16 init samples. The phase generator runs as RTL through d_cosim, which draws no supply current, so the power
figure leaves out the logic.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, which judges every row of the
specification over the corners. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, which is where this first cut stands.

## Set-up

Two commands do the set-up. The first runs the stage on a full-scale ramp at the typical corner and prints
each sample's input, residue, code and error. The second builds everything and passes the tests.

    make ramp
    make test

`make bench BENCH=step CORNER=ss_hot` runs one bench at one corner, and `make signoff` runs the whole
sign-off. The transient benches start from a settled state of their own point (corner, supply, temperature
and mode) in benches/states/, and the small-signal benches from the core state of the same point. `make
settle` writes them (about 6 minutes on 8 cores), and must run again after a change to a netlist or to the
phase generator. Each state carries a stamp of the netlists and of its point, `make test` fails on a stale
state, and the post of every settled bench rejects a state whose stamp is not that of its own run. CI runs
`.ci/run`, which installs what it uses, builds from source, runs `make test`, runs `signoff run` on each
configuration in signoff/ and prints signoff/pending.

Two longer runs stay outside CI. `make crossings` runs step, gain and stress at the crossings of the
specification's ranges, and recovery at ff, 1.08 V and 85 C, each from a settled state of its own, into
build/crossings/results.md. `make mismatch` runs the step bench at tt over ten fixed-seed mismatch samples
into build/mismatch/results.md.

## Layout of the repository

| folder | contents |
| --- | --- |
| netlist/ | one hand-written SPICE subcircuit for each block, and the levels rovane_core and rovane_stage |
| rtl/ | the phase generator in SystemVerilog |
| benches/ | the ngspice testbenches of the specification's rows; benches/states/ holds the settled states, written by scripts/settle.py; benches/blocks/ holds block-level benches |
| measure/ | post-processing of the benches (residue and codes, held-sample spectrum, gain, stress search, start-up, recovery, common-mode settling, settled-state stamps) |
| layout/ | the measurement of the latch-up tie distance and the wide-metal spacing rules on a GDS |
| scripts/ | blocksim (one deck at one corner, crossings included), settle, loop_core, crossings, mismatch, benchmark |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the post-processing and scripts, with their cases; tests/faults/ holds the planted faults |
| doc/ | the design review and the notes on design failures |

## Benchmark

CPU time of each bench at tt, from one run of `scripts/benchmark.sh tt` on an 8-core machine, with the
schematic. It ran before the last changes to the ladder and the small-signal benches, which move these times
little. The comparator and caps benches ran two mismatch samples, and the noise bench runs both of its
temperatures.

| bench | CPU s at tt | runs in CI |
| --- | --- | --- |
| ramp | 214 | 4 |
| step | 92 | 4 |
| gain | 81 | 4 |
| sfdr | 613 | 4 |
| stress | 258 | 4 |
| startup | 239 | 4 |
| stability | 17 | 4 |
| power | 38 | 1 |
| noise | 27 | 1 |
| comparator | 56 (two samples) | 60 samples |
| caps | 2 (two samples) | 30 samples |

The whole-stage benches take 8 to 10 s of CPU for each sample at 10 MS/s, most of it in the kit's PSP
models of about 360 transistors. The plan's aim of 90 s for a whole-stage bench at one corner is met by gain,
missed narrowly by step (9 samples) and missed by ramp (25 samples), startup and stress (29 samples each)
and sfdr (68 samples).

The CI run of commit 8c1a94e took 1123 s on 8 cores, with 7420 s of user and 46 s of system CPU time
(124 CPU-minutes, inside the plan's 160). A run with `-j 2` was not timed. From the CPU total it would take
about an hour.

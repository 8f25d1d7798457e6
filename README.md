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

Every row of the specification, with its limit and its worst figure at each corner. The stage's figures
come from the schematic with estimated wire loads; the drawn core is simulated extracted in its own
configuration (see Layout below), and `make extracted` runs the stage benches on it outside CI (see Stage
benches on the extracted core). They come from `signoff run signoff/rovane.toml` on commit 40db682, whose
netlists differ from this commit's in comments only, except the four margin rows and noise, which come
from `signoff sim` of this commit's benches, since the small-signal benches changed after that run. A
threshold row gives the mean less and plus three sigma of 30 mismatch samples. The gain bench holds each DC
input for three samples at 10 MS/s and judges the later two (DC input held, 10 MS/s). The noise row is an
estimate from .noise in each phase, since ngspice has no periodic noise analysis: 200.32 uVrms at tt and
27 C (160.23 sampling, 120.23 amplify), 222.75 uVrms at 85 C (177.48 and 134.60).
"not judged" marks a run whose post rejected it because the output common mode still moved more than 2 mV
before the judged samples; its figure is given beside. Rows that miss, and rows and parts not built yet,
stand in signoff/pending with their reasons.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
| --- | --- | --- | --- | --- | --- | --- |
| function_typical | at most 1 mV | 0.1848 |  |  |  | met |
| function_corners | at most 0 | 0 | 0 | 0 | 0 | met |
| residue_error | at most 1 mV | 0.1158 | 0.0831 | 0.1069 | 0.1379 | met |
| gain_error (DC input held, 10 MS/s) | at most 0.1 % | 0.02339 | 0.01997 | 0.038 | 0.01825 | met; 0.05349 and 0.06327 at ff and 85 C (Crossings) |
| sfdr | at least 64 dB | 83.07 | 85.2 | 81.33 | 83.28 | met |
| noise | at most 200 uVrms | 222.8 |  |  |  | missed at 27 C and 85 C |
| gate_stress | at most 1.4 V | 1.254 | 1.242 | 1.181 | 1.385 | met on the schematic; 1.405 at tt on the extracted core, listed |
| threshold_high | at least -60 and at most 60 mV | -24.8 to 29.1 | -27.3 to 31 |  |  | met |
| threshold_low | at least -60 and at most 60 mV | -28.4 to 21.7 | -29.3 to 23.3 |  |  | met |
| power | at most 3 mW | 1.082 |  |  |  | met |
| dm_margin_sample | at least 55 deg | 61.76 | 61.16 | 61.42 | 60.5 | met |
| dm_margin_amplify | at least 55 deg | 80.39 | 78.27 | 78.36 | 81.69 | met |
| cm_margin_sample | at least 45 deg | 109.3 | 105.2 | 109.9 | 107.7 | met |
| cm_margin_amplify | at least 45 deg | 113.6 | 109.1 | 113.4 | 112.7 | met |
| startup | at most 5 us | 2.696 | 2.796 | 2.696 not judged | 2.796 | listed |
| recovery (own row) | at most 1 mV | 0.1026 | 0.0855 not judged (0.0854 from VDD) | 0.1187 | 0.1144 | listed |
| model_agreement | at most 0.5 mVrms |  |  |  |  | not built |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_route | as locked |  |  |  |  | not built |
| cap_ratio_mismatch | at least -0.1 and at most 0.1 % (stretch) | -0.235 to 0.228 |  |  |  | missed |
| residue_error_20msps | at most 1 mV (stretch) |  |  |  |  | not built |
| pipeline_sndr | at least 58 dB (stretch) |  |  |  |  | not built |

The recovery row starts the clocked stage with rst_n high from x and out at 0 V and at VDD; the table gives
the worse of the two. The phase generator runs as RTL through d_cosim, which draws no supply current, so the
power figure leaves out the logic.

### Crossings

From `make crossings` with this commit's netlists, on the schematic, each crossing from a settled state of its
own. The gain bench holds each DC input for three samples at 10 MS/s; the two ff crossings at 85 C are also
judged in signoff/rovane_hot.toml, with the same figures.

| crossing | step residue error (mV) | gain error, DC input held, 10 MS/s (%) | peak gate voltage (V) |
| --- | --- | --- | --- |
| ff, 1.32 V, 85 C | 0.1778 | 0.05349 | 1.375 |
| ff, 1.08 V, 85 C | 0.18 | 0.06327 | 1.185 |
| ss, 1.32 V, -20 C | 0.0813 | 0.01323 | 1.386 |
| ss, 1.32 V, 85 C | 0.1063 | 0.02912 | 1.377 |

Recovery at ff, 1.08 V and 85 C, where the collapsed state was first seen, reads 0.1907 mV from 0 V and
0.1908 mV from VDD.

### Mismatch

From `make mismatch` with this commit's netlists: the step bench at tt over ten fixed-seed mismatch samples, on the
schematic, from the nominal settled state. The stored offset is the differential output at the end of the
reset phase. Four of the ten runs were rejected by the 2 mV common-mode guard, since mismatch moves the
operating point away from the nominal state; their residue errors are given all the same.

| sample | residue error (mV) | stored offset (mV) | judged |
| --- | --- | --- | --- |
| 1 | 0.0788 | 1.355 | no (2.92 mV) |
| 2 | 0.1851 | -0.487 | yes |
| 3 | 0.2173 | -0.217 | yes |
| 4 | 0.1637 | -1.360 | yes |
| 5 | 0.4425 | -1.277 | no (4.79 mV) |
| 6 | 0.3515 | -0.302 | yes |
| 7 | 0.1567 | -1.603 | no (5.84 mV) |
| 8 | 0.1108 | 1.013 | no (2.67 mV) |
| 9 | 0.1898 | 3.601 | yes |
| 10 | 0.3652 | 0.776 | yes |

## Layout

The core is drawn in Magic by layout/rovane_core.tcl, which sources one script for each block (sampler,
cap_array, ota, cmfb and bias), places the blocks and wires them. Every device comes from the kit's
generators. The floorplan is mirror-symmetric: the p-side sampler on the left, its flipped copy on the right,
the 6 x 6 capacitor array between them with its dummy ring, the OTA below the array and the bias and CMFB
below the OTA. Each summing node leaves its sampler low, climbs beside the array to its pin and drops to the
OTA's input above the OTA, away from every output and clock line. The clocks enter on a bus above the
samplers and the array, and the lines that the CMFB and OTA need come down outside the p-side sampler. The
outputs, references and bias lines share one channel below the OTA, and vss and vdd run on metal4 rails
down both sides.

`make layout` writes build/layout/rovane_core.gds, adds the EXTBlock and nSD layers that Magic leaves out of
its poly resistors (layout/resistor_layers.py), extracts the core through signoff with layout/extract.toml,
and merges the fingers of each transistor into one multi-finger device (scripts/merge_fingers.py), which is
the netlist that signoff/rovane_core.toml simulates. `make rules` measures the latch-up tie distance and the
wide-metal spacing rules on the GDS.

![drawn core](doc/plots/rovane_core_layout.png)

The plot is made by `python3 layout/plot.py build/layout/rovane_core.gds doc/plots/rovane_core_layout.png
--width 700` from this commit's build.

| figure | value | run |
| --- | --- | --- |
| size | 288.6 x 335.8 um, 96,887 um2 | signoff run signoff/rovane_core.toml on commit 40db682 |
| DRC, kit KLayout deck | clean | same |
| LVS, netgen against the schematic less its wire loads | match | same |
| farthest N+ from a substrate tie (LU.b, at most 20 um) | 7.881 um | make rules |
| least space beside wide Metal1, Metal3, Metal4 | 0.420, 0.250, 0.300 um (limits 0.22, 0.24, 0.24) | make rules |
| least space beside very wide Metal5 | 0.800 um (limit 0.6) | make rules |
| C(xp, outp), C(xp, outn), net (core_coupling, at most 0.2 fF) | 2.2265, 2.2235, 0.003 fF; the n side the same | same, coupling bench, merged extraction |
| core_residue_error (at most 1 mV) | 0.1022 mV at tt, 0.1155 at ss_cold, 0.1906 at ss_hot, 0.0518 at ff_cold | same, merged extraction |
| core_gain_error (DC input held, 10 MS/s, at most 0.1 %) | 0.03470 % at tt, 0.02799 at ss_cold, 0.04547 at ss_hot, 0.03164 at ff_cold | same, merged extraction |

The wide-metal rules find no pair of Metal2 or TopMetal2 lines, and no very wide line on Metal1 to Metal4,
within twice their spacing. When the merged netlist was set, the merged and unmerged extractions differed by
0.03 mV in residue error and 0.8 mV in output common mode at tt, which is the size of the difference between the kit's finger-by-finger and
multi-finger treatment of the same transistors. The extraction's wire loads, as measured on the first drawn
core, are well above the schematic's estimates on the OTA's first-stage outputs (113 fF against 8), its outputs (120 fF against 15) and its tail
(134 fF against 5), and on the sampler's gate (25 fF against 5), so the stage figures above are schematic
figures; the next section gives the stage benches on the extracted core.

The planted layout fault (tests/faults/x_shield_removed.patch) drops the vss track between x and the output
tracks in the sampler; its extracted net coupling is 0.40 fF a side, which the core_coupling row catches.

## Stage benches on the extracted core

`make extracted` runs the stage benches of signoff/rovane.toml on the extracted core outside CI
(scripts/extracted_stage.py). A copy of the project takes the merged extraction as its core netlist, with
each transistor that one schematic transistor matches named and turned as in the schematic (159 of 165; the
other six are shorted dummies), the benches' names below the core flattened as Magic names the nets
(xcore.xota.o1a becomes xcore.xota_o1a), and settled states written from the extracted core. The other
blocks stay schematics. The figures below come from `make extracted` at tt on commit 40db682, whose
netlists differ from this commit's in comments only, except noise, which comes from
`scripts/extracted_stage.py --corner tt --bench noise` with this commit's benches.

| row | limit | extracted core, tt | schematic, tt |
| --- | --- | --- | --- |
| residue_error (step) | at most 1 mV | 0.1016 | 0.1158 |
| gain_error (DC input held, 10 MS/s) | at most 0.1 % | 0.0345 | 0.02339 |
| function_typical (ramp) | at most 1 mV | 0.1883 | 0.1848 |
| function_corners | at most 0 | 0 | 0 |
| sfdr | at least 64 dB | 84.56 | 83.07 |
| gate_stress | at most 1.4 V | 1.405, missed (1.551 at ff_cold) | 1.254 |
| noise at 85 C | at most 200 uVrms | 211.97 (170.35 sampling, 126.14 amplify) | 222.75 |
| noise at 27 C | at most 200 uVrms | 190.58 (153.63 sampling, 112.76 amplify) | 200.32 |
| dm_margin_sample, dm_margin_amplify | at least 55 deg | 59.95, 77.31 | 61.76, 80.39 |
| cm_margin_sample, cm_margin_amplify | at least 45 deg | 108.1, 111.2 | 109.3, 113.6 |
| power | at most 3 mW | 1.092 | 1.082 |
| startup | at most 5 us | 1.996 | 2.696 |
| recovery | at most 1 mV | 0.0548 from 0 V, 0.0546 from VDD | 0.1026 |

The held gain on the extracted core at ff, 1.32 V and 85 C reads 0.06765 % (`scripts/extracted_stage.py
--config signoff/rovane_hot.toml --corner ff_hot --bench gain`, commit 40db682), against 0.05349 % on the
schematic.

Before the early bootstrap was lifted from vrefp and the OTA's PMOS cascode widened, the same runs read
211.78 uVrms of noise at 85 C on the extracted core (its 27 C run did not converge), 1.406 V of gate stress at
tt and 1.552 V at ff_cold on the extracted core, and 199.07 and 221.29 uVrms on the schematic.

The stress figure misses: init, 145 fF of drawn clock bus beside p2_b (38 fF) and init_b (46 fF) and driven
by an inv_1, is pulled 0.2 V below ground by each fall of p2_b, 1.405 V from gate to source on the OTA's
init inverter at tt (1.551 V at ff_cold, from `scripts/extracted_stage.py --corner ff_cold --bench
stress`). A stronger init driver, wider spacing of init and init_b, and both together were run on the
earlier circuit; the best, both together, gave 1.278 V at tt and 1.390 V at ff_cold but stopped the
schematic's small-signal runs at their first time step, and none is kept (see the design failure note "init
kicked past the rails by the drawn clock bus"). The row stands in signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, which judges every row of the
specification over the corners. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, which is where the stage stands. There are three
configurations: signoff/rovane.toml holds the stage's rows on the schematic, signoff/rovane_core.toml holds
the drawn core's DRC, LVS, its extracted residue and gain errors at every corner and its coupling row, and
signoff/rovane_hot.toml judges the held gain on the schematic at ff and 85 C at both ends of the supply,
corners that the specification's ranges allow and CI's four corners leave out.

## Set-up

Two commands do the set-up. The first runs the stage on a full-scale ramp at the typical corner and prints
each sample's input, residue, code and error. The second builds everything and passes the tests.

    make ramp
    make test

`make bench BENCH=step CORNER=ss_hot` runs one bench at one corner, and `make signoff` runs the whole
sign-off of the stage. `make stage` builds what the stage benches need, `make build` also draws the core with Magic and extracts it, and `make rules`
measures the kit's latch-up and wide-metal rules on its GDS; `signoff sim signoff/rovane_core.toml
core_step --corner tt` runs the core's own bench on its extraction. The transient benches start from a settled state of their own point (corner, supply, temperature
and mode) in benches/states/, and the small-signal benches from the core state of the same point. `make
settle` writes them (about 6 minutes on 8 cores), and must run again after a change to a netlist or to the
phase generator. Each state carries a stamp of the netlists and of its point, `make test` fails on a stale
state, and the post of every settled bench rejects a state whose stamp is not that of its own run. CI runs
`.ci/run`, which installs what it uses, builds from source, runs `make test` and `make rules`, runs `signoff
run` on each configuration in signoff/ and prints signoff/pending.

Three longer runs stay outside CI. `make crossings` runs step, gain and stress at the crossings of the
specification's ranges, and recovery at ff, 1.08 V and 85 C, each from a settled state of its own, into
build/crossings/results.md. `make mismatch` runs the step bench at tt over ten fixed-seed mismatch samples
into build/mismatch/results.md. `make extracted CORNER=tt` runs every stage bench on the extracted core at
one corner into build/extracted_stage/results_tt.md (see below), and `python3 scripts/extracted_stage.py
--corner ff_cold --bench stress --out build/extracted_stage_ff_cold` runs a chosen bench at another corner.

## Layout of the repository

| folder | contents |
| --- | --- |
| netlist/ | one hand-written SPICE subcircuit for each block, and the levels rovane_core and rovane_stage |
| rtl/ | the phase generator in SystemVerilog |
| benches/ | the ngspice testbenches of the specification's rows; benches/states/ holds the settled states, written by scripts/settle.py; benches/blocks/ holds block-level benches |
| measure/ | post-processing of the benches (residue and codes, held-sample spectrum, gain, stress search, start-up, recovery, common-mode settling, settled-state stamps) |
| layout/ | the Magic scripts of the core and its blocks, the resistor layer fix, the rule measurement, the layout plot and the extraction configuration |
| scripts/ | blocksim (one deck at one corner, crossings included), settle, loop_core, crossings, mismatch, extracted_stage, benchmark |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the post-processing and scripts, with their cases; tests/faults/ holds the planted faults |
| doc/ | the design review and the notes on design failures |

## Benchmark

The `.ci/run` on a clean clone of commit f0235f8 (8 cores) took 1710 s of wall time and 10650 s of user
CPU time (178 CPU-minutes) for signoff/rovane.toml, with every row and the planted fault, and 1491 s and
4541 s (76 CPU-minutes) for signoff/rovane_core.toml, whose core_gain at ss_cold alone ran about 25
minutes. With the build and tests the whole run took about 55 minutes, past the aim of 30, and its 254
CPU-minutes are past the plan's 160. The largest parts of the stage's run are the stress bench (two
power-ups with init, 10 to 16 CPU-minutes a corner), sfdr (68 samples), startup (run to 5.2 us), recovery
(two runs of 20 samples a corner) and the 60 comparator samples. The whole-stage benches take 8 to 10 s of
CPU for each sample at 10 MS/s, most of it in the kit's PSP models. `make extracted` at tt took 17 minutes
of wall time and 45 CPU-minutes with three benches at once. `make settle` takes about 8 minutes on 8 cores.
The runs behind this commit's tables ran side by side on the same 8 cores, so only their CPU times compare:
signoff/rovane.toml took 13,889 s of user CPU time (231 CPU-minutes), signoff/rovane_core.toml 6,554 s
(109), since core_gain now runs 42 samples after the release of reset in place of 31, and signoff/rovane_hot.toml
402 s (7).
Per-bench times were not taken for this commit; `scripts/benchmark.sh` makes them.

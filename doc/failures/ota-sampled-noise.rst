Sampled noise above the specification's limit
=============================================

What failed
-----------

The noise bench at tt and 27 C read 245.3 uVrms input-referred, against the specification's 200
uVrms: 196.5 uV in the sampling phase and 146.9 uV in amplify. Figures are from the schematic.

Cause
-----

Per-device contributions from .noise in each phase, taken from the same states as the noise bench,
showed the sampled charge split about evenly between the first and the second stage. In the sampling
phase the second-stage device xm9, the nulling resistor and the sinks gave about half of the noise
power. This part behaves like kT/C on the output load, scaled by the sinks' gm over xm9's gm, so it
hardly depends on the Miller capacitance. The first-stage loads, near weak inversion at 0.25 um, had
as much gm as the input pair and doubled the first stage's share, which scales with 1/Cc. The loads
cannot go to strong inversion, because their gate-source voltage sets the common mode of o1 and the
NMOS stack below it needs that room at 1.08 V.

Fix
---

Cc is 2.2 pF instead of 1.2 pF, and the tail carries about 330 uA at tt instead of 145 uA, so the
reset-loop crossing stays near 150 MHz. The input pair is 52 um by 0.3 um. An AC run at 1 kHz in the
amplify phase's small-signal state gives a DC feedback factor, Miller term included, of 0.387 at tt
and 0.389 at ss_cold, but 0.373 at ff_cold, under the 0.38 that the gain budget needs. A 44 um pair
gave 0.388 at ff_cold, but the small-signal benches then stopped at their first time step at tt and
ss_hot (see the note on the hold-off drivers), so that size is not taken yet. The nulling resistor
is about 0.5 kohm. A smaller one peaks the reset loop: about 0.2 kohm gave 169 uV in sampling at tt
against 159 uV at 0.35 kohm, and 0.35 kohm left 52 deg of reset-loop margin at tt against 63 deg at
0.5 kohm in the stability bench. The noise bench at tt now reads 200.7 uVrms at 27 C (160.2 uV
sampling, 120.9 uV amplify) and 221.8 uVrms at 85 C (176.8 uV and 134.0 uV), at 1.10 mW of supply
power in the power bench at tt.

The row is still missed. The held state of the 85 C run did not collapse this time (its least
captured level was 0.365 V), and kT alone adds about 9% there, so 27 C must reach about 180 uV. A
further 20% of Cc and tail current moved the total by under 1 uV in a .noise run at tt, since the
second-stage part stays. The next steps are a second stage whose sinks carry less gm than xm9, and
first-stage loads with their own common-mode control, so that they can leave weak inversion.

Third attempt
-------------

The .noise spectra of each device, integrated from the same states at tt and 27 C, give these shares of the
sampled noise power:

=================================  ========  =======
device                             sampling  amplify
=================================  ========  =======
nulling resistors (xrza, xrzb)     27%       20%
second-stage PMOS (xm9)            21%       18%
sinks (xm12)                       10%       8%
first-stage loads (xm7, xm8)       19%       22%
input pair (xm1)                   11%       13%
early switch                       4%
=================================  ========  =======

Most of it lies between 100 MHz and 1 GHz, above the reset-loop crossing, so the second stage's part goes as
kT on the output load times gamma (1 + gm12 / gm9) plus Rz gm9 (gm9 4.14 mS, gm12 3.59 mS, Rz gm9 about 2).
Two changes were run with blocksim on the schematic (sampling, amplify and total in uVrms):

==========================================================  =====================  =====================
change                                                      tt, 27 C               tt, 85 C
==========================================================  =====================  =====================
none                                                        159.4, 119.2, 199.0    176.4, 133.6, 221.3
Cc from the cascode sources (s5) to the outputs, no Rz      228.0, 149.9, 272.9    232.8, 158.7, 281.7
second stage 1.6 times wider, Rz 0.35 kohm, 125 fF across   151.0, 103.2, 182.8    167.1, 115.4, 203.05
the outputs (two crossed cap_cmim)
==========================================================  =====================  =====================

The cascode compensation widened the reset loop to 397 MHz with 28.7 deg of margin at tt, since gm5 / Cc is
only about 120 MHz, and its peaking outweighed the resistor noise it removed. The scaled second stage (xm9
350 um, xm13 385 um, xm12 76 um, the bias replica scaled alike) kept the step residue error at 0.126 mV at
ss_cold and 0.235 mV at ff_cold, the differential margins at 57.9 and 76.0 deg at tt and 57.0 and 74.4 deg
at ss_cold, and 1.41 mW of supply power at tt, but still misses 85 C by 3 uV. One more step of the same
scaling costs margin that ss_cold no longer has, so the next change must cut the first stage's part too
(loads out of weak inversion with their own common-mode control, or more Cc with more tail current). The
scaled second stage is not in the netlists, since the drawn core would have to follow it.

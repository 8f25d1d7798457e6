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

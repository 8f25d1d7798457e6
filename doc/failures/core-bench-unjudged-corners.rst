Two corners of the core's benches give no figure
=================================================

What failed
-----------

In the CI run of signoff/rovane_core.toml on the merged extraction, core_step at ff_cold stopped at
1.348 us with a time step too small, and the post of core_gain at ss_cold rejected its run because the
output common mode still moved 2.49 mV over the last warm-up sample, against the 2 mV guard (its gain
error was 0.0503%). The other corners read 0.0414 to 0.1116 mV of residue error and 0.0188 to 0.0339%
of gain error. The same two corners failed with init and init_b spaced apart in the layout (3.27 mV at
ss_cold), so that change is not the cause.

Cause
-----

The step at ff_cold is the same numerical fragility that stops the small-signal benches on the flat
extraction (see "Small-signal benches stop at their operating point on the extracted core"); ngspice
reaches the stop at the same time in every run. The gain bench at ss_cold starts from init with nine
warm-up samples, and the switched-capacitor CMFB returns its DC relation slowly at ss, as in the recovery
and start-up rows.

Fix
---

None yet. Both rows are listed in signoff/pending with the figures of the other corners. A longer
warm-up of core_gain at ss_cold, or a faster CMFB refresh, is the likely change for the second case.

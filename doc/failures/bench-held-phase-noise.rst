Noise at 85 C taken from a collapsed phase
==========================================

What failed
-----------

The noise bench read 227.2 uVrms at tt and 85 C, below the 245.3 uVrms of 27 C. Its amplify phase had been
held for 145 ns before the operating point was taken, and in that time the stage collapsed to outputs of
3.9 mV, x of 0.10 V and cmc of 0.10 V. The operating-point check passed, because it compared the operating
point with the same held transient.

Cause
-----

The switched-capacitor CMFB and the floating summing nodes lose their charge when a phase is held, and at
85 C the held amplify phase falls into the stage's second stable state. A small-signal state must come from
the stage as it is clocked.

Fix
---

The small-signal benches now clock the core for three samples from the settled state of their own point,
and hold x, cmc and the bootstrap capacitors at the levels of the last sample just before p1e falls
(sampling) and just before p2e falls (amplify). The output common mode is still moving at the end of
amplify, so the held cmc is trimmed until the operating point puts the outputs at the clocked stage's
common mode (by 2.9 mV at tt). Each deck prints x, out and cmc beside the clocked stage's levels and fails
beyond 50 mV. From these states the noise bench reads 245.2 uVrms at tt and 27 C and 273.4 uVrms at tt and
85 C (sampling 218.4 uVrms, amplify 164.5 uVrms), on the schematic.

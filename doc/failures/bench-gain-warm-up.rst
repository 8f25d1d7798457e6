Gain judged while the common mode followed the slow clock
=========================================================

What failed
-----------

With the new common-mode check, the gain bench at tt stopped on its first judged sample: the output common
mode at the read instant moved 2.60 mV from the warm-up sample (0.6002 V to 0.5976 V), with the same input
of -450 mV in both, against the 2 mV allowed.

Cause
-----

The settled state is taken at 10 MS/s, and the gain bench clocks the stage four times slower. Amplify then
lasts four times longer and the output common mode, which still creeps at the end of amplify, settles to
a lower level over a few samples.

Fix
---

The gain bench holds -450 mV for three warm-up samples before its six judged inputs.

Weak common-mode loop
=====================

What failed
-----------

The stability bench at tt read a common-mode loop gain of 12.5 dB in sampling and 13.5 dB in
amplify, with unity near 5 to 6.5 MHz, and the output common mode fell from 0.59 V to 0.34 V at the
start of p2 in the step bench, still moving 13 mV over the last 15 ns. Figures are from the
schematic.

Cause
-----

The CMFB steered a third of the sink current through xm12, 32 um by 1 um, near weak inversion. Its
gm was small, and its gate loaded the 100 fF sense capacitors, so only about a quarter of the output
common mode reached cmc.

Fix
---

xm12 is 32 um by 0.5 um, which halves its gate area, and it carries about half of the sink current
at tt, with the fixed sink xm11 at 128 um. The cmref replica follows: its steered device xmr5 was
widened until the clocked output common mode sat at 0.60 V at tt (0.604 V in sampling and 0.606 V in
amplify in the ota_headroom bench).

The stability bench reads:

========= ============================ =========================== ====================
corner    cm loop gain, sampling (dB)  cm loop gain, amplify (dB)  least cm margin (deg)
========= ============================ =========================== ====================
tt        19.3                         19.9                        102.6
ss_cold   19.3                         20.1                        102.3
ss_hot    17.6                         18.2                        103.6
ff_cold   19.6                         20.4                        101.8
========= ============================ =========================== ====================

In a step run at tt from the settled state, the output common mode now moves 1.4 mV over the last 15
ns of p2 and 0.6 mV over the last 5 ns. The dip at the start of p2 is not smaller: the common mode
falls from 0.586 V to about 0.37 V within 0.4 ns of the rise of p2 and recovers in a few ns. It is
faster than the common-mode loop, so it comes from the charge that the p2 switches share onto the
outputs, not from the loop gain, and is still open.

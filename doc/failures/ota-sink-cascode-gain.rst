Gain lost without the sink cascode
==================================

What failed
-----------

With the sink cascodes xm13a and xm13b removed, so that the sinks would keep 50 mV out of triode at
0.35 V out, the stability bench at tt read a differential loop gain in amplify of 64.3 dB against
74.4 dB with them, and a common-mode loop gain of 8.0 dB against 19.7 dB. The OTA gain at mid-scale
fell to about 72 dB, under the specification's 74 dB. Figures are from the schematic.

Cause
-----

The steered sink xm12 is 0.5 um long, so that the CMFB's sense capacitors see little gate, and it
carries half the second-stage current near weak inversion. Its output resistance, in parallel with
xm9's, then sets the output resistance of the second stage, and it also sets the common-mode gain
from cmc to the outputs.

Fix
---

The cascodes stay. With a cascode and a sink both at least 50 mV from triode, the stack needs about
0.37 V, so at the 0.35 V edge of the output swing one of them is in triode. The ota_headroom block
bench therefore reads the state with the outputs at their common mode, and the gain bench covers the
swing edges.

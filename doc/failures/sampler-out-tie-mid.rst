Output ties dragged the mid tap
===============================

What failed
-----------

With the output ties in the sampler and the OTA's second stage still running in init, the stress bench
at ff_cold, on the schematic, held th_mid at 1.10 V at 200 ns and at 1.09 V through reset, instead of
0.6 V. Both x nodes followed it, and outp was at 0.11 V at the end of init.

Cause
-----

During power-up the second stage drove both outputs high, and each output tie passed that current into
the ladder's mid tap, which has about 44 kohm behind it and only its 2 pF of decoupling. With the second
stage held off the tap still fell, to 0.26 V by the end of init (outputs at 0.281 V, both offsets), because
in init the outputs keep charging the bottom plates of the flip bootstrap and of the next stage's input
bootstrap, about 10 uA a side.

Fix
---

x stays tied to the mid tap, which then carries no current. Each out is tied in init through two 2 kohm
rppd resistors and two switches to vrefp and vrefn, a 1 kohm source near 0.6 V that draws about 0.13 mA
from the references during init only. In the stress bench at ff_cold the mid tap now stays between 0.594
and 0.610 V, and both outputs end each init at 0.571 V with either sign of offset.

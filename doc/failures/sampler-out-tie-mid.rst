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
the ladder's mid tap, which has about 22 kohm on each side and only its 2 pF of decoupling.

Fix
---

The ties are only used with the OTA's second stage held off in init, so they carry no current. The
figures with the hold-off are in the stress results of the stage.

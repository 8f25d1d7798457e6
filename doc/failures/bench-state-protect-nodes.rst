Settled state that stalls the first time step at 85 C
=====================================================

What failed
-----------

The stability bench at tt and 85 C stopped at 2 ps with "Timestep too small" on node vdd, from the settled
state of its own point and also from the 27 C state. The same deck ran at 27 C.

Cause
-----

The state held the source of each protect device in the samplers (discharge, early_discharge and
flip_discharge), which floats just below vdd less a threshold and reached 1.01 V at 85 C. Held there at
t = 0, it left the first step unable to converge.

Fix
---

The settled states leave out every node whose name ends in discharge. Those nodes follow their gates within
the first sample.

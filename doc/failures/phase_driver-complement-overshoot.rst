Complement phases overshoot the supply
======================================

What failed
-----------

The stress bench at ss 1.32 V and -20 C, on the schematic, found 1.386 V from gate to source on
xdischarge of the positive sampler at 2287.9 ns, the first p1 edge after the reset in mid-amplify.
Its gate p1_b rose to 1.386 V before it fell. init_b overshot the same way to 1.363 V as the reset
started (xe4 of the phase driver, 1.366 V from gate to source), which also reached the OTA's local init
driver (xdr2, 1.363 V). Both are inside the specification's 1.40 V and above the 1.35 V aim.

Cause
-----

Each complement output runs one stage more than its true phase. The last stage sees a sharp input
edge from the stage before it, and that edge couples through its gate-drain overlap onto the output
before the output starts to move the other way.

Fix
---

Not fixed yet. A slower edge into the last stage of each complement path, held to the 20 ps skew of
the phase driver timing bench, is the likely change.

CMFB refresh plates kicked past the supply during init
======================================================

What failed
-----------

The stress bench at tt, with 10 mV of offset on one OTA input device, found 1.419 V from gate to
drain on xn14 of the CMFB at 350 ns, the first edge from p1 to p2 after rst_n was released. The
specification's limit is 1.40 V.

Cause
-----

In the p1 phases of init, x is tied to the 0.6 V tap and p1e is open, so the OTA runs open loop and
its offset drives the outputs to opposite rails (outn at 1.175 V). The set b refresh capacitor takes
that level on its top plate (tbn). In the gap both of its plates float, and when p2 connects the
bottom plate to cmref, about 0.2 V above the drifted cmc, the top plate is lifted to 1.42 V before its
own switch pulls it to vrefn. The gate of xn14 is then at 0 V.

Fix
---

Init now lasts whole samples, ties each x and each out near 0.6 V and holds the OTA's second stage off,
so the outputs no longer rail. The stress bench at ff_cold, on the schematic, ends init with both
outputs at 0.571 V for either sign of offset.

A smaller kick remains at the first p1 to p2 edge after release. There the next stage's input bootstrap
and sampling capacitors take their charge from the outputs, which in init only the 1 kohm tie holds, so
outp falls from 0.63 to 0.14 V within 0.3 ns. cmc follows through the sense capacitors from 0.17 to
-0.11 V, the a set's bottom plate bap reaches -0.125 V, and xp3 of the CMFB sees 1.443 V from gate to
drain at 350.67 ns (xn7 1.438 V), with either sign of offset. Later edges stay under 1.40 V, because
cmc has settled by then. A precharge of cmc in init, or a tie node with local decoupling, would remove
it. The gate_stress row stays in signoff/pending until then.

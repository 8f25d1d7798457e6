Second transient of the stress bench ran without logic
======================================================

What failed
-----------

The stress bench ran its two offsets as two transients in one ngspice. The second transient at ff_cold
printed "This VVP simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator
input counts: 3/0", and ran with the phase generator's outputs frozen. The bench failed on the warning
before any figure was printed. Changing the offset with alter at a stop point inside one transient was
also tried on a single device at tt, and the drain current did not change after the resume.

Cause
-----

The Icarus co-simulation behind d_cosim runs once in a process, and an instance parameter of the kit's
compact model is not re-read when a stopped transient resumes.

Fix
---

The bench runs the -10 mV case as the same deck in a second ngspice, started from the control section
with the variable minus defined, and appends its plot to stress.raw. Each plot carries its offset as a
vector, and the stress search names the runs by it, so a run missing or repeated fails the bench.

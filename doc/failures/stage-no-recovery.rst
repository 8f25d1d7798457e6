Stage held in its collapsed state under normal clocking
=======================================================

What failed
-----------

The recovery bench clocks the stage with rst_n high and no init, after x and out start at one rail. At tt,
from 0 V, both outputs stayed within 0.2 mV of ground through all 20 samples, and the residue error of the
16th to 19th samples reached 176.6 mV against the 1 mV of the recovery row. From VDD the stage converted.
Every corner, and ff at 1.08 V and 85 C, behaves alike:

========================  =============  =============
point                     from 0 V (mV)  from VDD (mV)
========================  =============  =============
tt                        176.60         0.150
ss_cold                   176.59         0.115
ss_hot                    176.70         0.161
ff_cold                   176.52         0.182
ff, 1.08 V, 85 C          176.50         0.268
========================  =============  =============

All figures are from the schematic.

Cause
-----

The reset and flip-around loops have a second stable state with x and out near 0 V, the input pair off and
the second stage cut off. The CMFB steers only the output sinks, so it cannot lead the stage out of it, and
only init does.

Fix
---

None yet in these netlists. The stage must leave the collapsed state by itself, for example through a
common-mode loop that also reaches the first stage or a clamp that keeps the input pair on. The recovery
row stays unmet until then.

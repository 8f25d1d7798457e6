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

Two changes in the OTA, reviewed before they were built. A keep-alive pair (xka_a, xka_b, a quarter of an
input device each) shares the input pair's tail, with its gates at vrefn. Near the 0.6 V input common mode
it is off, since its gate sits at least 0.2 V below its threshold. Once x falls toward ground the tail
follows the keep-alive gates and the first stage keeps a common-mode current, so the second stage's PMOS
stays on. Every sink of the second stage is now steered by cmc (xm12a and xm12b, 48 um by 0.25 um), so that
collapsed outputs, which pull cmc below ground through the sense capacitors, turn every sink off. The
short sink keeps the gate load on cmc near that of the first cut, which holds the sense-capacitor divider
and so the fast part of the CM correction.

A first version with the keep-alive pair alone did not leave the state: its gates at 0.35 V let the tail
rise only 3 to 30 mV, the tail source was then in triode, and the first stage kept 6 to 32% of its current
against the two thirds of the sinks that were fixed.

With both changes, the recovery bench from 0 V reads 0.156 mV at tt (0.156 mV from VDD) and, run with
blocksim, 0.262 mV at ff, 1.08 V and 85 C, from the schematic.

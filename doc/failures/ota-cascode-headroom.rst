Cascode and sink headroom at the slow corners
=============================================

What failed
-----------

ncas was a fixed drop of about 0.18 V below VDD. At ss_cold the NMOS cascode xm3a had 18 mV of VDS
above VDSsat and the steered sink xm12a 11 mV, and the cascode reached negative VDS at each reset
edge. Figures are from the schematic, in the first cut's stage benches at ss_cold.

Cause
-----

A drop below VDD tracks neither the input common mode, which sets the tail, nor the pair's VDSsat.
The whole first stage also has little room at 1.08 V: the common mode of o1 is VDD less the load's
gate-source voltage, and the tail, the pair and the cascode must fit below it.

Fix
---

ncas now comes from a replica in the OTA. The bias block feeds 5 uA into a copy of the cascode
(xmca) standing on a long device in triode (xmcb) whose source is the tail, so ncas follows the
input common mode, the pair's gate-source voltage and the cascode's own. The rest of the room came
from the sizes: the nbias density is halved, so the tail's VDSsat falls; the cascode is 96 um by 0.5
um; the loads are 80 um wide, which lifts o1; and ocas is raised to share the sink stack's room.

The ota_headroom block bench reads the clocked stage at the end of p1 and of p2, with the outputs at
their common mode:

========= ================ ======================= ====================
corner    least room (mV)  device and phase        keep-alive room (mV)
========= ================ ======================= ====================
tt        59.8             xm5b, sampling          188.8
ss_cold   34.2             xm1b, amplify           256.2
ss_hot    24.3             xm3a, amplify           198.7
ff_cold   51.2             xm12b, amplify          181.4
========= ================ ======================= ====================

The keep-alive room is the threshold of a device at the pair's length, gate at 0.35 V and source on
the tail, less its gate-source voltage, and must be at least 200 mV.

Not met yet. At ss_hot the NMOS stack lacks about 20 mV for 50 mV on each of the tail, the pair and
the cascode, and the replica gives the pair more than it needs there, because its triode device
grows its VDS faster with temperature than the pair's VDSsat. At ss_cold the output common mode sat
at 0.655 V after three samples from the typical settled state, which moves the pair's room. The
keep-alive room is short at tt, ss_hot and ff_cold because the pair runs about 60 mV above
threshold, and a wider pair would push the DC feedback factor under 0.38.

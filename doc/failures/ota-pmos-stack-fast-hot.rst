PMOS stack of the first stage at fast process and 85 C
======================================================

What failed
-----------

At ff, 1.32 V and 85 C the differential loop gain in amplify read 65.9 dB in the stability bench, against
73.3 dB at tt, and the gain bench with each input held for three samples read 0.071 % at ff, 1.32 V, 85 C
and 0.081 % at ff, 1.08 V, 85 C once the early switch no longer carried the last residue. The ota_headroom
block bench put the PMOS cascode xm5a 53 mV into triode at the outputs' common mode there, and the loads
xm7 and xm8 32 mV from it. Figures are from the schematic.

Cause
-----

The common mode of o1 is VDD less the loads' VSG, so the loads and their cascodes share that VSG: 0.34 V
at ff and 85 C, while the kit's VDSsat of a PMOS near 1 uA/um stays near 0.16 V there. At 80 um the cascode
ran at 2 uA/um, and its VDSsat with the loads' took more than the VSG.

Fix
---

xm5 is 160 um wide, 1 uA/um, and xrpc is 27 um long, so the loads' drain room falls to about 0.18 V and
the cascode gets the rest. At ff, 1.32 V, 85 C the loop gain in amplify reads 70.9 dB, the held gain 0.054 %
(0.063 % at ff, 1.08 V, 85 C), and at ss_hot and ss_cold the loop gain and every room of the ota_headroom
bench are the first design's or higher, within 0.1 mV, except the loads' room at ss_cold (55.4 mV against 58.1) and the
tail's at ss_hot (10.2 against 10.5). The cascode still reads 26 mV into triode by
the kit's VDSsat at ff, 1.32 V and 85 C, with the loads 46 mV out of it, which gave the most loop gain of
the drops tried.

Design runs at ff, 1.32 V and 85 C, loop gain in amplify and the cascode's and loads' rooms:

================================================ ========= ============ ==========
change                                           gain (dB) xm5a (mV)    xm7a (mV)
================================================ ========= ============ ==========
none                                             65.9      -53          32
xm5 160 um                                       65.7      -75          89
xm5 160 um, xrpc 30 um                           67.8      -46          65
xm5 160 um, xrpc 27 um                           70.9      -26          46
xm5 160 um, xrpc 22 um                           70.1      10           14
xm5 120 um, xrpc 27 um                           68.7
xm5 160 um at 0.35 um, xrpc 25 um                69.7      -19          51
xm5 at 0.35 um, xrpc 24 um                       68.2      12           -8
xrpc 24 um                                       67.2      22           -34
xm5 160 um, loads at 0.5 um                      68.6      -35          73
================================================ ========= ============ ==========

Longer loads raise their VSG, but the NMOS cascode then lost 113 mV of room at ff and 85 C, and by the
kit's model a 0.5 um load also needs about 15 mV more VSG at ss and -20 C, where the NMOS stack has the least
room, so they stay at 0.25 um.

Early switch gate carrying the last residue
===========================================

What failed
-----------

The gain bench with each input held for three samples at 10 MS/s read 0.128 % at ff, 1.32 V and 85 C,
and 0.127 % at ff, 1.08 V and 85 C, against the specification's 0.1 %. The first sample of each new level
was off by about 0.056 % of the difference between the residue before it and its own. The figures are
from the schematic.

Cause
-----

The early switch's bootstrap takes its charge when p1e rises, in the gap after p2, while out still holds
the last residue. Two paths carried that residue into the boosted gate and so into the gate level at the
next sampling instant, about 6 mV for each volt of the last differential residue at ff, 1.32 V and 85 C.
The bottom plate was lifted to out, and as the reset loop brought out back to its reset level the gate
followed it by less than one to one. The channel of xearly also couples the gate to out while xecharge
still ties the gate's island to vdd, so the island keeps a charge proportional to the last residue. The
turn-off charge of xearly on x differs with the gate level, and the reset loop amplifies it by the inverse
feedback factor. The gain bench of the time changed its input every sample, which cancels the carry-over
in one code segment and scales it in the others, so it never showed what a DC input gives.

Fix
---

xebottom lifts the plate to vrefp instead of out, and xeboot (14 um) and xeload (9.3 um) share the boost
down to about 0.6 vdd, which puts the gate near 1.61 V at 1.32 V and keeps it within 1.3 V of an out at
0.35 V. xearly_balance, a 4.7 um gate capacitor from early_gate to the other side's output, takes the
opposite share of the channel coupling, so the last residue drops out of the differential turn-off charge.
In diagnostic runs at ff, 1.32 V and 85 C on the schematic, with the OTA as it was, the carry-over is
0.056 % of the residue step with the first design, 0.024 % with the plate on vrefp alone, 0.023 % when
xecharge is also made four times narrower, and 0.001 % with the gate capacitor added. The early switch
then reads 143 ohm at the reset level at ss_cold in benches/blocks/sampler_ron.sp, against 130 ohm before.

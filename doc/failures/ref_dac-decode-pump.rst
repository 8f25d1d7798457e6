Reference DAC decode pumped past the supply
===========================================

What failed
-----------

The stress bench at ff_cold, on the schematic, found 1.467 V from gate to drain on xstage.xdac.xd3.xp1
at 1998 ns, during conversion, against the specification's 1.40 V. The block bench
benches/blocks/ref_dac_stress.sp at ff_cold reproduced it: the stack nodes of the three-input decode
gates reached 1.616 V (xd3.net3, nor3) and -0.259 V (xd2.net3, nand3b), and the decisions hi and lo
dipped to -0.083 V and -0.093 V.

Cause
-----

The supply was not the source: vdd stayed within 1.314 and 1.320 V through the stage record. In the
nor3, p2_b drove the PMOS at the supply end of a three-high stack. Its rising edge at the end of p2
lifted the stack nodes through its gate-drain overlap, and with the lower PMOS off (lo high) and the
middle one on (hi low), those nodes had no path back to a rail and stayed 0.14 V above vdd while the
middle gate sat at 0 V. The nand3b did the same below ground on the falling edge of p2. A two-input
gate cannot trap a node this way, because the device beside the floating node is either off with its
gate at the same rail or on and connected to the driven output.

The smaller part came from edges. The sharp p2 edge and the comparator latch's own edges coupled
lightly loaded decode nodes 0.05 to 0.09 V past the rails. The dips on hi and lo are made inside the
comparator's output latch, where q_b falls while q is still held low.

Fix
---

The decode uses only two-input cells (nor2, nor2b, nand2 and and2), with p2 on the device next to
the output. p2 reaches the decode through 6 kohm of rppd and 20 fF of cap_cmim, which gives an edge
near 200 ps and keeps the decode's own kicks off the p2 line. The decision lines carry 80 fF each,
which holds their dips under 40 mV, and zero_level and neg_level carry 15 fF. The decisions still
settle 3.1 ns before p2 at ss_cold. The port p2_b is no longer used and was removed.

With these changes the stress bench at ff_cold put the worst DAC device at 1.355 V (xdac.xg5, gate to
drain, at the end of the second init), where the inverter's output edge kicked the decode output zero
back through its gate-drain overlap. zero, pos_b and neg_b now carry 15 fF each. In the block bench the
worst decode device is then 1.343 V at ff_cold (xd2.xp0) and 1.341 V at ss 1.32 V and -20 C (xd4.xn1),
from the schematic.

init kicked past the rails by the drawn clock bus
=================================================

What failed
-----------

The stress bench on the extracted core at tt (make extracted) read 1.406 V from gate to source on the OTA's
init inverter (xota_xdr1) at 1950.5 ns, against the specification's 1.40 V, and 1.403 V from gate to drain on
the phase driver's init stage (xe2). On the schematic the same bench reads 1.253 V at tt.

Cause
-----

The schematic gave the init line 10 fF of wire, driven by an inv_1. In the drawn core init runs the length
of the clock bus beside p2_b and init_b, and its extraction holds 145 fF of wiring, 38 fF of it to p2_b and
46 fF to init_b. Each edge of p2_b moved init by about a quarter of the swing before the inv_1 could hold it,
so init fell 0.2 V below ground while p2_b fell.

Fix
---

In the layout, init and init_b keep two track pitches from their neighbours in the clock bus, in the
columns that bring them down outside the p-side sampler and in the channel below the OTA. The extracted
coupling of init to p2_b fell from 37.8 fF to 19.3 fF and of init to init_b from 46.4 fF to 24.1 fF, and
the core grew by 2.8 um in height.

A stronger init path in the phase driver was tried first and is not kept. With xe2 an inv_8 the extracted
stress bench read 1.280 V at tt but 1.407 V at ff_cold, where the rise of p2_b lifted init 85 mV above vdd
for about 0.1 ns. With xe1 an inv_4, xe2 and xe4 inv_16 and xe3 an inv_8, and the spacing above, it read
1.278 V at tt and 1.390 V at ff_cold, but the schematic's stability run and 27 C noise run at tt then
stopped at their first time step (trouble with node vdd), while a change of any one of those four sizes
let them run. That sensitivity is numerical, and the driver keeps its first sizes until it is understood.

With the first driver sizes and the spacing alone, the extracted stress bench reads 1.462 V at ff_cold
(xota_xdr1, gate to source, init kicked by p2_b), against 1.40 V, and its run at tt stopped at 3.63 us with
a time step too small. The row is listed as missed on the extracted core. The fix is the stronger init path
once the small-signal benches start robustly from their states.

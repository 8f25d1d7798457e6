init kicked past the rails by the drawn clock bus
=================================================

What failed
-----------

The stress bench on the extracted core at tt (make extracted) read 1.406 V from gate to source on the OTA's
init inverter (xota_xdr1) at 1950.5 ns, against the specification's 1.40 V, and 1.403 V from gate to drain on
the phase driver's init stage (xe2). On the schematic the same bench reads 1.253 V at tt. At ff_cold the extracted
bench reads 1.552 V.

Cause
-----

The schematic gave the init line 10 fF of wire, driven by an inv_1. In the drawn core init runs the length
of the clock bus beside p2_b and init_b, and its extraction holds 145 fF of wiring, 38 fF of it to p2_b and
46 fF to init_b. Each edge of p2_b moved init by about a quarter of the swing before the inv_1 could hold it,
so init fell 0.2 V below ground while p2_b fell.

Fix
---

Not fixed yet. Three changes were run, and none is kept:

- The phase driver's init stage (xe2) as an inv_8: 1.280 V at tt, but 1.407 V at ff_cold, where the rise
  of p2_b lifted init 85 mV above vdd for about 0.1 ns.
- init and init_b two track pitches from their neighbours in the clock bus, in the columns that bring them
  down outside the p-side sampler and in the channel below the OTA. The extracted coupling of init to p2_b
  fell from 37.8 fF to 19.3 fF and of init to init_b from 46.4 fF to 24.1 fF. With the spacing and xe1 an
  inv_4, xe2 and xe4 inv_16 and xe3 an inv_8, the bench read 1.278 V at tt and 1.390 V at ff_cold.
- The spacing alone: 1.462 V at ff_cold, and the run at tt stopped at 3.63 us with a time step too small.

The stronger driver stopped the schematic's stability run and 27 C noise run at tt at their first time step
(trouble with node vdd), while a change of any one of its four sizes let them run, so the fix waits until
the transient benches start robustly from their states. The row is listed as missed on the extracted core.

Init hold-off switches and their drivers stopped the transients
==============================================================

What failed
-----------

Two runs stopped with "Timestep too small", both from the schematic. The start-up run of the
settled-state generator stopped at 946 ns at tt, at the fall of init, when the hold-off switches
were xh9 at 240 um and xh12 at 80 um. Later the stability bench stopped in its first picosecond at
ss_cold and at ff_cold, with ngspice naming the node vdd, while the OTA's local init drivers were
two-inverter chains from init and from init_b.

Cause
-----

Not isolated. The start-up run passed with xh9 at 160 um and xh12 at 40 um. With the drivers removed
and the switch gates tied to the rails, or with one inverter per switch gate, the stability bench
ran at both cold corners. At ff_cold, dropping the initial condition of a single ladder tap also let
it run, which points to a small numerical margin rather than to a circuit fault.

With the input pair at 44 um the same stop came back at tt and ss_hot with the single-inverter
drivers. Dropping the initial condition of d1a alone, or of every OTA node, let the tt run go
through, so the settled state's value on a low-impedance node such as the cascode source is the
likely trigger.

Fix
---

xh9 is 160 um and xh12 40 um, and each switch gate is driven by one inverter from the opposite init
port (halt from init_b, run from init). Each port then carries about 14 fF of gate in the OTA. With
these sizes every small-signal bench runs at the four corners. The fault is not removed, so the
small-signal benches need a start that does not pin the OTA's fast internal nodes.

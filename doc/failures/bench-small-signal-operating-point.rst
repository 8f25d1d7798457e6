Small-signal benches stop at their operating point on the schematic
===================================================================

What failed
-----------

After the settled states were written for the vrefp-lifted early bootstrap and the wider PMOS cascode, the
stability bench stopped at tt and ss_cold, and both noise runs stopped, with "Timestep too small" on node vdd
in the first picoseconds. The operating point had failed first: gmin stepping, source stepping and the
transient search all gave up, and the transient began from NaN.

Cause
-----

The search for the operating point from the held state is fragile rather than wrong. Leaving the outputs,
the bias nodes or the ladder out of the state each made the run at ss_cold converge, leaving the next
stage's ladder taps out made tt converge and broke ff_cold, and a 100 pF capacitor on vdd moved the failure
to other corners. The default search starts with a direct Newton iteration from the held state, which the
fix skips.

Fix
---

The small-signal benches set noopiter, so the operating point starts with gmin stepping. With the states
unchanged, stability converged at all four corners and noise at 27 and 85 C. KLU also converged for
stability, but ngspice 45 runs no .noise with KLU.

Small-signal benches stop at their operating point on the extracted core
=========================================================================

What failed
-----------

With the stage benches on the extracted core at tt (make extracted), the noise deck at 27 C and the
stability deck stopped at the operating point of their transient: dynamic gmin, true gmin and source
stepping all failed, with "trouble with node vdd" at the initial time point. The noise deck at 85 C
converged from its own state (211.75 uVrms). The first run of the same benches, before the init line
was resized and respaced, converged for stability at tt and failed for noise at 27 C; that noise run
converged when the node shunt was lowered from 1 Tohm to 100 Gohm. With 100 Gohm and the states written
after the init line was resized, the schematic's own stability and 27 C noise runs at tt stopped at their
first time step in CI, so the small-signal benches keep 1 Tohm.

Cause
-----

Not found yet. The deck converges when the initial conditions of either the bias block's internal nodes
(fast_b, nf, ng, o1r, pg, pq) or of the OTA's tail and second-stage sources (tail, s5b, s9a, s9b, za, zb)
are left out, and with every internal node of the blocks left out the stability deck reads the margins
of the first run within 0.3 deg. Two groups of settled values contend on the flat netlist, which the
schematic's hierarchy does not show.

Fix
---

None yet; the runs stand as not judged in the README's extracted table. The next step is to give the
blocks' internal nodes as .nodeset rather than .ic, keeping .ic on x, out, cmc and the held bootstrap
nodes, which the op check still compares with the clocked levels.

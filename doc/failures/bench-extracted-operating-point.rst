Small-signal benches stop at their operating point on the extracted core
=========================================================================

What failed
-----------

With the stage benches on the extracted core at tt (make extracted), the noise deck at 27 C stopped at the
operating point of its transient: dynamic gmin, true gmin and source stepping all failed, with "trouble
with node vdd" at the initial time point. The noise deck at 85 C and the stability deck converged from
their states. With a 100 Gohm node shunt in place of the benches' 1 Tohm the 27 C run converged
(190.4 uVrms), but after the phase driver's init path was made stronger (a change that is not kept) the
same shunt stopped the schematic's own stability run at tt, and 1 Tohm stopped its 27 C noise run, while
a change of any one driver size let them run again.

Cause
-----

Not found yet. On the extracted core, with the stronger driver, the stability deck converged when the
initial conditions of either the bias block's internal nodes (fast_b, nf, ng, o1r, pg, pq) or of the
OTA's tail and second-stage sources (tail, s5b, s9a, s9b, za, zb) were left out, and with every internal
node of the blocks left out it read the margins of the converged run within 0.3 deg. The start from a
settled state is numerically fragile: two groups of held values contend, and small changes of the
circuit decide whether the first step converges.

Fix
---

None yet; the 27 C run stands as not judged in the README's extracted table, and the benches keep their
1 Tohm shunt. The next step is to give the blocks' internal nodes as .nodeset rather than .ic, keeping .ic
on x, out, cmc and the held bootstrap nodes, which the op check still compares with the clocked levels.

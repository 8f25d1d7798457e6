Settle run without logic in a folder with capitals
==================================================

What failed
-----------

In CI the planted fault's build ran scripts/settle.py in a copy of the project whose path held capital
letters. The start-up run at tt kept no finished sample ("settle: the run at tt finished 0 of the two samples
that it keeps"), and the fault was not judged.

Cause
-----

ngspice lowers the case of a d_cosim sim_args path, so the phase generator's build was not found, Icarus
printed "Unable to open input file" and the phases never moved. blocksim passed the run, since ngspice
reports no error for it.

Fix
---

blocksim links every d_cosim build into its run folder under a lower-case name and names it relative to that
folder, as signoff does for its own runs, and fails a run whose log says that Icarus could not open its
input. A run in a folder named with capitals then loads the logic.

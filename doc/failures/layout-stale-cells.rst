Stale Magic cells in the build folder
=====================================

What failed
-----------

The second build of the core wrote an empty rovane_core.gds. Magic reported "Failure to read entire
subtree of the cell" on a generated transistor cell of the OTA.

Cause
-----

Each block script starts with ``load BLOCK``, which reads the block's .mag file left in build/layout by the
build before. That file names generated device cells that exist only in the Magic session that made them,
so they came back as unreadable placeholders, and the new drawing reused their names.

Fix
---

The build deletes every .mag file in build/layout before Magic runs, so each build draws from the scripts
alone, and a failed build deletes its GDS.

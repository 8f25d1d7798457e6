Design failures
===============

Each note in this folder records one failure met while the stage was designed or its core drawn, with its
cause and its fix. The circuit notes give figures from the schematic, from the bench or design harness that
the note names, at the corner that it names; the notes whose names start with layout- concern the drawing
of the core in Magic. The design harnesses
were simulated with blocksim and are not kept, because some of them held a block's DC state with ideal
servos.

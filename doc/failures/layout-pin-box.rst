Block pins read in the wrong cell
=================================

What failed
-----------

The first drawing of the core placed the blocks correctly but ran every wire far outside them, over
1.8 mm of width.

Cause
-----

The core's script reads each block's pin with ``findlabel`` after ``load BLOCK``. The box was still set in
the cell loaded before, so Magic answered "The box is not in the same coordinate system as the window"
and returned the old box instead of the pin.

Fix
---

The script sets a box in the block just loaded before it looks for the label.

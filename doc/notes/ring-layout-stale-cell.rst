Layout script painting over its last result
===========================================

While the rail vias were being changed, Magic's DRC gave the same errors at
the same places after each edit of ``layout/ring.tcl``.

Cause: ``load ring -force`` opens ``ring.mag`` when the output folder holds
one, so every run painted over the previous run's layout instead of starting
from an empty cell. Geometry removed from the script stayed in the layout.

Fix: the script deletes ``ring.mag`` before it loads the cell, so each run
draws the whole ring from nothing.

Rail strips of the small arrays
===============================

The first LVS of the drawn ring failed with 70 pmos devices in the layout
against 60 in the schematic, and port VDD lacking 22 pmos sources and drains.

Cause: the Metal2 strip that takes a source column to its rail was drawn
1 um long from the rail. That reaches the starving devices, whose diffusion
ends 0.6 um from the rail, but the band pull-offs, the band inverters and the
phase loads are 1 um wide and end 3.6 um from the VDD rail, so their sources
floated.

Fix: the strip procedure takes both of its ends, and each caller gives the
edge of its own diffusion. LVS then matched.

Operating point of the whole deck
=================================

A plain operating point of the whole deck failed after 124 s and 38,558
iterations with "timestep too small" (typical, schematic).

Cause: the ring's only DC solution is its metastable balance, which the
cross-coupled pairs make steep, so Newton iterations from zero do not settle
on it. This is the likely cause and was not traced further.

Fix: every loop run sets one ring stage apart by ``.ic`` (P0 at VDD, N0 at
0 V) together with vint and vprop. The operating point then converges with
gmin stepping (the transient's own operating point, which ``.ic`` holds), and
the ring starts at once.

Input pair of 8 um2
===================

Seen in the cmp bench at typ (schematic). Input pairs of 16u/0.5u in both cells, with 80 kohm isolation, were tried to lower the offset further. cmpl then failed both decisions at 5 mV and kick_mv_ns rose to 1.7.

Cause: the larger pair loads the latch nodes of cmpl so that they do not resolve within the 0.67 ns pulse, and the gate charge that the dummies do not cancel grows with the pair.

Fix: the pairs were returned to 8u/0.5u and the isolation to 60 kohm.

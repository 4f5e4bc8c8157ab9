Input pair of 8 um2
===================

Seen in the cmp bench at typ (schematic). Input pairs of 16u/0.5u in both cells, with 80 kohm isolation, were tried to lower the offset further. cmpl then failed both decisions at 5 mV and kick_mv_ns rose to 1.7.

Cause: the larger pair loads the latch nodes of cmpl so that they do not resolve within the 0.67 ns pulse, and the gate charge that the dummies do not cancel grows with the pair.

Fix: the pairs were returned to 8u/0.5u and the isolation to 60 kohm.

Pairs of 16u/0.5u are used again in the final cells. The three-cell pulse (1.16 ns at typ) gives cmpl time to resolve, and the retimed dummies keep the kick at most 0.57 mV.ns (see Dummies switching ahead of the pair).

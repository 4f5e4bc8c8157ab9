Offset above 10 mV (3 sigma)
============================

Seen in a mismatch run at typ (schematic, mos_tt_mismatch, seeds 1 to 20, 50 ns clock). The differential input was ramped by 1 mV a clock from -20 to +20 mV and the offset read at the first clock that set OUT high. With latch devices of 0.13 to 0.26 um2 the spread was 11 mV (cmph) and 4.5 mV (cmpl). A run with mismatch on the latch devices alone gave 5.9 mV for cmph, against 2.6 mV with mismatch on the input pair alone.

Cause: the cross-coupled pairs are in the signal path before regeneration starts, and their offset is divided only by the ratio of the input pair's transconductance to theirs, which is below 2.

Fix: input pairs of 8u/0.5u and latch devices of 1 to 2 um2 on the side that switches first (cmph nmos and pmos 4u/0.5u, cmpl pmos 4u/0.26u, cmpl nmos 2u/0.26u). Buffering the latch nodes also removed a hysteresis of a few mV.

Status: still open. The cmpoff bench ramps vint by 1.5 mV a clock and reads the trip point at the pins, and it gives the figures below (schematic, 20 mismatch samples, seeds 1 to 20). Offset is the trip point minus the threshold, in mV.

======  ==========  ===========  ===============  ==========  ===========  ===============
corner  cmpl mean   cmpl sigma   cmpl +/-3 sigma  cmph mean   cmph sigma   cmph +/-3 sigma
======  ==========  ===========  ===============  ==========  ===========  ===============
typ     -0.7        4.7          -14.7 to 13.4    -0.2        5.0          -15.3 to 14.9
slow    0.2         4.9          -14.5 to 14.8    -0.4        5.8          -17.7 to 17.0
fast    -0.2        6.0          -18.1 to 17.6    -0.5        5.7          -17.4 to 16.5
======  ==========  ===========  ===============  ==========  ===========  ===============

With mismatch on the input pair alone (typ, seeds 1 to 10) the spread was 2.1 mV for cmpl and 3.6 mV for cmph, and with mismatch on the cross-coupled devices alone 3.7 and 5.3 mV. The latch is still the larger part in both cells, and the NMOS pair of cmph alone comes to about 11 mV at 3 sigma. Meeting 10 mV is likely to need an input stage that integrates before the latch regenerates (a double-tail comparator), so that the latch offset is divided by a larger gain, and about twice the pair area in cmph, with its gate charge cancelled as now. Larger latch devices in cmpl alone did not resolve within the pulse (see Larger NMOS latch devices in cmpl).

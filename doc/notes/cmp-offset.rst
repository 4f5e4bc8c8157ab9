Offset above 10 mV (3 sigma)
============================

Seen in a mismatch run at typ (schematic, mos_tt_mismatch, seeds 1 to 20, 50 ns clock). The differential input was ramped by 1 mV a clock from -20 to +20 mV and the offset read at the first clock that set OUT high. With latch devices of 0.13 to 0.26 um2 the spread was 11 mV (cmph) and 4.5 mV (cmpl). A run with mismatch on the latch devices alone gave 5.9 mV for cmph, against 2.6 mV with mismatch on the input pair alone.

Cause: the cross-coupled pairs are in the signal path before regeneration starts, and their offset is divided only by the ratio of the input pair's transconductance to theirs, which is below 2.

Fix: input pairs of 8u/0.5u and latch devices of 1 to 2 um2 on the side that switches first (cmph nmos and pmos 4u/0.5u, cmpl pmos 4u/0.26u, cmpl nmos 2u/0.26u). Buffering the latch nodes also removed a hysteresis of a few mV.

Status: still open. With the final cells the spread is 4.4 mV for cmpl and 4.9 mV for cmph (19 samples each, means 2.4 and 2.9 mV, which include up to 2 mV of ramp quantisation and hysteresis at this clock rate). One cmph sample exceeded 13 mV before the run stopped on a time step. This is about 13 to 15 mV at 3 sigma. A wider pair made cmpl too slow for the pulse, so the next step is a longer pulse for cmpl and larger latch devices, paid for in kick.

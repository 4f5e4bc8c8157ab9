Comparator evaluation pulse too short
=====================================

Seen in the cmp bench at typ (schematic). With one sg13g2_dlygate4sd1_1 in the pulse path the evaluation pulse was 0.15 ns wide and no latch resolved. With one sg13g2_dlygate4sd3_1 it was 0.40 ns, which was enough for cmph at 25 mV, but the latch nodes of cmpl had only reached about 0.5 V when the pulse ended, so its hold latch never switched.

Cause: the PMOS-input latch regenerates more slowly than the NMOS one, and a single delay cell gives less time than either needs at 5 mV.

Fix: two sg13g2_dlygate4sd3_1 in series. With the final cell the pulse is 0.65 ns at typ, 1.04 ns at slow and 0.49 ns at fast.

A third cell was added later, because two left cmpl undecided at ss and -40 °C (see cmpl undecided at the slow corner when cold).

Self-biased amplifier too slow for the overspeed clock
======================================================

The first d2s was a complementary self-biased amplifier (input pairs of 1u nmos and 2u pmos,
tails of 2u and 4u gated from the amplifier's own bias side) followed by two inverters. In a
frequency sweep of d2s into div2 and cnt with wire loads (typical, schematic, input 0.2 to
1.0 V through 1 kohm with 15 fF), OUT swung only from 0 to 0.73 V at 3.0 GHz and stayed low at
4.0 GHz. It worked at 2.0 GHz.

Cause: with the inputs resting at mid-supply both tails sat in triode with about 50 mV across
them, and the whole cell drew 50 uA. The amplifier output could not slew its own drains and the
first inverter within a 170 ps half period.

Fix: the ring swing of 0.8 V is large enough to drive inverters directly. Each input now drives
a 0.5u/1u inverter, and a cross-coupled pair at 0.4 of that drive pulls the two inverter outputs
apart, so OUT switches near the crossing of INP and INN. The same sweep passes up to 5.0 GHz
at typical and d2s draws 28 uW at 600 MHz in the div bench.

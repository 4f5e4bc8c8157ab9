Offset bench stalled at a clock edge
====================================

Seen in the cmpoff bench at typ with mismatch (schematic). Now and then a sample stopped with "timestep too small" at node xckbuf.net1, inside the kit buffer that drives the comparator clock, well before the ramp crossed either threshold. Both offsets of that sample were then unmeasured, which voids the run. Seed 12 of one design and seed 8 of another stalled, with no pattern in the design.

Cause: trap integration rang at the 100 ps corners of the ideal pulse source driving the buffer directly. The 1 ns step cap already in the deck did not prevent it.

Fix: the clock source has 200 ps edges behind 200 ohm, as a driving gate would have. The resistor alone cured seed 12 but not seed 8 of the later design, and the slower edges cured that one too (4.8 mV for cmph). `.option xmu=0.45` also cured it but was not kept, to leave the integration method as in the other benches.

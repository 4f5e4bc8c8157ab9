Self-timed end of evaluation
============================

Seen in the cmp bench at typ (schematic). The evaluation pulse was ended by an and4 gate as soon as either latch node fell. The pulse ended when the falling node was at about 0.4 V, the precharge pulled it back before the hold latch had switched, and the stored decision did not change.

Cause: the gate that ends the pulse switches at about the same threshold as the hold latch, and the precharge is faster than the two NAND delays the latch needs to change state.

Fix: the self-timed end was removed, and the pulse is set by the delay cells alone.

Hysteresis from the hold latch load
===================================

Seen in the cmp bench at typ (schematic). cmph decided correctly at 25 mV of input but repeated its previous decision at 5 mV.

Cause: the latch nodes drove the NAND inputs of the hold latch directly. The input capacitance of a NAND gate depends on whether its other input lets the output switch, so the load on the two latch nodes depended on the stored state and favoured the previous decision.

Fix: each latch node drives one kit buffer (followed by an inverter in cmpl), and only these drive the NAND gates, so both nodes see the same load in every state.

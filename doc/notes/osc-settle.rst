Oscillator bench start-up window
================================

The osc bench was tried with its start-up window cut from 5 ns to 2.5 ns
(osc bench, typical corner, schematic). The band frequencies moved by up to
+0.42 % (band 5 at VWL) and kvi by -0.9 %, against a 0.1 % accuracy goal.

The ring is released from the rail state that the operating point holds, so
its supply current steps and VCN and VCP still move for several nanoseconds.
A measurement that starts at 2.5 ns sees part of that tail.

The 5 ns start-up window is kept. The time is saved elsewhere instead: the
first run, the maximum-frequency step, the per-run reset and the first
Newton pass of every operating point.

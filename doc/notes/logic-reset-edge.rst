Unknown TAP count after a reset held from time zero
===================================================

The first run of the logic bench on the model held rst_n low from time zero.
The search then read an unknown TAP count, and BAND went unknown at the first
binary step (logic bench, seed parameters at typ, model).

Cause: the TAP and FB domains are reset asynchronously, but Icarus only runs
an ``always_ff @(posedge clk or negedge rst_n)`` block on an event. A reset
that is already low when the simulation starts gives no falling edge, and TAP
and FB do not toggle while EN is low. Their reset synchronisers and counters
kept their unknown start values, and the counters stayed unknown once TAP ran.
Silicon does not behave this way, because the reset pin holds the flip-flops
cleared for as long as it is low.

Fix: the testbench starts with rst_n high and drives it low after 1 ns, so
every domain sees the falling edge. The reset test checks the same case with
TAP and FB stopped. Every other testbench around ``rajtik_logic`` must do the
same.

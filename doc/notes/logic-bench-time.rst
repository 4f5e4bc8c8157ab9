Logic bench run time
====================

The first complete logic bench took 212 s of CPU time for 205 us of simulated
time (seed parameters at typ, model), against 2 minutes for the whole bench.
About 85 s went into 20 us of the locked loop after the frequency step and
during the slow window-edge ramps, at about 5 s per microsecond.

Cause: the filter model refreshes vint and vprop every 2 to 20 ps while a pump
is on, and every refresh looks the ring's tuning table up again. A loop that
tracks a ramp runs its pumps in every reference cycle, and moving vint from
vmid to a window edge and back by ramping ``f_scale`` took 16 to 26 us of such
tracking for each edge. The table probe also waited for three presets.

Fix: the table probe places vint with ``dut.set_state`` and reads every band
at vmid and 10 mV on either side of vtl and vth. The edge case places vint
10 mV inside the edge in the same way and sets ``f_scale`` from that table, so
that the oscillator keeps its frequency. It then moves ``f_scale`` in five
steps over 0.5 us to the value that puts the loop's equilibrium 10 mV beyond
the edge, and back. After the 30% frequency step the logic is disabled as
soon as LOSS_OF_LOCK is seen, so the loop never has to reacquire. With the
committed typical parameters the whole bench takes 29 s under ``signoff sim``.

Kick from the bare input pair
=============================

Seen in the cmp bench (schematic). With the pair driven straight from the pins, kick_mv_ns was 2.1 at typ with a 0.4 ns pulse, and the same cell with input isolation and a 0.7 ns pulse gave 2.2 at typ, 2.1 at slow and 9.8 at fast against a budget of 1.

Cause: when the tail switches on, each input device goes from off to strong inversion and then to triode, and draws about 16 fC from its gate. Half of the integral comes during evaluation. The other half comes from the charge that the 10 kohm source supplies meanwhile, which decays with the 100 ns time constant of vint after the reset returns the gate charge. An RC filter in front of the gate does not change this integral, because the displaced charge is all of one sign.

Fix: each input gate carries a dummy device of the pair's size whose source and drain are tied to the evaluation signal. It is inverted at rest and turns off during evaluation, while the pair does the opposite, so the total gate charge is about the same in both states. What remains is a short kick of both signs, which the input isolation (60 kohm rppd, 0.38 pF cap_cmim) averages before it reaches vint. kick_mv_ns is now 0.76 at typ, 0.83 at slow and 0.72 at fast (cmp bench, schematic).

The dummies were later moved one buffer delay behind the pulse and sized against the pair (see Dummies switching ahead of the pair), which brought the kick to 0.18 at typ and at most 0.57 over the corners with pairs of twice the area.

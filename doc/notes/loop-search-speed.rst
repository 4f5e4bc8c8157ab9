Open-loop search runs on the whole deck
=======================================

The first transistor loop ran the band search on the whole deck with a step
of at most 20 ps. Each 60 ns search run took 66 to 72 s (typical, schematic),
and a profile of a 20 ns run showed 89% of the time in device evaluation, at
about 4 ms an iteration and 4.4 iterations a time point.

Cause: the detector, counter and comparators (about 300 of the 700
transistors) are evaluated at every step though the search only needs the
oscillator and its loads, and the 20 ps limit asked for 83 steps a cycle at
600 MHz where 50 serve.

Fix: the search runs drop the detector, counter, tap dividers and comparators
and tie the pump inputs off, and every run is limited to 33 ps a step. A
search run now takes 18 to 29 s, and the closed-loop run of 1.5 us about
18 minutes, both on one core.

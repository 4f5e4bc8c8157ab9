Loop with stand-ins and transistor dividers too slow
====================================================

The design-aid loop (``benches/loop.py --aid``) ran 1.5 us in 38 s with every
block behavioural. With bias, d2s, div2, cnt, cmpl and cmph swapped for their
transistor cells and the rest still behavioural, the closed-loop run had
reached only 0.67 us after 7 minutes (typical, schematic), and it was stopped.

Cause: ngspice lowers trtol from 7 to 1 as soon as the deck holds an XSPICE
device, so the transistor cells were stepped several times finer than they
need.

Fix: the remaining blocks were swapped in one step, and the stand-ins are
kept for the all-behavioural aid only. The whole transistor deck has no XSPICE
device and runs 1.5 us in about 18 minutes on one core.

Frequency probe too short at the slow corner
============================================

With mismatch at the slow corner, 14 of 20 samples of the obuf bench gave no figures (schematic). The probe run that starts the band search failed to find its fifth rising edge of P2.

Cause
-----

The probe lasts 12 ns and counts four periods after a 4 ns start. The search begins in band 3 at VMID, where the slow corner runs near 500 MHz, so four periods need 8 ns plus the wait for the first edge, which is more than the probe holds.

Fix
---

The probe counts two periods, which fit down to about 300 MHz, and the second probe refines VINT in the chosen band. Every sample at every corner now finds its band and runs within 1% of 600 MHz.

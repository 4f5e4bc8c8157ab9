Band ratio below 2 with a floor of 0.1 VDD/R
============================================

With the floor at 0.1 VDD/R the converter current rose by 2.07 across the
window, but the ring frequency rose by only 1.88 in band 3 and 1.83 in band 7
(osc bench, typical, schematic). Kvi at vmid was 771 MHz/V at 609 MHz.

Cause: the ring frequency follows the starving current to the power 0.87,
because the input devices add a delay that does not scale with the current.

Fix: the floor copy is 0.31 of the floor converter (VDD/(32 R)), and R is
shortened by the same factor to keep 600 MHz at vmid in band 3. The osc bench
then gives a ratio of 2.08 in band 0, 2.05 in band 3 and 1.98 in band 7, and
Kvi of 865 MHz/V at 608 MHz (typical, schematic).

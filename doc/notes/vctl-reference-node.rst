Shared reference node
=====================

The two forcing resistors first returned to a common node Z, held at
0.2 VDD by a third amplifier and an NMOS sink, so that the sum of both
currents is (vint + vprop - 0.4 VDD)/R.

Cause of the first failure: Z took its level from vmid through a divider of
rhigh, and the divider's 23 kΩ of thermal noise reached the output 3.2
times. The converter's noise referred to vint rose from 49 to 78 nV/√Hz at
1 MHz and to 73 nV/√Hz at 10 MHz (slow, -40 °C).

Cause of the second: with a quiet local reference, Z must stay put at the
loop's frequencies, because at higher ones the proportional current flows
into Z and cancels itself. The fast sink loop rang. A 10 mV vprop step in the
design deck set Z swinging between 0.04 and 0.58 V at fast and -40 °C.

Fix: no Z. Each forcing node has 1.32 R to ground and 4.17 R from VDD, so
the forcing device carries (vint - 0.24 VDD)/R with nothing but resistors
around it. The same step settles with 28 % overshoot at fast and -40 °C and
16 % at slow and 125 °C.

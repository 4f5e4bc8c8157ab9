Larger NMOS latch devices in cmpl
=================================

Seen in the cmpoff bench at typ (schematic). With the NMOS cross-coupled pair of cmpl enlarged from 2u/0.26u to 4u/0.5u (2 um2) to lower its share of the offset, OUT of cmpl stayed high over the whole ramp, nominal and with mismatch. In the last clock the latch nodes peaked at 0.40 V (LA) and 0.72 V (LB), and the hold latch never changed state.

Cause: in cmpl the latch nodes start at VSS and are pulled up through the PMOS side. The larger NMOS devices add capacitance to both nodes and start to conduct as soon as the nodes rise, so neither node reaches the switching point of its buffer within the 0.65 ns pulse.

Fix: the devices were returned to 2u/0.26u. Larger latch devices in cmpl need a longer evaluation pulse first, which costs kick.

With the three-cell pulse (1.16 ns at typ, 1.35 ns at ss and -40 °C) the NMOS pair of cmpl is 4u/0.5u in the final cell and resolves at every corner and crossing.

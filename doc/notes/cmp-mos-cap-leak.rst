Gate leakage of MOS decoupling on the inputs
============================================

Seen in the cmp bench at typ (schematic). With an sg13_lv_nmos of 50 um2 as the local capacitor on each cmph input, vint sat 0.02 mV below its source before the first clock. This is a gate current of about 2 nA, which the integral pump would have to supply in lock.

Cause: gate tunnelling through the thin oxide of a large inverted device.

Fix: the local capacitors are cap_cmim, which carry no DC current.

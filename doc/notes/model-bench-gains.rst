Loop gains for the equations' bandwidth
=======================================

Beside each bandwidth and peaking measured on the model, the model bench
prints the figures of the linear loop equations, with the model's own gains
at the same operating point and half a reference period of delay. The first
version read the ring's frequency 1 ps after moving vint or vprop by 5 mV
either way. Once the ring model followed its control through the
converter's poles, that reading gave Kvi from -24 to +13 GHz/V and a negative
Kvp (model bench, committed typical fit), and the equations could not be
evaluated.

Cause: 1 ps after a step the frequency still holds the converter's state,
and waiting for it to settle lets vprop relax toward vmid through Rp and C2
(17 ns).

Fix: Kvi and Kvp are taken as the slopes of the ring's fitted table
(``table_hz``) at the locked vint and at vprop = vmid, times the anchor and
``f_scale``. The pump currents are read with UP or DN forced at the pumps'
inputs, so that they carry the fitted pulse gain of detector pulses.

Ring start at sf and 125 °C
===========================

The crossing run of commit 102bab9 (``make crossings``, schematic with wire
loads, outside CI) missed two rows that the sign-off corners meet.

The osc bench's start check, which begins with every stage's outputs equal
(1,0,1,0) in band 7 with vint at VDD, found the ring still in that state at
sf, 1.20 V and 125 °C (``start_ok = 0``, the difference of p0 and n0 stayed
within 0.4 mV over the run). The same check passed at sf and -40 °C, at every
other crossing and at the typical, slow and fast corners, and it passed at
every crossing with the earlier converter. With vint at VDD the new converter
drives the starving devices harder than the earlier one did, whose push was
capped. The cause is not analysed further and no fix is made, so the case
stands in ``signoff/pending`` as ``crossing_ring_start``. The start from the
logic's preset (vint at vmid) is not affected, and the model bench's starts
with vint at VDD all locked.

The converter's smallest Kvp/Kvi read 0.949 at fs, 1.20 V and 125 °C against
0.95 (vth), 0.1% short, while the sign-off corners read 0.960 or more. It
stands in ``signoff/pending`` as ``crossing_vctl_gain_ratio``.

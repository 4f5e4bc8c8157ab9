Integral pump across the window
===============================

The pfd bench held vint at vmid only. Run by hand with vint at 0.30, 0.34,
0.66 and 0.70 of VDD (schematic, ss, 1.14 V), the aligned cycle's net charge
of the pump with the cascoded single-stage follower read +69 and -96 ps at
125 C and +21 and -163 ps at -40 C at the window's ends, against 25 ps. At
the top the cascodes, whose gates sat at oa, left the input pair without
drain voltage, and vdum fell 27 to 59 mV below vint. At the bottom the
pair's 15 uA tail ran out of headroom.

With an ideal follower in its place the same runs still gave +24 ps at 0.30
VDD (ss, 125 C) and -26 ps at 0.70 VDD (ff, -40 C). The rest was the static
mismatch of the two sources, 2.9 to 4.3% at the bottom of the window, times
the both-on time of 0.6 to 0.7 ns.

A folded-cascode follower with a weak-inversion NMOS pair covered the
window, but its gain at these currents was only 30 to 40 and vdum moved
10 mV off vint across it. A two-stage follower whose second stage runs at
the load's current density keeps the pair's drains equal and stays within
0.4 mV of vint from 0.30 to 0.70 VDD at every corner and temperature end.

The static mismatch is now taken out by a replica of the up and down
branches whose node an amplifier holds at vint by trimming the up source's
gate. Without a dc path on the replica node the operating point did not
converge at ss and -40 C, even with only an ideal resistor of 100 Gohm added,
so 1.2 Mohm of rhigh ties it to vdum. With the amplifier's offset of up to
14 mV that resistor costs at most 0.7% of mismatch, against 4.3% before.

The dummy switch had been made 10% narrower than the output switch to centre
the old follower's offset. With vdum on vint that step put the offset at -15
to +7 ps. Making the two switches equal gave -4 to +13 ps.

Integrating the aligned cycle's current with the default charge tolerance of
10 fC moved the figure by up to 10 ps between runs of one circuit, because
the charge is a few tens of aC. The pfd bench and the model fit now set
chgtol to 1e-16, which agrees with a run at a 5 ps step and a tenth of the
relative tolerance within 1.2 ps.

Ring held in the common-mode state
==================================

With the header and footer of each inverter carrying equal currents, the ring
started from the state in which every stage has both outputs equal (1, 0, 1, 0)
did not oscillate. In a prototype deck of the ring with an ideal current into
the vcn diode (typical, schematic, band 7, 20 to 150 uA per diode), P0 and N0
stayed at 0.98 V for 20 ns.

Cause: the cross-coupled pair returns through the starved footer, so in a stage
whose outputs are both high it can pull down no more than the footer current,
while the header pushes in the same current. Four inversions hold the state.

Fix: the footer runs 1.5 times the header current per unit (vcp diode sized
against the header unit). The pair then wins in a stage with both outputs high,
both outputs fall into the switching region and the ring starts. At 1.33 the
same deck still latched at 150 uA, at 1.5 it started at 60, 150 and 200 uA.
The cost is a slower rising edge, about 30% less frequency per unit of current.

Operating point of the extracted ring
=====================================

With the drawn ring in place of the schematic, the ringosc bench gave no
value at the slow corner and -40 °C: gmin stepping and source stepping failed
and the transient's operating point with the initial condition on P0 and N0
did not converge. The schematic in the same deck converged at once, and the
extracted ring converged at the other five corner and temperature points.

Cause: the ring has more than one DC solution (the metastable point with
every output near mid-rail and latched states held by the cross-coupled
pairs). The extracted netlist has each finger as its own device, so Newton's
iteration starts from a different point. An operating point of the same deck
with the layout flag ``pre_layout`` removed from the devices converged, but
to P0 near 0 V, which is one of the latched solutions.

Fix: the ringosc deck sets ``rshunt=1e12``, which adds 1 TΩ from every node
to ground (1.2 pA at VDD, far below any current in the ring). The operating
point then converges with the initial condition, and the ring oscillates at
723 MHz at slow and -40 °C (band 7, vint at vth). The other benches that
simulate the extracted ring start from their own initial conditions without
this option. A deck that fails the same way gets the same option, with this
note.

Coupling caps settling after the ring starts
============================================

In the first ring-driven version of the obuf bench (typ, schematic, no mismatch) the duty of OUTP climbed from 47.7% to 49.2% over the first fifteen cycles after a 12 ns settling time, and OUTN fell from 50.8% to 49.2%. The 20-cycle means (49.0% and 49.4%) then disagreed with the mean over the last 8 cycles that the duty post script reports.

Cause
-----

The ring starts from an initial condition with P2 at VDD and N2 at VSS, so the operating point charges each 150 fF coupling cap with 0.6 V more than it holds while running. That charge leaves through the 47 kohm feedback resistor only, which takes about 20 ns.

Fix
---

The bench sets the buffer gates by initial condition to VDD (GATEP) and VSS (GATEN), the state they hold beside a running ring. The duty then stays within 0.15% from the first cycle, and an 8 ns settling time is enough. The cell itself is unchanged, because in the loop the ring starts long before the clock is used.

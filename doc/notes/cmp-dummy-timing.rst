Dummies switching ahead of the pair
===================================

Seen in the cmp bench at typ, 125 °C (schematic, three delay cells, pairs of 4 um2). kick_mv_ns was 0.94, with cmpl the larger part, and a pair of twice the area would have doubled it. Probing the gate of the vint input of cmpl showed a dip of 44 mV within 0.5 ns of the evaluation edge, a residue of -3 to -6 mV for the rest of the pulse, and a step of +6 mV at its end. The vint node followed with a dip of 29 uV and a return of about 30 ns.

Cause: the dummies had their source and drain on the pulse itself, while the pair switches on only once its tail node has followed the pulse through the tail device. Each dummy therefore turned off about 0.2 ns before the pair turned on, and turned on again about 0.15 ns before the pair turned off, so the gate lost its charge balance at both edges. Because the displaced charge has one sign for the duration of each mismatch, the input isolation does not average it. The residue during the pulse comes from the pair carrying less channel charge in evaluation than a dummy at rest.

Fix: the dummies are driven by a sg13g2_buf_4 from the pulse, one buffer delay late, so that they switch together with the pair at both edges. Driving them from an inverter on the tail node instead was worse (0.99 at typ, 125 °C), because the inverter's threshold is crossed later than the pair's. The dummies are then sized against the residue: 12u of 16u in cmpl (PMOS) and 14u of 16u in cmph (NMOS). In cmpl, 10u dummies against an 8u pair gave 1.42 and 6u gave 0.27, so the ratio is the sensitive knob. With pairs of 8 um2 in both cells the kick is at most 0.57 mV.ns over the corners, both temperature ends and the crossings (cmp bench, schematic), against 0.98 before with half the pair area.

Decisions upset by the kick on the ladder tap
=============================================

Seen in the cmp bench at typ (schematic). With the dummy devices on the inputs and no input isolation, cmph decided wrongly at 5 mV in both directions while cmpl still decided correctly.

Cause: the dummies release their charge on the evaluation edge and the pair draws its charge a little later, so each input gets a kick of about 19 fC of both signs during the decision. vint (10 pF) moved by 2 mV and the ladder tap (1 pF behind 30 kohm) by 18 mV, which is a differential error far above 5 mV.

Fix: each input reaches the pair through an rppd (20 kohm at first, 60 kohm in the final cell) with a 0.38 pF cap_cmim to VSS at the gate. During the decision both gates see the same local capacitance, whatever the source impedance behind them.

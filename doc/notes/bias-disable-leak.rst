Bias supply current with EN low
===============================

The first version of the bias cell drew 53.8 uA from VDD with EN low (bias bench, typ, schematic,
en_off_ua), more than the 44.5 uA it drew enabled.

Cause
-----

With EN low, MP11 pulls the pump reference gate node to VDD. VTL and the sense node are then at
VSS, so MP8 conducts backwards from the gate node into the tail, and MP7 passes that current on
into the load diode MN7. The path from VDD to VSS runs through MP11, MP8, MP7 and MN7.

Fix
---

The load pair MN7 and MN8 now has an NMOS footer (MN10, gate on EN). With EN low the path is open,
and the bench reads 0.004 uA at typ and 0.49 uA at fast, 125 C (schematic), which is leakage.

Proportional pump compliance at the slow corner
===============================================

The first cpp used the same 100 kohm per finger source degeneration as cpi.
The cpp bench at the slow corner (schematic) gave a down current at
VMID - 0.3 V that was 13.7% below its VMID value at TRIM = 15.

At 1.14 V the output is 0.27 V there, and the 0.14 V drop across the
degeneration at TRIM = 15 left the down source in triode.

The cpp degeneration was halved to 50 kohm per finger and its NMOS switches
widened to 4u. The cpp bench then gave a worst deviation of 6.5% (slow),
4.8% (typical) and 5.0% (fast) over TRIM 0, 6 and 15.

Integral pump current high at TRIM 6
====================================

The first cpi gave 2.43 uA at TRIM = 6 (typical corner, schematic), 22% over
the 2 uA target, and a trim span of 1.88 instead of 2.0.

The DAC's PMOS units (l = 2u) saw about 0.4 V more drain voltage than their
diode, and the NMOS copy of IREF about 0.2 V more than the IREF diode. Both
added current through channel-length modulation, and the DAC's gain fell as
its output node rose with the code.

The DAC units were lengthened to l = 4u, and the PMOS diode was given 16
fingers against 15 base units, which takes out the 6% that the IREF copy
gains. The cpi bench then gave 2.06 uA at TRIM = 6 and 1.50 and 2.89 uA at
codes 0 and 15 (typical).

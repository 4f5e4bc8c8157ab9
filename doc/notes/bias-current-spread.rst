Bias current over temperature
=============================

NBIAS and PBIAS first came straight from the beta multiplier (MN1, MP1, MP2, and MN2 with R1),
whose core runs in moderate inversion. Its current rises with absolute temperature, and the
temperature coefficient of rppd (170 ppm/K) is too small to offset it. The corner shifts the
current a little less than the temperature ends do, and the two add at slow, -40 C (cold, high
rppd) and at fast, 125 C (hot, low rppd).

The table gives the NBIAS mirror current of that version (bias bench, inbias_ua, schematic).

======  ======  =========  ===============
Corner  Temp C  inbias_ua  Change from typ
======  ======  =========  ===============
typ     27      10.43      0
typ     -40     8.28       -21%
typ     125     14.30      +37%
slow    125     11.78      +13%
slow    -40     6.65       -36%
fast    -40     10.24      -2%
fast    125     17.43      +67%
======  ======  =========  ===============

Fix
---

NBIAS and PBIAS are now taken from the pump reference, which forces VTL across R6 and so sets a
current of VTL/R6. That current tracks VDD and the rppd corner but hardly moves with temperature.
MP12 shares the gate of MP9 at 1.9 times its width and feeds the NBIAS diode MN11. MN12 copies
NBIAS into the PBIAS diode MP13. The ratio of 1.9 centers the output on 10 uA over the corners.
MN13 and MP14 hold the outputs off while EN is low.

The beta multiplier stays, now on its own nets (ncore, pcore) with its start-up, and only biases
the tail of the reference amplifier (MP6). The amplifier sets VTL on R6 whatever its tail current
is, so the core spread no longer reaches the outputs.

Note that the outputs are no longer constant-gm. An amplifier biased from NBIAS now runs at a
nearly fixed current, so its gm follows mobility and rises towards -40 C.

Feeding the diodes half from the core and half from VTL/R6 was not taken. By arithmetic on the
table above it would still leave about +40% at fast, 125 C.

Results
-------

The table gives the bias bench figures of the new version (signoff runs, schematic).

======  ======  =========  =========  =======  ========  ================
Corner  Temp C  inbias_ua  ipbias_ua  iref_ua  power_uw  en_startup_us
======  ======  =========  =========  =======  ========  ================
typ     27      10.04      10.07      5.24     82.9      0.27
typ     -40     10.13      10.14      5.29     75.9      0.26
typ     125     9.89       10.00      5.15     95.7      0.27
slow    -40     8.53       8.21       4.48     60.0      0.32
slow    125     8.37       8.23       4.37     75.7      0.33
fast    -40     12.10      12.51      6.30     95.9      0.22
fast    125     11.93      12.34      6.19     121.6     0.21
======  ======  =========  =========  =======  ========  ================

NBIAS stays within -16% and +21% of 10 uA and PBIAS within -18% and +25%. PBIAS reads a few
percent above NBIAS at fast because MN12 sits at a larger drain voltage than the diode MN11.
At every run, startup_us is at most 0.11 us, en_off_ua at most 0.57 uA (fast, 125 C), and the
ladder fractions are within 0.001 of 0.34, 0.50 and 0.66.

Bias current over temperature
=============================

NBIAS and PBIAS come from a beta multiplier whose core (MN1, and MN2 with R1) runs in moderate
inversion. Its current rises with absolute temperature, and the temperature coefficient of rppd
(170 ppm/K) is too small to offset it. Across the three corners the current stays within +13% and
-2% of its typical value, but the temperature ends move it further.

The table gives the NBIAS mirror current from the bias bench (schematic).

======  ======  ==========  ================
Corner  Temp C  inbias_ua   Change from typ
======  ======  ==========  ================
typ     27      10.43       0
typ     -40     8.28        -21%
typ     125     14.30       +37%
slow    125     11.78       +13%
slow    -40     6.65        -36%
fast    -40     10.24       -2%
fast    125     17.43       +67%
======  ======  ==========  ================

Cause
-----

Slow at -40 C joins the cold end with high rppd, and fast at 125 C joins the hot end with low rppd,
so the rppd corner adds to the temperature term there.

Status
------

Not fixed. The spread of about ±30% holds at the three corners and at typ, -40 C. It is missed at
typ, 125 C (+37%), slow, -40 C (-36%) and fast, 125 C (+67%). The core holds the gm of MN1 near a
fixed fraction of 1/R1, so amplifiers biased from NBIAS keep their gm. A block that needs a steadier
current can take it from IREF, which stays within -17% and +20% of 5.24 uA over the same runs.
Feeding the NBIAS and PBIAS diodes half from the core and half from a copy of the pump reference
current (VTL/R) would roughly halve the temperature term at about 24 uW more. That figure is
arithmetic on the table and has not been simulated.

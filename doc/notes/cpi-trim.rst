Trim switches starved at the slow corner
========================================

The first trim DAC switched each PMOS unit into the NMOS diode through an
NMOS switch of 0.5u/0.13u driven by the TRIM bit. The cpi bench at the slow
corner (schematic) gave 2.32 uA at TRIM = 15 against 2.06 uA at TRIM = 6,
far short of the 30/21 ratio, while the typical corner was close.

The diode node sits near 0.6 V at ss and 125 C, so the NMOS switch had about
0.5 V of gate drive and could not pass the 8-unit current. Its unit went into
triode at 1.1 V.

The switches are now PMOS devices of 1u/0.13u driven from the inverted bits,
with full gate drive at every corner.

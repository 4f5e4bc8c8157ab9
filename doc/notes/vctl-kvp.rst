Proportional gain not held at 2 Kvi over corners
================================================

The first converter added the proportional current through a degenerated NMOS
pair (40 um per side, 0.45 kohm of degeneration) whose tail was 35% of the
current at vmid. It gave Kvp/Kvi = 2.03 at typical but drifted with
temperature and supply (osc bench, schematic):

======  ========  ========  ========
corner  -40 C     27 C      125 C
======  ========  ========  ========
typ     2.44      2.03      1.60
slow    2.31      1.92      1.52
fast    2.58      2.15      1.70
======  ========  ========  ========

Cause: with a saturation of 35% and a slope of 2/R, the linear range of the
pair is about 0.1 VDD, so its own 1/gm makes up about nine tenths of R/2. That
share follows kT/q over VDD/R, and no sizing of such a pair removes it.

Effect on the loop: the trim measures Kvp Ip Rp, so an ideal trim at the
operating temperature sets fc to 1.55 MHz and leaves only fz/fc to follow
Kvi/Kvp. A trim made at one end of a -40 to 125 C ramp is not repeated,
however, and the linear loop (type II, ripple pole, half a reference period of
delay) then gives a bandwidth of 1.46 to 1.62 MHz when trimmed cold and judged
hot, and 3.76 to 4.32 MHz the other way round, outside 1.75 to 3.25 MHz at
every corner.

Fix
---

The proportional current is now set by a resistor. Two amplifiers of the same
kind as the vint loop hold XA at vprop and XB at vmid, and RD between them
carries Ir = (vprop - vmid)/RD. Each node has a sink Ib (MTA, MTB), so MSB
carries Ib - Ir. MCP adds 4 Ib to VCN and MKB, MKD and MKM remove 4 I(MSB),
which leaves 4 Ir. The push saturates at +4 Ib when MSB turns off and at -4 Ib
when MSA turns off, about 35% of the current at vmid, because Ib is copied
from the vmid converter and scales as VDD/R. The output is read on the vmid
side alone, because with vprop at a rail the vprop amplifier drives MSA into
the linear region, where a copy of it no longer mirrors its current.

The amplifiers' loop gain is about 30, so XA - XB is 0.92 of vprop - vmid.
RD is therefore 8 rppd segments of 9.05 um rather than 10.2 um, which puts the
ratio at 2.01 at typical. Each amplifier is compensated by 0.1 pF and 10 kohm
from its output to its resistor node (see vctl-common-mode). The proportional
path then has its -3 dB point between 55 MHz (slow, 125 C) and 107 MHz (fast,
-40 C) and a phase of -2.6 to -6.0 degrees at 1.5 MHz. The pair it replaces
reached 240 to 380 MHz and -0.5 degrees.

Power was taken back in the bias of the amplifiers. The vint amplifier's tail
is 5 uA instead of 10 uA, each new amplifier has 5 uA, and the vmid amplifier,
whose input is static, has a quarter of NBIAS.

Attempts
--------

All three were dc sweeps of a prototype converter into one ring footer unit,
at typ, slow and fast with -40, 27 and 125 C (schematic).

1. PMOS flipped voltage followers, bulk on source, with RD between their
   sources. The sources sat at vmid + Vsg, 1.09 V at typical and 1.11 V at
   slow and -40 C with VDD at 1.14 V, so the shunt devices left saturation.
   The footer current at vmid fell from 81 uA to 20 uA at slow, -40 C, and the
   ratio ranged from 1.47 to 4.95. NMOS followers lack the headroom at the
   bottom rail in the same way and add the body factor to the slope.
2. Two amplifiers with the output read on both sides (2 I(MSA) - 2 I(MSB)).
   The ratio was 1.84 to 1.90 at every corner and temperature, but with vprop
   at VDD the push reached 47 to 52% of the current at vmid against the 40%
   allowed, because MSA was in the linear region and its copy was not.
3. Two amplifiers with the output read on the vmid side (the design above).
   With the first sizing the ratio was 1.78 to 1.86 and the push at VDD 44 to
   48%, and the current at vmid was 7% low, because the NMOS copies of Ib and
   of MSB ran at higher drain voltages than their diodes. Lengthening those
   mirrors to 2 um, shortening the RD segments and setting MC3 to 1.3 um gave
   a ratio of 1.94 to 2.04 and a push of 33 to 37%. This version still
   oscillated in the closed loop until it was compensated
   (vctl-common-mode).

Results
-------

Osc bench, schematic, after the change (power is the converter's supply,
NBIAS source included):

======  ======  ===========  ===========  =======  ==========
corner  T (C)   Kvi (MHz/V)  Kvp (MHz/V)  Kvp/Kvi  vctl (mW)
======  ======  ===========  ===========  =======  ==========
typ     -40     847          1736         2.049    0.371
typ     27      858          1726         2.012    0.370
typ     125     864          1690         1.956    0.368
slow    -40     903          1850         2.050    0.299
slow    27      828          1666         2.013    0.299
slow    125     832          1626         1.955    0.298
fast    -40     840          1716         2.042    0.460
fast    27      845          1697         2.009    0.459
fast    125     836          1638         1.960    0.455
======  ======  ===========  ===========  =======  ==========

With ff devices, wcs passives, 1.26 V and -40 C the converter draws 0.388 mW
(0.417 mW before). The vctl bench reads the same ratio from the converter's
slopes at vmid, 1.956 to 2.048 over the nine cases, and holds it between 1.8
and 2.2 (row vctl_gain_ratio). The cpp bench gives 20.8 to 23.7% and -19.7 to
-22.7% for the forced steps, and 32.5 to 35.9% and -29.2 to -32.1% with vprop
at the rails (typ, slow, fast).

The same linear loop, with an ideal trim at the first temperature and judged at
the second, gives:

======  =======  =======  ======  ========  ============
corner  trimmed  judged   fz/fc   BW (MHz)  peaking (dB)
======  =======  =======  ======  ========  ============
typ     -40 C    -40 C    0.120   2.39      0.79
typ     27 C     27 C     0.121   2.39      0.80
typ     125 C    125 C    0.122   2.40      0.80
typ     -40 C    125 C    0.122   2.42      0.80
typ     125 C    -40 C    0.121   2.38      0.79
slow    -40 C    -40 C    0.099   2.43      0.68
slow    27 C     27 C     0.100   2.43      0.69
slow    125 C    125 C    0.101   2.45      0.69
slow    -40 C    125 C    0.112   2.16      0.74
slow    125 C    -40 C    0.090   2.75      0.63
fast    -40 C    -40 C    0.149   2.36      0.94
fast    27 C     27 C     0.150   2.36      0.94
fast    125 C    125 C    0.151   2.37      0.95
fast    -40 C    125 C    0.153   2.33      0.96
fast    125 C    -40 C    0.147   2.40      0.93
======  =======  =======  ======  ========  ============

The loop figures hold the pump currents constant over temperature, put Rp, C1
and C2 at the corner's passives with the rppd temperature coefficient of the
kit, and take Kvi and Kvp from the osc bench. The drift at slow comes from the
band that the bench picks for the gains (band 4 at -40 C, band 3 at 125 C),
which moves Kvp and Kvi together. Taking the converter's own phase at 1.5 MHz
at each corner and temperature as more delay gives 2.52 to 3.04 MHz and at
most 1.03 dB over the same fifteen cases.

Divider overspeed test lost at ss and -40 C
===========================================

The div bench drove d2s at a fixed 3 GHz and counted div2 and FB edges. Its input was a pulse
pair with 150 ps edges (a triangle at that rate) of 0.8 V peak to peak about VDD/2, through
1 kohm and 15 fF. At ss, 1.14 V and -40 C (schematic) div2 gave no edge at all, so the measures
failed and every figure of the div run was lost, the 600 MHz ratio and power rows included. d2s
OUT swung only from 0.75 V to 1.18 V, and the state node of div2 stayed at 0 V.

Cause: the test asked more than the design needs, with a weaker waveform than the ring gives.
The ring's highest frequency at that corner (band 7, vint and vprop at VDD) is 1287 MHz, so
3 GHz is 2.3 times it, and the ring's P0/N0 swing rail to rail (-0.03 V to 1.21 V), not 0.8 V.
In a hand run at the same corner, driven by a sine pair of 0.75 V peak to peak at the d2s pins
centred 20 mV higher, the chain divided correctly at 2.0, 2.5 and 3.0 GHz. A triangle carries
about 0.8 of the fundamental of a sine of the same peak to peak, and that is left to d2s (two
inverters with a cross-coupled keeper) in a 167 ps half period. The cells were not changed.

Fix: the fixed-frequency run was taken out of the div bench, which now holds the 600 MHz ratios
and power alone. The requirement, the oscillator's highest frequency plus 20% at every corner
and temperature end, is held by two decks instead:

* ``benches/divring.sp`` runs the transistor ring and vctl in band 7 with vint and vprop at VDD,
  with the wire loads and obuf on P2/N2, and drives d2s, div2, cnt (DIV 10) and the two TAP
  div2 stages from P0/N0.
* ``benches/divover.sp`` measures the same ring first, then stops it and drives the chain from a
  sine pair at 1.25 times that frequency, between the ring's own low and high levels, through
  1 kohm and 15 fF.

In both decks each output's window spans 24 input cycles between two of its own rising edges,
and the input's rising edges inside it are counted at their interpolated crossing times. A
dropped or extra pulse anywhere in the window moves the div2 ratio by at least 1/12. The factor
1.25 keeps the test above 1.2 times the highest frequency of an earlier sign-off run (1611, 1297
and 1962 MHz at typ, slow and fast), which is 0.8% to 1.5% above the osc bench's present figure
(1592.3 MHz at typ and 1934.1 MHz at fast, both at -40 C).

Two bench faults were met on the way. The operating point with the ring held by ``.ic`` did not
converge at ss, 1.14 V, -40 C (gmin stepping, source stepping and the transient operating point
all failed), and starting with ``uic`` instead left vcn near 0.17 V for over 25 ns with the ring
latched. A 1 Gohm shunt on every node (``rshunt``) lets the operating point converge at every
corner. The ring's frequency in divring agrees with the osc bench, which has no shunt, within
0.01% at typ and fast, -40 C. Then at sf, 1.2 V, 125 C the first window of divover counted 10
input cycles per FB cycle. cnt has no reset, and its first FB cycle after the operating point
was 8 input cycles long, while every later one was 12. The windows now open at each output's
second rising edge.

Results
-------

Schematic with estimated wire loads, from ``signoff sim`` of the div, divring and divover benches.
Every ratio row was met at every point below. The ratios of divring and divover are counts over
24 input cycles (div2, FB with DIV 10, TAP). The div bench's power (d2s, three div2 and cnt at
600 MHz) is given beside them.

=========  ======  ==========  ================  ===========  ================  ==========
corner     temp    ring (MHz)  ring: div2, FB,   overspeed    overspeed: div2,  div power
                               TAP               input (MHz)  FB, TAP           (uW)
=========  ======  ==========  ================  ===========  ================  ==========
typ        -40 C   1592.4      2, 12, 8          1990.1       2, 12, 8          94.9
typ        125 C   1532.9      2, 12, 8          1916.3       2, 12, 8          98.6
slow       -40 C   1286.8      2, 12, 8          1608.2       2, 12, 8          82.0
slow       125 C   1257.8      2, 12, 8          1572.4       2, 12, 8          83.2
fast       -40 C   1933.9      2, 12, 8          2417.0       2, 12, 8          113.1
fast       125 C   1820.0      2, 12, 8          2275.2       2, 12, 8          121.4
=========  ======  ==========  ================  ===========  ================  ==========

The same benches were run once at crossings outside the locked corners:

====================================  ======  ==========  ===========  =========  ==========
process, supply, passives             temp    ring (MHz)  overspeed    ratios     div power
                                                          input (MHz)  (both)     (uW)
====================================  ======  ==========  ===========  =========  ==========
ff, 1.14 V, bcs                       125 C   1660.5      2076.1       2, 12, 8   95.0
ss, 1.14 V, bcs                       -40 C   1411.2      1763.9       2, 12, 8   82.0
ss, 1.14 V, bcs                       125 C   1354.8      1693.5       2, 12, 8   83.2
ff, 1.26 V, wcs                       -40 C   1712.1      2139.8       2, 12, 8   113.1
ff, 1.26 V, wcs                       125 C   1631.7      2040.7       2, 12, 8   121.4
sf, 1.2 V, typical                    -40 C   1643.7      2054.6       2, 12, 8   95.4
sf, 1.2 V, typical                    125 C   1572.0      1965.5       2, 12, 8   99.2
fs, 1.2 V, typical                    -40 C   1552.3      1939.9       2, 12, 8   94.4
fs, 1.2 V, typical                    125 C   1496.5      1870.7       2, 12, 8   98.1
====================================  ======  ==========  ===========  =========  ==========

Each of divring and divover takes about 28 s of CPU for one corner on one core.

Proportional pair
=================

The proportional path was first built as a differential pair of its own,
vprop against the filtered vmid, with source degeneration and a 1:1 path
into vcn. At slow with the bias block's nbias (design deck of the converter
alone), Kvp/Kvi read 1.43 at -40 °C and 1.13 at 125 °C at vmid, and at fast
and 125 °C Kvp at vtl fell to 104 µA/V against 181 µA/V at vmid.

Cause: with Kvp equal to Kvi the pair's transconductance must be 1/R, about
1.2 mS at slow. A degeneration of 0.9 of 1/Gm then asks for a gm of 14 mS,
about 0.7 mA a side at 125 °C, on top of a tail that must keep its own
saturation below vmid - VGS, about 0.15 V at ss and 1.14 V. The pair that
fitted the power had a degeneration near 0.3, so its gain followed the
devices' gm over temperature. The version that fed its vprop side into the
forcing node X also lost drain voltage when vint sat near vtl.

Fix: the proportional path is a second forcing loop of the same cells as
the integral one. An amplifier forces vprop on XP, whose resistors match
those of X, and a copy of the forcing device feeds vcn. Kvp/Kvi is then a
resistor and mirror ratio and reads 0.96 to 1.02 at vtl, vmid and vth from
-40 to 125 °C at every corner (vctl bench, schematic). vmid is no longer
used by the converter, so the port was removed.

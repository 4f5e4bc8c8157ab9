cmpl undecided at the slow corner when cold
===========================================

Seen in the cmp bench at ss, 1.14 V and -40 °C (schematic, `signoff sim` with `--corner slow --at temp=-40`). With vint 5 mV above and 5 mV below vtl, OUT of cmpl stayed high in every clock, while cmph decided correctly. The slow corner itself (125 °C) and the typical and fast corners passed, so the rows at the corners' own temperatures did not show it.

Cause: the evaluation pulse was too short for the PMOS-input latch. In the last clock the latch nodes of cmpl had reached 0.71 V (LA) and 0.19 V (LB) when the 0.82 ns pulse ended, and the discharge devices pulled them back to VSS before the buffers and the hold latch had switched. The PMOS pair and the PMOS side of the latch are at their weakest at ss and -40 °C, while the two delay cells give a shorter pulse there than at 125 °C (1.04 ns).

Fix: a third sg13g2_dlygate4sd3_1 in the pulse path of both cells, so that cmph keeps the same timing as cmpl. With the cells otherwise unchanged this alone made all four decisions at every corner, both temperature ends and the crossings, with a kick of at most 0.98 mV.ns (ss, bcs passives, 125 °C). The decision, kick and pulse rows now carry both temperature ends at every corner. The cells were then changed for offset (see Offset above 10 mV (3 sigma) and Dummies switching ahead of the pair), and the figures below are from the final cells (cmp bench, schematic, `signoff sim` with the rows' own temperatures):

==============  ==========  =====  =====  =========
run             decisions   kick   pulse  power
                            mV.ns  ns     uW
==============  ==========  =====  =====  =========
typ, 27 °C      all four    0.18   1.16   8.2
typ, -40 °C     all four    0.13   1.03
typ, 125 °C     all four    0.24   1.30
slow, -40 °C    all four    0.14   1.35
slow, 125 °C    all four    0.22   1.64   7.2
fast, -40 °C    all four    0.26   0.83   9.6
fast, 125 °C    all four    0.57   1.10
==============  ==========  =====  =====  =========

The crossings were run once through a configuration of their own, each at -40 and 125 °C: ff at 1.14 V with bcs passives, ss at 1.14 V with bcs passives, ff at 1.26 V with wcs passives, and sf and fs at 1.2 V with typical passives. Every comparator decided in each of them. The largest kick was 0.58 mV.ns (ff, 1.14 V, 125 °C), the longest pulse 1.69 ns (ss, bcs, 125 °C) and the largest power 9.6 uW (ff, wcs, -40 °C).

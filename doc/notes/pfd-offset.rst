Static offset of the aligned pfd cycle
======================================

The pfd bench gave an offset of 30.5 ps at the fast corner (schematic),
outside the 25 ps limit, with 18.2 ps (typical) and 21.3 ps (slow). UP and
DN rose and fell within 0.1 ps of each other, so timing skew was not the
cause. Probing the cpi switch currents in the fast run showed that the up
switch delivered 785 aC in the aligned cycle and the down switch removed
726 aC. The static mismatch at VMID (1% in the cpi bench, fast) explains
only 8 aC of the 59 aC difference.

The rest was charge sharing at the source nodes of the switch pairs (SU
and SD). While a pump is off its current flows through the dummy switch
into VDUM, which the follower should hold at VINT. The follower sat 6.1 mV
above VINT (4.3 mV typical, 3.2 mV slow), so SU and SD moved by that much
whenever the current was steered to VINT, and both movements added net up
charge. With VDUM forced onto VINT by an ideal source the fast offset fell
to 4.7 ps, which confirmed the cause.

The follower offset came from the input pair. The diode side (OA) sits
0.15 V above VDUM at the fast corner, and the kit NMOS shifts its threshold
with drain voltage even at l = 1u. Lengthening the pair did not remove it
(see Follower load and cascode headroom). The pair drains now sit behind two
matched NMOS cascodes (M35 and M36, 8u/1u) whose gates are tied to OA, so
both drains see the same voltage. The PMOS mirror was widened to 8u/1u to
keep OA high enough for the cascodes at the slow corner. The follower
offset at VMID is now 1.5 mV to 1.8 mV in every corner.

.. list-table:: pfd bench, schematic
   :header-rows: 1

   * - Figure
     - Typical before
     - Typical after
     - Slow before
     - Slow after
     - Fast before
     - Fast after
   * - offset_ps
     - 18.2
     - 9.0
     - 21.3
     - 17.6
     - 30.5
     - 14.0
   * - bothon_ns
     - 0.477
     - 0.477
     - 0.672
     - 0.672
     - 0.349
     - 0.349

The cpi and cpp bench figures did not change. The offset still depends on
VINT and is largest near the bottom of the window, where the follower runs
short of headroom. With VINT moved to 0.34 VDD the pfd bench gave 25.9 ps
(fast) and 52.6 ps (slow), and at 0.66 VDD it gave 14.1 ps (fast) and
5.6 ps (slow), all schematic. The earlier follower gave 39.6 ps, 67.2 ps,
7.2 ps and -18.0 ps in the same runs. The cpp has the same follower on
VPROP and was not changed.

Aligned-cycle offset at 125 °C
==============================

The pfd bench met pfd_offset at the corners' own temperatures but not at
125 °C. On the schematic, fast at 125 °C gave 84.6 ps and typical at 125 °C
gave 39.6 ps against the 25 ps limit. The crossings run gave 55.4 ps
(ff_hot_low), 46.6 ps (sf_hot) and 30.5 ps (fs_hot), while every cold case
stayed between 1.5 ps and 14 ps.

Cause
-----

UP and DN timing was ruled out first. In the fast run at 125 °C the pulses at
the switch gates (UPB and DN) were 375 ps and 378 ps wide, and their edges
were 6 ps to 9 ps apart, against 6 ps to 12 ps at -40 °C. In the middle of the
both-on time the down switch carried more than the up switch (2.18 uA against
2.08 uA), yet the up switch delivered 900 aC in the cycle and the down switch
removed 772 aC.

The 169 aC of net up charge in that run was split by probing the cpi:

.. list-table:: fast at 125 °C, schematic, old cpi
   :header-rows: 1

   * - Part
     - Seen as
     - Probe
     - offset_ps
   * - all
     - 169 aC of net up charge
     - none
     - 84.6
   * - leakage into VINT
     - 0.59 nA from each off preset PMOS (M41, M43, M45)
     - the three PMOS removed
     - 66.9
   * - follower offset
     - VDUM 9.2 mV above VINT (1.8 mV at -40 °C)
     - VDUM held at the VINT voltage by an ideal source
     - 41.1
   * - switch handover
     - rest of the charge, at the pulse edges
     - both probes above
     - 23.3

The preset leakage does not depend on drain-source voltage (M41 has none) and
scales with width, so it is a terminal leakage of the off device. It is about
140 times smaller at -40 °C. The follower offset grows at 125 °C
because the cascode on the VDUM side (M36) leaves saturation. Its gate sits
at OA (0.96 V) while VDUM is at 0.64 V, so the pair drains differ by 122 mV
(11 mV at -40 °C) and the equal-drain condition of the cascoded follower
no longer holds. The handover part comes from SU and SD being passed between
each main switch and its dummy at the pulse edges, and it depends strongly on
the dummy widths.

Fix
---

Only the cpi was changed. The pfd is as before.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
     - Effect at fast, 125 °C
   * - M30 (follower tail)
     - 2u/2u, 5 uA
     - 6u/2u, 3 fingers, 15 uA
     - follower offset 9.2 mV to 4.1 mV
   * - M41, M43, M45 (preset PMOS)
     - 8u/0.13u
     - 2u/0.13u, 2 fingers
     - leakage into VINT 1.83 nA to 0.48 nA
   * - M22 (up dummy switch)
     - 1u/0.13u
     - 0.9u/0.13u
     - centres the remaining charge over temperature

The narrower up dummy parks SU slightly higher than the main switch holds it,
which moves the offset down by about 28 ps at fast and 6 ps at slow. The
offset moves by about 3 ps for every 10 nm of M22 width at fast, so M21 and
M22 must be drawn as a matched pair in the layout. Cascode gates tied to VDUM
instead of OA were tried with the 5 uA tail and raised the follower offset to
12.8 mV.

Results
-------

``signoff sim`` with ``--corner typ,slow,fast --at temp=-40,125``, pfd and
cpi benches, schematic:

.. list-table::
   :header-rows: 1

   * - Case
     - offset_ps before
     - offset_ps after
     - bothon_ns after
   * - typ, -40 °C
     - 8.2
     - -12.0
     - 0.470
   * - typ, 125 °C
     - 39.6
     - -4.1
     - 0.495
   * - slow, -40 °C
     - 2.6
     - -9.8
     - 0.652
   * - slow, 125 °C
     - 17.6
     - -8.1
     - 0.672
   * - fast, -40 °C
     - 14.0
     - -13.7
     - 0.349
   * - fast, 125 °C
     - 84.6
     - 20.4
     - 0.377

At the typical corner's own 27 °C the offset is -13.7 ps. The crossings run
on the schematic now gives -15.0 ps to 2.6 ps for pfd_offset, with 2.6 ps
(ff_hot_low), 0.0 ps (sf_hot) and -8.9 ps (fs_hot). pfd_offset now carries
the -40 °C and 125 °C ends. The pulse widths did not change.

Every cpi row still holds at typ, slow and fast at both ends. The largest
mismatch is 4.25% (fast, 125 °C, was 4.42%), the hold current at 125 °C fell
to 2.7 nA at most (was 4.0 nA), and the slowest preset rose from 266 ns to
308 ns (slow, -40 °C). The cpi draws 10 uA more.

The margin left at fast and 125 °C is 4.6 ps, and the spread between -40 °C
and 125 °C at fast is still 34 ps. Most of that spread is the remaining
follower offset and the handover charge.

Flow bench run time
===================

The flow bench takes ``rajtik_logic`` through the stock OpenROAD flow and
times the routed design at the slow and fast corners (``flow/README.rst``).
Its budget is 10 minutes on the one core that ``signoff sim`` gives it. In the
clean-clone CI run of commit 6ad4bbe it took 13.4 minutes, on a machine busy
with the rest of the sign-off, and gave a setup slack of 2.132 ns, a hold
slack of 0.052 ns and no routing violations.

Profile
-------

The committed flow was run by hand on one core (``OMP_NUM_THREADS=1``,
``python3 benches/flow.py --folder /tmp/flowwork/base``) at a load average of
about 1. It took 11.2 minutes of wall time and 678 s of CPU time, and gave the
CI run's figures (2.1318 ns, 0.0522 ns, 0 violations). The elapsed times below
are those that each step's log reports.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Step
     - ``base``
     - ``final1``
   * - synthesis (``1_*``)
     - 14 s
     - 16 s
   * - floorplan (``2_*``)
     - 5 s
     - 2 s
   * - placement (``3_*``)
     - 28 s
     - 17 s
   * - clock tree (``4_1_cts``)
     - 9 s
     - 5 s
   * - global route (``5_1_grt``)
     - 28 s
     - 28 s
   * - detailed route (``5_2_route``)
     - 550 s
     - 299 s
   * - fill and final report (``5_3``, ``6_*``)
     - 16 s
     - 7 s

Detailed routing took 82% of the run. Its first pass routes every tile, and
the next two route again every net of each tile that holds a violation. The
violations were spread over the whole core, so each of these passes cost
nearly a full routing. The passes took 174, 147 and 145 s and left 1748, 615
and 536 violations, nearly all on Metal2 at the cell pins. The fourth pass
took 58 s and left 17, which a guide pass cleared. The global router had used
38% of its Metal2 capacity but only 2.5% of Metal4. Pin access ran twice, in
the global and in the detailed route step (11 s each). The metrics reports
that the flow writes after every step and the IR drop analysis of the final
report cost about 30 s in all.

Trials
------

Every trial was a run of the bench by hand on one core, with
``OMP_NUM_THREADS=1``, from its own copy of the repository and in its own
folder under ``/tmp/flowwork``, with one or two other trials beside it. The
change is against the committed flow, and the layer adjustment stays at 0.3 on
the layers not named.

.. list-table::
   :header-rows: 1
   :widths: 10 34 10 10 10 10 8 8

   * - Folder
     - Change
     - Wall time
     - CPU time
     - Detailed route
     - First pass
     - Setup (ns)
     - Hold (ns)
   * - ``t1``
     - 0.6 on Metal2
     - 8.9 min
     - 540 s
     - 371 s
     - 112 s, 1191
     - 2.1255
     - 0.0530
   * - ``t3``
     - 0.6 on Metal2, 0.5 on Metal3
     - 8.5 min
     - 513 s
     - 367 s
     - 119 s, 1224
     - 2.1341
     - 0.0520
   * - ``t2``
     - 0.8 on Metal2, 0.5 on Metal3
     - 7.1 min
     - 432 s
     - 292 s
     - 88 s, 1040
     - 2.1817
     - 0.0528
   * - ``t5``
     - 0.9 on Metal2
     - 7.2 min
     - 438 s
     - 290 s
     - 84 s, 1058
     - 2.1553
     - 0.0510
   * - ``t4``
     - as ``t1``, with ``MAX_ROUTING_LAYER`` Metal4
     - stopped
     -
     -
     - 122 s, 1173
     -
     -
   * - ``t6``
     - as ``t2``, with no metrics reports and no IR drop analysis
     - 6.5 min
     - 393 s
     - 295 s
     - 87 s, 1040
     - 2.1817
     - 0.0528
   * - ``t7``
     - as ``t6``, with two sites of detailed placement padding
     - stopped
     -
     -
     - 94 s, 1035
     -
     -

Every finished trial ended with no routing violations. The detailed route is
the elapsed time of its step, and the first pass is given by its time and the
violations it left. The times vary with the load by up to about 40%, as
synthesis shows (14 s in ``t2``, 21 s in ``t1``). Taking tracks from Metal2
moves the long vertical runs to Metal4 (24% of its tracks in ``t2``) and
leaves fewer violations after each pass, so the later passes have fewer tiles
to route again. Beyond 0.8 on Metal2 nothing more was gained. The Metal3
adjustment, a Metal4 ceiling and wider padding in detailed placement made the
first pass no shorter, so ``t4`` and ``t7`` were stopped after it. Skipping
the reports left the design exactly as it was (``t6`` against ``t2``, with the
same violations after every pass and the same slack). Over the five settings
the setup slack ranged from 2.126 to 2.182 ns and the hold slack from 0.051 to
0.053 ns.

Fix
---

The global router sees 20% of the Metal2 tracks and 50% of the Metal3 tracks
(``flow/fastroute.tcl``). The flow's metrics reports are skipped
(``SKIP_REPORT_METRICS``), and so is the IR drop analysis of the final report
(``PWR_NETS_VOLTAGES`` and ``GND_NETS_VOLTAGES`` empty). The final report
still runs OpenRCX and writes the SPEF that both corners are timed on, and
``flow/final_report.tcl`` prints the design area that the bench reads from it.
The SDC, the corners, the hold margin and the bench are unchanged.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 8 8 8

   * - Run, one core, ``OMP_NUM_THREADS=1``
     - Wall time
     - CPU time
     - Detailed route
     - Setup (ns)
     - Hold (ns)
     - Violations
   * - CI run of 6ad4bbe, under ``signoff sim``
     - 13.4 min
     -
     -
     - 2.132
     - 0.052
     - 0
   * - by hand, committed flow, ``/tmp/flowwork/base``
     - 11.2 min
     - 678 s
     - 550 s
     - 2.1318
     - 0.0522
     - 0
   * - by hand, with the fix, ``/tmp/flowwork/final1``
     - 6.7 min
     - 404 s
     - 299 s
     - 2.1817
     - 0.0528
     - 0
   * - by hand, with the fix, ``/tmp/flowwork/final2``
     - 6.6 min
     - 400 s
     - 297 s
     - 2.1817
     - 0.0528
     - 0

The runs in ``final1`` and ``final2`` were made one after the other with no
trial beside them, on a machine shared at a load average of 3 to 5, and gave
the same figures and the same violations after every pass. In the CI run the
bench took 1.2 times as long as in ``base``, which would put the fixed flow at
about 8 minutes there.

Sign-off run over its time
==========================

A ``.ci/run`` of commit 05e9dbc on a fresh clone, with an empty HOME, on an
8-core machine that also ran a few other simulations, ended with SIGNOFF
FAIL after 135 minutes. The model bench had not ended within its 30-minute
time-out at any corner (its fit was still in the ring deck), so no model row
had a value and the lpf fault could not be judged. The clean-clone run of
commit 6ad4bbe before it took 81 minutes: the loop bench 32.9 to 37.4
minutes a corner, the model bench 24.2 to 24.9, the flow bench 13.4 and the
faults' second runs 31.5. The run must end within 45 minutes on 8 cores and
use at most 150 minutes of CPU time, and each command bench must end within
half of its own time-out with the whole run beside it.

Profile
-------

Each part below was timed by hand at typ, one process on one core, on the
code of commit 05e9dbc unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Part
     - Time
     - Note
   * - loop bench, whole
     - 13.8 min
     - search 3 × 21 s, slope 22 s, phase 35 s, closed loop 536 s, model fit 170 s
   * - loop bench, its model fit
     - 170 s
     - the ring deck 152 s of it
   * - model bench, whole
     - 8.6 min wall, 15.0 CPU-min
     - the noise decks (6.4 min) ran beside the fit (6.3 min, ring deck 322 s)
   * - model bench, Icarus
     - 2.3 min
     - 64 runs of the model with the logic
   * - short deck benches, every row
     - 70 CPU-min
     - ``signoff sim`` of every deck bench, obuf's 60 samples (about 60 s each) the largest
   * - logic bench
     - 100 to 177 s of CPU
     - the four model runs, one at a time (note logic-serial-runs)

Every deck that holds the ring read the extracted netlist, in which each of
the 128 fingers is its own device. The ring deck of the noise budget took
8.1 s for one cycle, and the model fit's ring deck took two thirds of the
fit. The lpf fault was caught by ``peaking``, so its second run repeated the
whole model bench at three corners.

Changes
-------

- Parallel fingers are joined. ``python3 -m rajtik.netlist`` writes
  ``build/extracted/ring_joined.spice``, in which the fingers of one device
  (same nets, W, L and parameters, drain and source taken in either order)
  become one instance with ``m`` equal to their count and the mean of their
  junction areas and perimeters. The sign-off configurations name that file
  as the ring's extracted netlist, and LVS and the capacitance extraction of
  ``signoff/ring.toml`` still run on the drawn ring. A first version merged
  the fingers into ``ng`` of one device, but the kit's model then shares the
  drain and source regions between fingers, and the junction capacitance
  came out 20% low (an early-voltage test of the joined netlist against the
  unjoined one differed by 8%). With ``m`` the two agree, and the test stays
  in ``tests/test_netlist.py``.
- The model bench runs its noise decks after its Icarus runs, one process at
  a time, as sign-off counts it as one core.
- The lpf fault is caught by the pump bench. A new row ``lpf_ripple_pole``
  holds the ripple pole of Rp and C2 between 6 and 15 MHz, which the fault's
  ten-fold C2 moves to 0.8 to 1.2 MHz.
- The logic bench runs one simulation at a time (note logic-serial-runs).
  The model's pumps and filter keep their temperature-dependent parameters
  until the temperature changes, and the ring evaluates its table in one
  function and advances its poles in one task. The model gives the same
  results to the last bit (below), and its runs take 22% less CPU time.
- The flow's global router holds back Metal2 and Metal3, so that the detailed
  router leaves fewer violations to route again, and the flow skips the
  metrics reports and the IR drop analysis that the bench never reads (note
  flow-bench-time).

Results at typ, before and after
--------------------------------

The loop bench's figures come from one closed transistor run that carries
several picoseconds of numerical noise in its edge times at 33 ps steps, so
its spread was taken from runs with the step limit at 1/50.5, 1/51 and 1/52
of the cycle (finer than the plan's rule of 50 steps a cycle). Every row
below is a by-hand ``signoff sim signoff/rajtik.toml loop --corner typ``.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Run
     - Phase (ps)
     - Freq. (ppm)
     - Spur (dBc)
     - Power (mW)
     - Model agreement (%)
     - Bench (min)
   * - fingers apart, 50 steps (as landed)
     - 43.81
     - -5.77
     - -58.63
     - 2.886
     - 5.41
     - 13.8
   * - fingers apart, 50.5 steps
     - 42.56
     - -11.72
     - -58.60
     - 2.886
     - 6.45
     -
   * - fingers joined, 50 steps
     - 46.95
     - -10.35
     - -55.38
     - 2.886
     - 8.08
     - 9.2
   * - fingers joined, 50.5 steps
     - 44.81
     - -1.79
     - -57.25
     - 2.886
     - 6.96
     -
   * - fingers joined, 51 steps
     - 41.82
     - -5.69
     - -58.73
     - 2.886
     - 7.65
     -

The model bench at typ gave the same figures, to the printed digit, on the
joined and on the separate fingers (bandwidth 2.057 to 2.197 MHz, peaking
0.852 to 1.036 dB, ramp reserve 31.31%, cold start 21.87 us, random jitter
63.484 ps against 63.488, figure of merit -129.76 dB), except that the cold
start at N = 12 and -40 °C trimmed to code 4 instead of 5, which moved its
bandwidth from 2.216 to 2.095 MHz and its peaking from 0.852 to 0.881 dB.
That trim lies on a code boundary.

The model's new code was checked against the model before it on the same
fitted parameters: two by-hand runs of the model bench at typ side by side,
one with each model, printed the same figures and the same log lines apart
from run times, and the 36 logs of their Icarus runs were equal byte for byte.
The Icarus part took 3.46 minutes against 4.70 on that busy machine. The
logic bench printed the same 216 lines and the same ramp results with either
model.

Clean-clone runs
----------------

Each run below is ``.ci/run`` in a fresh clone with an empty HOME, timed by
``/usr/bin/time -v``. The bench times are those that each bench prints. The
logic bench's is its CPU time, the others' their wall time, on the one core
that sign-off gives each bench.

.. list-table::
   :header-rows: 1
   :widths: 24 8 8 16 16 8 10 10

   * - Run
     - Wall (min)
     - CPU (min)
     - loop typ, slow, fast (min)
     - model typ, slow, fast (min)
     - flow (min)
     - logic (CPU s)
     - faults (s)
   * - 6ad4bbe, alone, before
     - 81
     -
     - 32.9 to 37.4
     - 24.2 to 24.9
     - 13.4
     -
     - 1890
   * - c070e0c, alone
     - 26.5
     - 173
     - 18.0, 16.5, 19.4
     - 14.7, 14.5, 15.1
     - 7.1
     - 160
     - 159
   * - RUN2_ROW

The run of commit c070e0c met the wall time with room, and the flow and loop
benches met their halves of the time-out (the loop bench at fast only just).
The model bench took 14.5 to 15.1 minutes a corner against 15, the logic
bench 160 s of CPU time against 120, and the whole run 173 CPU-minutes
against 150.

This machine is slower than the one of the landed runs: the logic bench with
its runs one at a time took 122.5 s of CPU time there by hand at a load
average of 8 to 9 (note logic-serial-runs) and 168 s here with two flow runs
beside it. Eight copies of one ramp of the logic bench run side by
side here took 38 to 42 s each and one alone 40 s, so Icarus runs do not slow
each other down. A CI run with sign-off limited to four benches at once (``-j 4``) was
tried to see whether ngspice runs slow each other down: its search, slope
and phase runs took 21 to 34 s and 55 to 68 s, no less than 19 to 26 s and 42
to 55 s with eight at once, so the run was stopped after 19 minutes and CI
keeps the machine's own count.

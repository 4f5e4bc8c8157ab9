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
     - 36 runs of the model with the logic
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
  in ``tests/test_netlist.py``. The noise budget's probe deck of the ring
  took 3.3 s joined against 8.1 s apart, with edge times equal within
  0.001 ps (by hand at typ, extracted ring).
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

Results before and after
------------------------

The loop bench's figures come from one closed transistor run that carries
several picoseconds of numerical noise in its edge times at 33 ps steps, so
its spread was taken from runs with the step limit at 1/50.5, 1/51 and 1/52
of the cycle, finer than the plan's rule of 50 steps a cycle. The rows at 50
steps are the clean-clone CI runs of commits 6ad4bbe (fingers apart) and
c070e0c (joined). The others are by-hand ``signoff sim signoff/rajtik.toml
loop`` runs at one corner, some of them in the second job beside the second
clean-clone run.

.. list-table::
   :header-rows: 1
   :widths: 10 14 8 12 12 12 14

   * - Corner
     - Fingers, steps a cycle
     - Phase (ps)
     - Freq. (ppm)
     - Spur (dBc)
     - Power (mW)
     - Model agreement (%)
   * - typ
     - apart, 50
     - 43.81
     - -5.77
     - -58.63
     - 2.886
     - 5.41
   * - typ
     - apart, 50.5
     - 42.56
     - -11.72
     - -58.60
     - 2.886
     - 6.45
   * - typ
     - apart, 51
     - 43.38
     - -16.89
     - -55.20
     - 2.886
     - 5.86
   * - typ
     - apart, 52
     - 45.71
     - -7.14
     - -57.19
     - 2.886
     - 8.52
   * - typ
     - joined, 50
     - 46.95
     - -10.35
     - -55.38
     - 2.886
     - 8.08
   * - typ
     - joined, 50.5
     - 44.81
     - -1.79
     - -57.25
     - 2.886
     - 6.96
   * - typ
     - joined, 51
     - 41.82
     - -5.69
     - -58.73
     - 2.886
     - 7.65
   * - typ
     - joined, 52
     - 43.77
     - 1.85
     - -56.77
     - 2.886
     - 8.41
   * - fast
     - apart, 50
     - 50.3
     - 21.5
     - -48.8
     -
     - 6.8
   * - fast
     - apart, 51
     - 51.44
     - 32.07
     - -49.17
     - 3.465
     - 10.49
   * - fast
     - apart, 52
     - 52.51
     - 41.84
     - -49.88
     - 3.465
     - 8.80
   * - fast
     - joined, 50
     - 54.42
     - 40.61
     - -50.54
     - 3.466
     - 10.12
   * - fast
     - joined, 51
     - 53.90
     - 34.31
     - -48.34
     - 3.465
     - 11.61
   * - fast
     - joined, 52
     - 51.20
     - 19.07
     - -51.67
     - 3.465
     - 8.35
   * - slow
     - apart, 50
     - 20.9
     - 18.1
     - -63.0
     - 
     - 8.3
   * - slow
     - joined, 50
     - 22.68
     - 5.43
     - -63.88
     - 
     - 8.30
   * - slow
     - joined, 51
     - 19.96
     - 17.46
     - -63.26
     - 
     - 7.94

At typ and fast, with the fingers joined every figure of the loop bench lies
within the range that the step settings give with the fingers apart, or
moves by less than that range's width. At slow, with one run apart, the
joined runs give 20.0 to 22.7 ps and 5.4 to 17.5 ppm against 20.9 ps and
18.1 ppm. The model's agreement with the transistors reads 7.0 to
8.4% at typ joined against 5.4 to 8.5% apart, and 8.4 to 11.6% at fast against
6.8 to 10.5%, far under its 20% limit. The frequency error at fast ranges over
19 to 42 ppm with either netlist, as the loop is still settling in the window
(note loop-settle-length).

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

The clean-clone runs with their wall and CPU times and each bench's time per
corner are listed in the datasheet's section Sign-off run.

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
to 55 s with eight at once, so the run was stopped after 19 minutes.

The first clean-clone run beside a second job (commit 5b86a13) failed. The
job ran four loop benches at a time, one ngspice process each, and sign-off
still started eight benches, so twelve processes shared the eight cores. Each
bench got about half a core (the loop bench's phase run took 125 s of wall
time for 66 s of CPU time), the model bench had not ended within its
30-minute time-out at any corner, and its rows had no value (SIGNOFF FAIL,
48.2 minutes, 172 CPU-minutes). The loop bench took 34.2 to 36.7 minutes a
corner and the logic bench 169 s of CPU time. Cause: sign-off takes as many
cores as the machine has, whatever else runs on it. Fix: ``.ci/run`` gives
sign-off only the cores that are free when it starts, the number of cores
less the one-minute load average, and at least one. On an idle machine that
is every core, as in the run of commit c070e0c.

With the fix, the run beside the same job (commit e74e873) ran four benches
at once and was green in 38.5 minutes and 145 CPU-minutes, with the same
figures. Every bench met its budget there except the logic bench (134 s of
CPU time). Alone on the machine the same commit took 21.5 minutes and
143 CPU-minutes, with the model bench at 12.1 to 12.6 minutes a corner and the
logic bench at 130 s of CPU time, so only the logic bench stays over its
budget.

Model bench past its time-out on a slower machine
-------------------------------------------------

The clean-clone CI run of commit 525c99a, alone on the machine, failed: the
model bench had not ended within its 30-minute time-out at any corner, so
every row of the model bench had no value (SIGNOFF FAIL, sign-off's spec
check 52.5 minutes). The same code had taken 14.3 to 16.0 minutes a corner in
the run of commit 18f2452. The fit alone took 12.4 to 13.0 minutes (its ring
deck 433 s at typ), the Icarus runs ended about 22 minutes in, and the noise
decks, run after them one process at a time, were still running at 30
minutes. The loop bench took 33 to 37 minutes a corner in the same run. The
machine ran the same decks about twice as slowly as in the earlier runs;
nothing else ran beside it.

Change: the noise decks need neither the fit nor the model, so the bench
starts them first and they run beside the fit and the Icarus runs, as in the
first version of the bench. Each model bench then holds two processes for
the noise decks' length, which sign-off counts as one core. No deck, corner,
temperature or row is dropped, and the time-out is unchanged.

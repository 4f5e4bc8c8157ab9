Model bench over its time budget
================================

The model bench has a budget of 10 minutes a corner. In a clean-clone CI run
of the revision before this change (8 cores, every bench of
``signoff/rajtik.toml`` running beside it) it took 12.2 minutes at typ,
12.5 at slow and 12.2 at fast: 5.9 to 6.2 minutes of fit (``model/fit.py``)
and 6.2 to 6.3 minutes of Icarus.

Cause: two parts, each about half.

- The fit: the ring deck takes 214 to 245 s of the fit's 313 to 354 s. It
  runs 71 points and three converter steps, each a transient of 8 to 13 ns
  from its own operating point with a 20 ps step limit. Every operating
  point failed dynamic and true gmin stepping before source stepping found
  it.
- Icarus: each ramp simulates about 230 us, at 0.08 to 0.09 s of cpu time a
  microsecond once locked. A profile of one ramp run (``perf record`` on
  ``vvp``) spends half its time in task and function calls and about a
  quarter in loading real variables, which ``vvp`` does through its VPI
  layer. Counting calls over 90 us of a locked run gave 293 000 ring steps,
  79 000 refreshes of the filter's outputs (about one a nanosecond, most of
  them set by the 2 ns ceiling on the refresh interval) and 62 000 lookups
  of the ring's table.

Attempts:

1. The fit runs each block's three temperatures in one ngspice process (C-9
   of the calibration review), from about 11 cpu-minutes a corner to 5 to 6.
2. ``.option gminsteps=0`` in the fit's decks, so that ngspice goes to source
   stepping at once: 23.8 s against 29.9 s for the first eight ring points
   at typ, and the same frequencies within 0.16 MHz (0.02%). The whole fit
   then took 313 s against 354 s. The filter model's refresh quantum went
   from 0.1 mV to 1 mV: four cold starts with the 200 ps step at typ took
   17.8 s of cpu time against 27.2 s, and bandwidth and peaking moved by at
   most 0.004 MHz and 0.004 dB (committed typical parameters). The ramps
   hardly change, because the 2 ns ceiling sets their refreshes.
3. Tried and dropped: a ceiling of 50 ns on the refresh interval cut the
   refreshes by half and the cpu time of a ramp run by about 28%, but it
   moved the bandwidth at typ from 2.06 to 3.65 MHz and the peaking from
   0.86 to 0.40 dB. After a short pump pulse the bump on vprop is below the
   quantum, and the next refresh came only after it had decayed, so the
   ring never saw the proportional path's phase correction. The 2 ns
   ceiling stays. Taking the converter's poles at every other ring step in
   place of every step gave no gain above the spread of the timings.

The model bench at typ then took 11.6 minutes by hand with two loop runs
beside it (fit 5.9 minutes, Icarus 5.6 minutes). In the clean-clone CI run of
commit a1321e5 it took 11.6 to 11.9 minutes a corner: Icarus 5.1 to 5.4
minutes against 6.2 to 6.3 before, and the fit 6.3 to 6.5 minutes against 5.9
to 6.2. That machine was busier than in the run before: the detector deck,
which the change does not touch, took 46 to 52 s against 40 to 41 s, so the
fit's gain does not show in it. A second clean-clone run of the same code
(commit c5c96f2) took 9.7 to 9.9 minutes a corner (fit 5.1 to 5.3 minutes with
the ring deck at 200 s at typ and the detector deck at 40 s as before, Icarus
4.5 to 4.6 minutes). The bench therefore meets its 10 minutes only when the
machine is less busy, and the row stays listed. The row stays in
``signoff/pending`` (model_bench_time) while it is over 10 minutes. What is
left to try is a ring model that does less per step (fewer real variables and
calls) and a shorter ring fit; the fit's CPU time could also be spread over
more than one process, which would meet the minutes but not the CPU time.

With the drawn ring the bench grew again. The extracted ring has each finger
as its own device and runs at about 0.7 of the schematic, so the ring fit
both steps slower and needs longer windows (note model-fit-ring-window). In
the clean-clone run of commit 41df735 the fit took 16 to 17 minutes a corner
and the whole bench 21.8 to 22.8, with two transistor loop runs beside the CI
run for part of the time. The next attempt is the shorter ring fit named
above, with fewer points at the outer temperatures.

The ring deck of the fit then ran on the joined netlist of the extracted ring
(note ci-time), and the noise decks after the Icarus runs rather than beside
the fit. By hand at typ on one core the bench took 8.5 minutes of wall and CPU
time against 8.6 minutes of wall and 15.0 of CPU time before (fit 3.3 minutes
against 6.3, Icarus 2.3, noise decks 2.8 minutes against 6.4). The model's
per-step work was cut as in note logic-serial-runs, with the same results.

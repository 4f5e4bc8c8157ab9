Logic bench simulations one at a time
=====================================

The logic bench ran its testbench and the three temperature ramps as four
``vvp`` processes side by side. Under ``signoff run`` it therefore took four
cores while sign-off had given it one, and its CPU time was close to or over
the bench's 2 minutes, depending on how busy the machine was.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 18

   * - Run of ``python3 benches/logic.py`` at commit 05e9dbc
     - CPU time
     - Wall time
     - Load average
   * - by hand, ``/usr/bin/time -v``
     - 100.2 s
     - 29 s
     - about 4
   * - ``signoff sim signoff/rajtik.toml logic --corner typ``
     - 108.5 s
     - 32 s
     - about 4
   * - by hand, two runs
     - 130.8 s, 131.9 s
     - 42 s
     - 8 to 9

Cause: nearly all of the time is the model's. One ``vvp`` run of each part
from the images of the first run above, one after the other, took 22.0 s for
the testbench (439 us of simulated time), 27.0, 25.4 and 24.6 s for the ramps
at typ, slow and fast (429 us each), 1.8 s for Yosys and less than 0.1 s for
each compile and the reset test. The logic alone, locked on ideal clocks for
400 us, takes 0.4 s. A ``callgrind`` profile of a short ramp run spends 36% of
its instructions in loading real variables, which ``vvp`` does through its VPI
layer, and 34% in calls of real functions, all of them in the model. The 32
copies of ``rajtik_monitor`` were clocked in every run, and cost about 0.4 s
of a ramp run although only the onset cases use them. The miscount process on
the feedback counter cost nothing that could be measured.

Fix: the bench runs its simulations one at a time, in the order testbench,
ramp at typ, slow and fast, each with its own time-out of 900 s as before,
and prints the CPU time of each part. The copies' clock is let through only
in the monitor cases, so the ramps and the other cases skip them. The copies
are started during the four windows that are watched on the locked loop,
rather than after them, which takes 30.7 us off the testbench (408 us in
all). The 192 detection lines, every check and the four figures are the same
as before (failures 0, unknown_outputs 0, monitor_detect_cycles 440,
monitor_false_flags 0).

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 18

   * - Run of ``python3 benches/logic.py`` after the fix
     - CPU time
     - Wall time
     - Load average
   * - by hand, two runs, each after one of the two at 8 to 9 above
     - 122.5 s, 122.8 s
     - 123 s
     - 8 to 9

In the first of those two runs the parts took 2.3 s for synthesis, 0.1 s for
the reset test, 0.3 s for the three compiles, 24.7 s for the testbench and
34.0, 32.0 and 29.4 s for the ramps at typ, slow and fast. The planted fault
``tests/faults/logic_edge_allowance.patch`` gave failures = 3, all in the
band-fail case.

The bench therefore meets its 2 minutes only when the machine is not busy.
The ramps are three quarters of the simulated time, and the model bench's
rate of 165 °C in 200 us each way fixes their length. What is left to try is
a ring and filter model that does less per step (note model-bench-time).

The model was then made to do less per event, with the same arithmetic in
the same order. The pumps and the filter keep their parameters at the
present temperature until it changes, in place of interpolating them at every
step of the filter. The ring evaluates both neighbouring Hermite curves and
the curve of vprop in one function, after one knot search, and advances its
two poles in one task that the oscillator's step calls directly. Every run of
the bench printed the same lines as before (the testbench's 216 lines and the
three ramps' results), and a ramp run at typ ended with the same frequency,
vint and vprop to all 17 digits. Run side by side by hand at a load average of
4 to 5 on 8 cores, the bench took 176.9 s of CPU time before and 138.0 s after
(testbench 36.2 and 28.5 s, ramps 47.4, 46.9, 42.6 and 37.1, 35.9, 32.0 s).

Two more changes were measured on the ramp at typ and not kept. Holding the
ring's pole state in a real array, which ``vvp`` loads without going through
its VPI layer, saved 7% at the cost of a model that no longer reads like its
equations. A ceiling of 20 ns on the filter's refresh interval in place of
2 ns saved 25%, and 8 ns with a 4 mV quantum 21%, but both change the loop's
path (the ramp ends at another frequency and vint), and a longer ceiling had
moved the model bench's bandwidth and peaking (note model-bench-time,
attempt 3). Calling one part twice in a ramp run at typ (41.7 to 42.7 s as it
stands) added 8.2 s for a second pole update at each of the ring's 2.05
million steps, 8.5 s for a second table lookup at each of its 282 000 changes
of the control, 2.2 s for a second update of the proportional pump and 0.8 s
for a second refresh of the filter's 364 000.

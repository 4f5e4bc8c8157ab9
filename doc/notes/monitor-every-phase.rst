Monitor detection at every phase
================================

The detection figure placed the onset of the 1% error at every eighth phase
of the monitor's window, with 32 copies of ``rajtik_monitor`` started eight
cycles apart, and printed 440 cycles, while an ideal 1% step at every phase
gave up to 460 (Design review, section Monitor, logic flow and noise budget,
finding M-2).

The first attempt ran 256 copies, started one cycle apart, and swept an
ideal step at eight positions of the TAP edges inside the testbench of the
model, with the model stopped. The testbench took about 80 s of CPU time in
place of 30 (run by hand at a load average of about 2). One copy costs about
2 us of CPU time a REF cycle in Icarus, the logic alone about 60 us, and the
stopped model about 30 us more, because the filter keeps refreshing its
outputs. The copies' adders also ran in every case and ramp, because their
TAP count changed every cycle even with their clock stopped.

Cause: the cost is the number of copies times the cycles that they run, and
every phase needs a window of clean count before the onset and one after it.

Fix: the testbench prints the TAP count that the monitor sums, once a cycle,
from 256 cycles before the onset to at least 520 after it, and
``rajtik.logic_run`` sums the 256 window alignments from it as the monitor
does. The copies check that result at their own phases (32 in the loop, four
on ideal clocks), and a copy that disagrees stops the bench. The ideal-clock
cases moved to a testbench without the model (``benches/logic_ideal_tb.sv``),
which runs the logic and then the monitor's path alone: the TAP counter, its
crossing into REF and the copies. The copies' TAP count is held while they
are not in use. The ideal-clock testbench takes 2.5 to 3.7 s of CPU time.

Every phase of the loop fault gives 441 cycles at worst (N = 8, +1%, phase
71), where every eighth phase gave 416 in runs of the bench before the change
on the same parameters. The ideal step with
the TAP edges at ten places against REF gives 458 (N = 8, -1%, edges 1/128
of a REF period after a REF rising edge, phase 54). The same step on a count
model with the edges at 400 places gives 455, 415 and 389 cycles at N = 8, 10
and 12, and the testbench 458, 417 and 392, a few cycles more because the
count reaches the monitor through its crossing.

Closed-loop run longer than the lock needs
==========================================

In a CI run on a busy machine the closed-loop runs of the loop bench took 28 to
32 minutes a corner, against a budget of 25 minutes for the whole bench. The
run lasted 1.5 us after the 1 ns phase step and took 16.3 minutes at typ on a
lightly loaded machine (schematic).

Cause: the run was longer than the response needs, and the deck gives little
time back otherwise. The 33 ps step limit (50 steps a cycle at 600 MHz) sets
most time points, and 90% of the time is device evaluation at 4.4 Newton
iterations a point (rusage of the 45 ns phase run). The KLU solver was tried on
the same run: gmin and source stepping both failed at the operating point, and
the run was stopped after four times the sparse solver's whole run.

Fix: the closed-loop run ends 0.96 us after the step, six periods of REF/8, and
the spur is taken from the last three periods (0.48 to 0.96 us). Only the
vectors that the figures and the lock plot use are saved. At typ the
closed-loop run then took 11.5 minutes (about 580 s of cpu time) at a load of
10 on 8 cores, against 16.3 minutes (about 970 s of cpu time) at a load of
4.5, and the whole bench 14.3 minutes against 18.1. The closed-loop run took
10.9 minutes at slow and 12.6 minutes at fast.

At every corner the figures of the shortened run equal, to the printed digit,
those cut from the first 0.96 us of the 1.5 us run. The 1.5 us rows take the
spur from the last four periods of REF/8, as the bench did then. All figures
are schematic, with the comparators clocked at REF/8.

====== ======== ============== ================ ============= ============
Corner Run      Phase error ps Freq. error ppm  Spur dBc      Power mW
====== ======== ============== ================ ============= ============
typ    1.5 us   17.2           40.5             -53.9         2.45
typ    0.96 us  36.9           -0.07            -53.1         2.45
slow   1.5 us   7.1            23.7             -61.9         2.02
slow   0.96 us  27.5           68.0             -61.2         2.02
fast   1.5 us   24.9           9.4              -52.2         3.01
fast   0.96 us  40.6           45.4             -46.3         3.01
====== ======== ============== ================ ============= ============

The spur window was checked on windows of three REF/8 periods cut from the
1.5 us runs. At typ, windows that start between 0.16 and 0.32 us show the
settling in the 50 MHz sideband (-51.0 to -51.7 dBc), and windows from 0.48 us
on give -52.8 to -56.3 dBc, the same spread as those in the second half of the
run. At slow the window from 0.48 us gives -61.2 dBc against -58.9 to
-62.9 dBc in the windows after it. At fast the loop settles more slowly (40 ps
of phase error at 0.5 us, 16 ps at 1.5 us), and the 6.25 and 50 MHz sidebands
fall with it through the whole run: -45.5 to -48.7 dBc in windows that end
before 1.4 us, -52.6 dBc in the last. A quadratic or cubic fit in place of the
straight line moves these levels by 0.4 dB at most, so they are sidebands and
not leakage of the slow phase drift. The fast spur of the shortened run is
therefore that of a loop still settling, about 6 dB above the 1.5 us figure,
and it bounds the locked spur from above.

The frequency error over ten reference cycles follows the slope of the
decaying phase error and its ripple at 6.25 MHz (the comparator clock), so it
moves by tens of ppm with the end of the run (from -25 to +90 ppm for ends
between 0.7 and 1.5 us at typ). At slow the shortened run gives 68 ppm against
the 100 ppm limit.

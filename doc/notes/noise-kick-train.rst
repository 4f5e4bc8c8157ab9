Noise budget kick train
=======================

The first kick train at slow (125 °C, band 7, 600.3 MHz) left the phases
0.77 to 1.0 of the cycle without a kick, and its half-charge repeats gave
0.24 and 0.79 of the full-charge sensitivity.

Cause: the kicks were placed at 32 evenly spaced phases from the period of
the 12 ns probe run, which read 0.13 % fast while the converter was still
settling. Over 32 kicks five periods apart the error added up to a fifth of
a cycle. The repeats were placed at the crossings of p0 itself through half
of VDD, where the sensitivity of p0 is close to zero (0.02 and 0.12 ps/fC
against a largest 1.74 ps/fC near the crossings of p0 - n0), so the
numerical error of a few femtoseconds dominated the ratio.

Fix: the kick phases follow a golden-ratio sequence, which leaves no gap
for any small error in the period, and every phase is read back from the
free-running run's own crossings. The repeats are placed just before the
crossings of p0 - n0 (phases 0 and 0.42), where the sensitivity is largest.

The next run at slow placed the repeats at 0.79 and 0.20 instead, because
they came after the 32 kicks and the period error had moved them by a fifth
of a cycle again. The repeats now come first in the train, where the error
is below 0.04 of a cycle. At fast (-40 °C, band 4) they landed at 0.000 and
0.418, the half-charge kicks gave 0.977 and 0.934 of the full-charge
sensitivity, and the kicks into n0 gave 0.952 and 0.941 of those into p0.
At slow (code of commit 2cbe39e) the repeats landed at 1.000 and 0.412 and
gave 1.004 and 0.859, and n0 gave 0.870 and 0.673. The kicks into n0
landed at 0.473 and 0.886, which is 0.026 of a cycle before the p0 repeats
half a cycle on, and the sensitivity rises steeply just before 0.41 at slow
(0.36 ps/fC at 0.356, 1.09 at 0.406). The ratios at 0.41 and those of n0
therefore carry the drift of the kick phases as well as any nonlinearity.
The ratio at the flat peak near 0 (1.004) shows the 1 fC kicks to be
linear.

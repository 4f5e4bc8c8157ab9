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
is below 0.04 of a cycle.

Frequency step too small for loss of lock
=========================================

The first loss-of-lock case stepped ``f_scale`` from 1.0 to 1.10 while locked
at N = 12. LOSS_OF_LOCK stayed low for 256 cycles and the check failed (logic
bench, seed parameters at typ, model).

Cause: the loop absorbed the step. The proportional path alone can move the
oscillator by 19% of its frequency, so a 10% step stays inside what it
corrects, and the integral path then takes over. No FB cycle was lost, and no
32-cycle TAP window moved by 2 counts. The logic was right to keep LOCK.

Fix: the case steps ``f_scale`` by 30%, which is beyond what the proportional
path can correct. FB then slips and LOSS_OF_LOCK rises within a few cycles.
A 3% step and back is kept as a check that a step the loop absorbs raises no
flag.
A single missed FB pulse is covered by a case of its own, which hides one FB
edge from the logic.

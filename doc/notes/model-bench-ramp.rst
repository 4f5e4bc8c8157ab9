Temperature ramp of the model bench
===================================

The model bench ramps the model's temperature linearly by 165 °C in 200 us,
in 2000 steps of 100 ns, 2 us after lock at the starting end. A die warms
through its package over milliseconds, so a real ramp is far slower, while
the loop settles within about a microsecond (closed-loop bandwidth 2.0 to
2.25 MHz on the model at the typical corner). vint therefore follows the ramp
as a slowly moving operating point, and a reserve found on this ramp holds for
any slower one. The loop's own time constants do not set the rate, so the
bench keeps to 200 us to hold its run time down.

The cost of the ramp to the loop is a small static phase error. At the
typical corner the model's vint moved by 20 to 37 mV over a ramp (model
bench, fit at the typical corner), which is at most 2.2 nA into C1 against an
integral pump of 1.6 to 2.1 uA, and the phase error moved by 32 to 68 ps
during the ramp, with no cycle slip and no loss of lock.

Each step changes the temperature by 0.08 °C. The fitted oscillator drifts
by 3% (band 0) to 7% (band 7) over the whole range at fixed vint, so a step
moves the frequency by at most 0.004%, which the loop absorbs within a
reference cycle.

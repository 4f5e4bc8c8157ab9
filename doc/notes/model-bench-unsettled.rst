Step response longer than the record
====================================

In a clean-clone CI run of commit b623787 the planted fault ``lpf_ripple_cap_tenfold`` was not
counted as caught. At typ and fast the model bench printed a peaking of 6.4 to
7.2 dB and 5.4 to 6.5 dB with the fault, against the 1.5 dB limit, but at slow
it stopped at the first cold start: ``step response has not settled: 0.029 of
the step is left at the end of the record``. A run that gives no value is an
error, not a failed row, so signoff could not say that the fault moved
``peaking``.

Cause: a loop with several dB of peaking rings for longer than the 8 us that
the bench records after its 200 ps step, and the bench treated that as a run it
could not measure.

Fix: the check of the record's tail raises its own error class
(``UnsettledError`` in ``rajtik/closedloop.py``), and the model bench runs
such a case once more with 32 us after the step. A response that has still not
settled then stops the bench as before. The sound design never needs the
second run: in the clean-clone CI runs of commits a1321e5, c5c96f2 and ad1b7e9
no case was run again, and with the 1 mV refresh quantum of the filter model
(note model-bench-time) the faulted loop at slow settled within 8 us as well. With the
fault at slow and the record cut to 2 us to force the second run, the case ran
again with 32 us and gave the same bandwidth and peaking (1.760 MHz, 7.244 dB)
as a single 8 us run.

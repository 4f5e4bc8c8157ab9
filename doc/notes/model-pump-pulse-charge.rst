Pump charge of short detector pulses
====================================

With pump currents taken from operating points, the model answered a 1 ns
REF step about 27% faster in the first reference cycle than the transistor
loop (``model/tb_step.sv`` against a loop bench run at typ, band 2, N = 12,
schematic). The two responses differed by up to 13.9% of the step.

The detector run of the fit shows why. A 1 ns lead or lag at the detector
moves 0.92 times the charge of the integral pump's static current over 1 ns,
and 0.83 times that of the proportional pump (``model/fit.py``, typ, 27 C,
schematic), so the static currents overstate short pulses. The converter also passes a 24 mV step of vprop to the ring only
after a delay of about 3.5 ns and two poles near 1.5 ns (same netlist,
27 C).

Fix: the fit measures the charge of each pump over a leading and a lagging
cycle and the model scales the detector-driven currents by that ratio
(``CPI_PULSE_GAIN``, ``CPP_PULSE_GAIN``). The forced steps of FUP and FDN
keep the static current. The ring model passes its control through a delay
and two poles fitted to that step, and the DN delay is set so that the
aligned cycle carries the measured charge. The largest difference from the
same transistor run fell to 5.9% of the step.

That transistor run predates the compensation since added to vctl. With the
present vctl the fit gives a delay of 6.0 ns and poles of 2.3 ns and 2.1 ns
at 27 C, and the largest difference from loop bench runs of the same netlist
is 7.3% of the step at typ (band 2), 11.3% at fast (band 1) and 5.1% at slow
(band 3), each model fitted at the run's corner and temperature. The model
overshoots by 40 to 60 ps more than the transistors in every case.

The ratio depends on the phase error. At 100 ps it is 1.11 for the integral
pump and 1.22 for the proportional pump, at 200 ps 1.02 and 1.07 (detector
run, typ, 27 C). A model with the proportional ratio taken on a log scale
between 100 ps and 1 ns overshot less but moved further from the typ run
(9.7% of the step), so the model keeps the ratio at 1 ns.

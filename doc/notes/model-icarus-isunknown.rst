Unknown-pin checks fired on known values
========================================

The first smoke run of the model (``model/tb_smoke.sv`` with trial
parameters, Icarus 13) reported ``BAND unknown while running`` at every
band change and ``digital input unknown`` after EN rose, with every pin at
0 or 1. The ring then held its frequency at zero and the preset never
reached C1.

Icarus 13 returns the right value of ``$isunknown`` when it is printed, but
an ``if`` on ``$isunknown`` of a concatenation of ports is always taken.

Fix: every check on unknown pins is written as the reduction XOR of the
pins compared with ``1'bx`` by ``===``. The models use no ``$isunknown``.

Band pins unknown from an automatic task in Icarus
==================================================

The first model testbench drove the band pins from a ``task automatic`` that
stepped an ``integer`` loop variable through the eight codes and assigned it
to the band register (Icarus 13). From the second code on, the band pins read
unknown, the ring stopped and the model counted a failed check at every step.
The same source compiled with one unrelated module added ran correctly, so
the fault lies in how vvp schedules the automatic task's storage, not in the
testbench's logic.

Fix: every long-running testbench task in ``benches/model_tb.sv`` is static.
They are called once each, so nothing needs re-entrant storage.

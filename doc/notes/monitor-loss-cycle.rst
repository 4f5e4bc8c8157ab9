LOSS_OF_LOCK one cycle after MON_FLAG
=====================================

The first run of the monitor's detection cases failed every case, each with
MON_FLAG set and LOSS_OF_LOCK still low (logic bench, committed typical
parameters, model).

Cause: the monitor sets MON_FLAG and its registered window result in the
last cycle of a window, and the sequencer sets LOSS_OF_LOCK from that
registered result one REF cycle later. The testbench read both bits in the
cycle MON_FLAG rose.

Fix: the design keeps the one-cycle lag, because it takes no second
comparison in the sequencer. The testbench reads MON_COUNT first, which
takes four cycles, and then checks LOSS_OF_LOCK. The lag is stated in the
logic's reference under Frequency monitor.

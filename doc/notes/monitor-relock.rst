LOCK between flagged monitor windows
====================================

With a persistent 1% error, LOCK rose again about 128 cycles after each
flagged monitor window and stayed high until the next one, so a status read
soon after a clear could find LOCK set (Design review, section Monitor, logic
flow and noise budget, finding M-1). On ideal clocks with TAP 1% off and FB
on REF, held for ten monitor windows after the first flag, LOCK rose 10 times
in each mode and sign (monitor_lock_rises = 60), and 30 of the 60 status
reads taken 1 to 244 cycles after a clear found LOCK set (ideal-clock
testbench, the logic before the fix).

Cause: acquire judges windows of 32 cycles, in which a 1% error is 0.32 to
0.48 counts and passes its limit of one count, and the fault leaves FB exact.
Only the monitor sees the error, and nothing held LOCK low between its
windows.

Fix: after a loss, LOCK waits for a monitor window that began no earlier than
the loss and ended within one count of 32·N, besides four good acquire
windows. The window in progress at a slip or a TAP window loss does not
count. The same case now gives no rise (monitor_lock_rises = 0), and LOCK
returns within 768 cycles once the error ends. A relock after a slip now
takes up to 544 cycles in place of about 130 (502 in the slip case of the
testbench), so the testbench waits 768 cycles for it. The sequencer gained
two flip-flops and lost one of the good-window count.

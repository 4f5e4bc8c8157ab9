Monitor cases and the logic bench's run time
============================================

The first complete monitor cases took 181 s of CPU time for the testbench
alone, against 15 s before them and 2 minutes for the whole bench (logic
bench, committed typical parameters, model). Every one of the 96 cases placed
its own onset at one phase of the monitor's window, so each took the onset's
phase, up to two windows to the flag and one window to settle, about 12 us of
the loop at 7 to 8 us of simulated time per second.

Cause: the model's cost is set by the oscillator and the filter refresh, not
by the logic, so every microsecond of a locked loop costs the same whatever
it checks. Only one phase of the window was measured per onset.

Fix: the testbench runs 32 copies of ``rajtik_monitor`` on the logic's own
TAP count, started eight cycles apart, so one onset falls at 32 phases at
once, and the monitor of the logic is checked against the copy in step with
it. Icarus cannot index a generate block with a variable, so each copy's
window timer is brought out on a wire. Six onsets (three modes, two signs)
give 192 cases, and the testbench took about 45 s. The three temperature
ramps keep the model bench's rate, 165 °C in 200 us each way, and took about
50 s each, so the whole bench took 194 s of CPU time under ``signoff sim``.
They ran beside the testbench, and the wall time was 110 s.

The four simulations now run one at a time. The copies are clocked only in
the monitor cases and start during the watch of the locked loop (note
logic-serial-runs). The testbench then simulates 408 us in place of 439 us,
and took 24.7 s of the bench's 122.5 s of CPU time in a run by hand at a load
average of 8 to 9 on 8 cores.

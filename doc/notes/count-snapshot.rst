Counts read across an update
============================

COUNT and MON_COUNT are 16 bits read as two bytes in separate cycles. When
the value changed between the two reads, the pair gave the low byte of one
value and the high byte of the other (Design review, section Monitor, logic
flow and noise budget, finding M-3). With the low byte read in the last cycle
of the old value, all 29 reads across a change of the high byte gave a mixed
value, for example 0x01FF between 255 and 256 and 0x0000 between 256 and 255
(8 reads of MON_COUNT at N = 8 with windows of 255 and 256 counts, and 21 of
COUNT in the trim and the search, ideal-clock testbench, the logic before the
fix).

Cause: the high byte was read from the live count.

Fix: every cycle with the low byte's address copies the high byte of the same
value, and the high byte's address reads the copy. The same reads now give
the old value every time (count_mixed_reads = 0), for six flip-flops that
synthesis keeps. The testbenches read the pair in back-to-back cycles,
because a low-byte address held for a second cycle is a second read and takes
a second copy.

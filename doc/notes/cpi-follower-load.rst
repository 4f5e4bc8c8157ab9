Follower load and cascode headroom
==================================

Three versions of the cpi dummy-path follower failed before the one now in
place. Each was tried in the pfd bench with the cpi probed (schematic).

Lengthening the input pair to 4u and then to 8u cut the follower offset at
the fast corner from 6.1 mV to 4.5 mV and 3.8 mV only, which left the pfd
offset at 22 ps and 19 ps. The drain voltage dependence of the kit NMOS
stays strong at long channels in weak inversion.

A narrow PMOS load (0.5u/2u) brought OA down to VDUM at the fast corner and
gave -5 ps there. Its source-gate voltage does not track the supply, and at
the slow corner OA fell to 0.28 V, the pair went into triode and the offset
reached -129 ps.

Cascodes with the original 2u/1u load gave 4 ps to 16 ps at VMID in every
corner. At the slow corner OA was only 0.62 V, and with VINT at 0.66 VDD the
pair lost its drain headroom and the offset reached -74 ps. Widening the
load to 8u/1u raised OA to 0.74 V at the slow corner and brought that case
to 5.6 ps. A wider load and cascodes (16u) helped the top of the window
further but lifted the cascode sources above VDUM near 0.34 VDD, so the
8u version was kept.

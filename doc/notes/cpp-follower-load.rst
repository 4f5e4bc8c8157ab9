Proportional pump follower at 24 uA
===================================

Raising cpp to 24 uA at TRIM = 6 took its down source, the up copy and the
up source to 24 fingers, and the dummy-path follower's tail from 15 uA to
40 uA, so that the follower can take a whole steered current at TRIM = 15.
The mirror load stayed at 2u/1u. An operating-point check of the cpp bench's
pump (schematic, pump idle, both currents in the dummy path) left VDUM
0.14 V below VPROP at VMID + 0.3 V at the typical corner and 0.23 V below it
at the slow corner.

At 20 uA a side the narrow load needed so much source-gate voltage that OA
fell to 0.37 V (typical) and 0.26 V (slow). That is below the tail node once
VPROP rises, so the input device on VPROP lost its drain voltage.

The load is now 8u/1u in two fingers, as in cpi. VDUM then follows VPROP
within 50 mV from VMID - 0.3 V to VMID + 0.3 V and within 5 mV at VMID
(typical, slow at -40 and 125 C, fast at -40 C). A 60 uA tail and a wider
input pair were also tried, and both gave up part of that at the top of the
range.

With one current steered to VPROP, as in the forced steps and the compliance
runs, VDUM still sits 0.14 V (typical) to 0.24 V (slow) off VPROP, against
0.11 V to 0.16 V at 10 uA, because the follower then carries a whole pump
current. None of the cpp bench's figures depend on it.

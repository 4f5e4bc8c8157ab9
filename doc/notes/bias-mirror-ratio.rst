Bias output mirror ratio
========================

The first version of the reference-fed outputs gave MP12 twice the width of MP9 (w=8u, ng=2),
for 10 uA from the 5 uA reference. The bias bench (fast, -40 C, schematic) then read ipbias_ua
13.05 and inbias_ua 12.65, against a limit of 13 uA. The same bench at slow, 125 C read 8.76 and
8.60.

Cause
-----

The reference current VTL/R6 spans about -17% and +20% over the corners, so its range does not
sit evenly about its typical value. A ratio of 2 also put the typical output at 10.5 uA, and
PBIAS adds a few percent at fast.

Fix
---

MP12 is now w=7.6u (1.9 times MP9). The fast, -40 C run reads ipbias_ua 12.51 and the slow,
125 C run reads inbias_ua 8.37 (bias bench, schematic).

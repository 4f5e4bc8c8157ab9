* 0.1 fF per um of Metal1/Metal2: inputs 12 um across a 10 um x 8 um cell, OUT 15 um to div2
.subckt wl_d2s INP INN OUT VSS
c1 INP VSS 1.2f
c2 INN VSS 1.2f
c3 OUT VSS 1.5f
.ends

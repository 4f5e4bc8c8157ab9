* 0.1 fF per um of Metal1/Metal2: CK 10 um across an 8 um x 6 um cell, Q 30 um to cnt and the next div2, QB 5 um
.subckt wl_div2 CK Q QB VSS
c1 CK VSS 1f
c2 Q VSS 3f
c3 QB VSS 0.5f
.ends

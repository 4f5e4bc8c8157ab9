* 0.1 fF per um of Metal1/Metal2: CK 30 um along three flip-flops, DIV1 and DIV0 20 um each, FB 50 um to pfd
.subckt wl_cnt CK DIV1 DIV0 FB VSS
c1 CK VSS 3f
c2 DIV1 VSS 2f
c3 DIV0 VSS 2f
c4 FB VSS 5f
.ends

* 0.1 fF per um of route, vint runs about 200 um across four 45 um capacitors, vprop about 60 um
.subckt wl_lpf VINT VPROP VSS
C1 VINT VSS 20f
C2 VPROP VSS 6f
.ends

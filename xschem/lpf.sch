v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -780 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -760 0 0 {name=p3 lab=VINT}
C {iopin.sym} -400 -740 0 0 {name=p4 lab=VPROP}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=44.72u l=44.72u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=VINT}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=VSS}
T {3 pf, four make c1} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 w=44.72u l=44.72u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=VINT}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=VSS}
T {same as C1} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C3 w=44.72u l=44.72u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=VINT}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=VSS}
T {same as C1} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C4 w=44.72u l=44.72u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=VINT}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=VSS}
T {same as C1} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R1 w=1u l=53.8u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1600 30 0 0 {name=l14 lab=VPROP}
T {14 kohm, two in parallel give rp} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R2 w=1u l=53.8u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l15 lab=VPROP}
C {lab_pin.sym} 2000 30 0 0 {name=l16 lab=VSS}
T {same as R1, so vprop rests at vmid} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C5 w=36u l=36u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l17 lab=VPROP}
C {lab_pin.sym} 0 290 0 0 {name=l18 lab=VSS}
T {1.95 pf, about 2.1 with the converter input for fp near 6 fc} 60 200 0 0 0.2 0.2 {}

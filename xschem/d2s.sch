v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -220 0 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=XN}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=VSS}
T {input inverters, about 2.5 fF on the ring node} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=XN}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=INP}
C {lab_pin.sym} 220 0 0 1 {name=l13 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l14 lab=XP}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=INN}
C {lab_pin.sym} 420 0 0 1 {name=l17 lab=VSS}
T {same as the INP side} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=XP}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=INN}
C {lab_pin.sym} 620 0 0 1 {name=l21 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l22 lab=XP}
C {lab_pin.sym} 820 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l24 lab=XN}
C {lab_pin.sym} 820 0 0 1 {name=l25 lab=VSS}
T {keeper at 0.4 of the input drive} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1020 30 0 1 {name=l27 lab=XP}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=XN}
C {lab_pin.sym} 1020 0 0 1 {name=l29 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l30 lab=XN}
C {lab_pin.sym} 20 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l32 lab=XP}
C {lab_pin.sym} 20 300 0 1 {name=l33 lab=VSS}
T {keeper at 0.4 of the input drive} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 220 330 0 1 {name=l35 lab=XN}
C {lab_pin.sym} 180 300 0 0 {name=l36 lab=XP}
C {lab_pin.sym} 220 300 0 1 {name=l37 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l38 lab=OUT}
C {lab_pin.sym} 420 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l40 lab=XN}
C {lab_pin.sym} 420 300 0 1 {name=l41 lab=VSS}
T {drives div2 CK and route, about 8 fF} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 620 330 0 1 {name=l43 lab=OUT}
C {lab_pin.sym} 580 300 0 0 {name=l44 lab=XN}
C {lab_pin.sym} 620 300 0 1 {name=l45 lab=VDD}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=CK}
C {opin.sym} -400 -240 0 0 {name=p4 lab=Q}
C {opin.sym} -400 -220 0 0 {name=p5 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=STATE}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=VDD}
T {series pair at twice the nmos width} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l10 lab=N1}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=PRE}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=CK}
C {lab_pin.sym} 220 0 0 1 {name=l13 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l14 lab=PRE}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=STATE}
C {lab_pin.sym} 420 0 0 1 {name=l17 lab=VSS}
T {only discharges PRE} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=EVAL}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=CK}
C {lab_pin.sym} 620 0 0 1 {name=l21 lab=VDD}
T {precharges EVAL in a half period at 4 GHz} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l22 lab=EVAL}
C {lab_pin.sym} 820 30 0 1 {name=l23 lab=N2}
C {lab_pin.sym} 780 0 0 0 {name=l24 lab=PRE}
C {lab_pin.sym} 820 0 0 1 {name=l25 lab=VSS}
T {series pair, same width as the precharge} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l26 lab=N2}
C {lab_pin.sym} 1020 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=CK}
C {lab_pin.sym} 1020 0 0 1 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=l31 lab=STATE}
C {lab_pin.sym} -20 300 0 0 {name=l32 lab=EVAL}
C {lab_pin.sym} 20 300 0 1 {name=l33 lab=VDD}
T {pulls STATE up against the route} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l34 lab=STATE}
C {lab_pin.sym} 220 330 0 1 {name=l35 lab=N3}
C {lab_pin.sym} 180 300 0 0 {name=l36 lab=CK}
C {lab_pin.sym} 220 300 0 1 {name=l37 lab=VSS}
T {series pair, same width as M7} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l38 lab=N3}
C {lab_pin.sym} 420 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l40 lab=EVAL}
C {lab_pin.sym} 420 300 0 1 {name=l41 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l42 lab=QB}
C {lab_pin.sym} 620 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=l44 lab=STATE}
C {lab_pin.sym} 620 300 0 1 {name=l45 lab=VSS}
T {small, light load on STATE} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 820 330 0 1 {name=l47 lab=QB}
C {lab_pin.sym} 780 300 0 0 {name=l48 lab=STATE}
C {lab_pin.sym} 820 300 0 1 {name=l49 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l50 lab=Q}
C {lab_pin.sym} 1020 330 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=l52 lab=QB}
C {lab_pin.sym} 1020 300 0 1 {name=l53 lab=VSS}
T {drives cnt, the next div2 and 3 fF of route} 1040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l55 lab=Q}
C {lab_pin.sym} -20 600 0 0 {name=l56 lab=QB}
C {lab_pin.sym} 20 600 0 1 {name=l57 lab=VDD}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p0 lab=VDD}
C {iopin.sym} -600 -580 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=VCN}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=VCP}
C {ipin.sym} -600 -520 0 0 {name=p4 lab=NB2}
C {ipin.sym} -600 -500 0 0 {name=p5 lab=NB1}
C {ipin.sym} -600 -480 0 0 {name=p6 lab=NB0}
C {ipin.sym} -600 -460 0 0 {name=p7 lab=PB2}
C {ipin.sym} -600 -440 0 0 {name=p8 lab=PB1}
C {ipin.sym} -600 -420 0 0 {name=p9 lab=PB0}
C {ipin.sym} -600 -400 0 0 {name=p10 lab=IP}
C {ipin.sym} -600 -380 0 0 {name=p11 lab=IN}
C {opin.sym} -600 -360 0 0 {name=p12 lab=OP}
C {opin.sym} -600 -340 0 0 {name=p13 lab=ON}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MHA6 l=0.26u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=HA}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=VCP}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {base 6 units of 4u, twice minimum length for flicker noise} 45 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MHA4 l=0.26u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l5 lab=HA}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=PB2}
C {lab_pin.sym} 220 -330 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -300 0 1 {name=l8 lab=VDD}
T {band segment, 4 units} 245 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MHA2 l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l9 lab=HA}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=PB1}
C {lab_pin.sym} 420 -330 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -300 0 1 {name=l12 lab=VDD}
T {band segment, 2 units} 445 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MHA1 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l13 lab=HA}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=PB0}
C {lab_pin.sym} 620 -330 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 620 -300 0 1 {name=l16 lab=VDD}
T {band segment, 1 unit} 645 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPA l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l17 lab=OP}
C {lab_pin.sym} -20 -120 0 0 {name=l18 lab=IP}
C {lab_pin.sym} 20 -150 0 1 {name=l19 lab=HA}
C {lab_pin.sym} 20 -120 0 1 {name=l20 lab=VDD}
T {wide so the header alone sets the current} 45 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MNA l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l21 lab=OP}
C {lab_pin.sym} -20 40 0 0 {name=l22 lab=IP}
C {lab_pin.sym} 20 70 0 1 {name=l23 lab=FA}
C {lab_pin.sym} 20 40 0 1 {name=l24 lab=VSS}
T {wide so the footer alone sets the current} 45 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=MXA l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l25 lab=OP}
C {lab_pin.sym} 380 40 0 0 {name=l26 lab=ON}
C {lab_pin.sym} 420 70 0 1 {name=l27 lab=FA}
C {lab_pin.sym} 420 40 0 1 {name=l28 lab=VSS}
T {half of the input device, sets the latch} 445 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MFA6 l=0.26u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l29 lab=FA}
C {lab_pin.sym} -20 220 0 0 {name=l30 lab=VCN}
C {lab_pin.sym} 20 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l32 lab=VSS}
T {base 6 units of 3u, 1.5 times the header current per unit} 45 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=MFA4 l=0.26u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l33 lab=FA}
C {lab_pin.sym} 180 220 0 0 {name=l34 lab=NB2}
C {lab_pin.sym} 220 250 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 220 220 0 1 {name=l36 lab=VSS}
T {band segment, 4 units} 245 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MFA2 l=0.26u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l37 lab=FA}
C {lab_pin.sym} 380 220 0 0 {name=l38 lab=NB1}
C {lab_pin.sym} 420 250 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 220 0 1 {name=l40 lab=VSS}
T {band segment, 2 units} 445 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MFA1 l=0.26u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l41 lab=FA}
C {lab_pin.sym} 580 220 0 0 {name=l42 lab=NB0}
C {lab_pin.sym} 620 250 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 620 220 0 1 {name=l44 lab=VSS}
T {band segment, 1 unit} 645 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MHB6 l=0.26u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l45 lab=HB}
C {lab_pin.sym} 880 -300 0 0 {name=l46 lab=VCP}
C {lab_pin.sym} 920 -330 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 920 -300 0 1 {name=l48 lab=VDD}
T {as MHA6} 945 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MHB4 l=0.26u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 1 {name=l49 lab=HB}
C {lab_pin.sym} 1080 -300 0 0 {name=l50 lab=PB2}
C {lab_pin.sym} 1120 -330 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1120 -300 0 1 {name=l52 lab=VDD}
T {as MHA4} 1145 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MHB2 l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 1 {name=l53 lab=HB}
C {lab_pin.sym} 1280 -300 0 0 {name=l54 lab=PB1}
C {lab_pin.sym} 1320 -330 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1320 -300 0 1 {name=l56 lab=VDD}
T {as MHA2} 1345 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MHB1 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l57 lab=HB}
C {lab_pin.sym} 1480 -300 0 0 {name=l58 lab=PB0}
C {lab_pin.sym} 1520 -330 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1520 -300 0 1 {name=l60 lab=VDD}
T {as MHA1} 1545 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=MPB l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l61 lab=ON}
C {lab_pin.sym} 880 -120 0 0 {name=l62 lab=IN}
C {lab_pin.sym} 920 -150 0 1 {name=l63 lab=HB}
C {lab_pin.sym} 920 -120 0 1 {name=l64 lab=VDD}
T {as MPA} 945 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 40 0 0 {name=MNB l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 10 0 1 {name=l65 lab=ON}
C {lab_pin.sym} 880 40 0 0 {name=l66 lab=IN}
C {lab_pin.sym} 920 70 0 1 {name=l67 lab=FB}
C {lab_pin.sym} 920 40 0 1 {name=l68 lab=VSS}
T {as MNA} 945 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 40 0 0 {name=MXB l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 10 0 1 {name=l69 lab=ON}
C {lab_pin.sym} 1280 40 0 0 {name=l70 lab=OP}
C {lab_pin.sym} 1320 70 0 1 {name=l71 lab=FB}
C {lab_pin.sym} 1320 40 0 1 {name=l72 lab=VSS}
T {as MXA} 1345 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=MFB6 l=0.26u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l73 lab=FB}
C {lab_pin.sym} 880 220 0 0 {name=l74 lab=VCN}
C {lab_pin.sym} 920 250 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 920 220 0 1 {name=l76 lab=VSS}
T {as MFA6} 945 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 220 0 0 {name=MFB4 l=0.26u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 190 0 1 {name=l77 lab=FB}
C {lab_pin.sym} 1080 220 0 0 {name=l78 lab=NB2}
C {lab_pin.sym} 1120 250 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1120 220 0 1 {name=l80 lab=VSS}
T {as MFA4} 1145 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MFB2 l=0.26u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l81 lab=FB}
C {lab_pin.sym} 1280 220 0 0 {name=l82 lab=NB1}
C {lab_pin.sym} 1320 250 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1320 220 0 1 {name=l84 lab=VSS}
T {as MFA2} 1345 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=MFB1 l=0.26u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l85 lab=FB}
C {lab_pin.sym} 1480 220 0 0 {name=l86 lab=NB0}
C {lab_pin.sym} 1520 250 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 220 0 1 {name=l88 lab=VSS}
T {as MFA1} 1545 210 0 0 0.2 0.2 {}
T {cross pair returns through the starved footer so the latch scales with the current} 0 360 0 0 0.2 0.2 {}
T {footer runs 1.5 times the header so a stage cannot rest with both outputs high} 0 390 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p0 lab=VDD}
C {iopin.sym} -600 -580 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=VINT}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=VPROP}
C {ipin.sym} -600 -520 0 0 {name=p4 lab=VMID}
C {ipin.sym} -600 -500 0 0 {name=p5 lab=NBIAS}
C {opin.sym} -600 -480 0 0 {name=p6 lab=VCN}
C {opin.sym} -600 -460 0 0 {name=p7 lab=VCP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MT1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=T1}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VSS}
T {nbias mirror, 10 uA} 45 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MA1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l5 lab=D1}
C {lab_pin.sym} -20 -600 0 0 {name=l6 lab=X1}
C {lab_pin.sym} 20 -570 0 1 {name=l7 lab=T1}
C {lab_pin.sym} 20 -600 0 1 {name=l8 lab=VSS}
T {weak inversion keeps vgs low for vint at 0.3 vdd} 45 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -600 0 0 {name=MB1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l9 lab=G1}
C {lab_pin.sym} 180 -600 0 0 {name=l10 lab=VINT}
C {lab_pin.sym} 220 -570 0 1 {name=l11 lab=T1}
C {lab_pin.sym} 220 -600 0 1 {name=l12 lab=VSS}
T {matches MA1} 245 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=ML1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -770 0 1 {name=l13 lab=D1}
C {lab_pin.sym} -20 -800 0 0 {name=l14 lab=D1}
C {lab_pin.sym} 20 -830 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 -800 0 1 {name=l16 lab=VDD}
T {long load for gain} 45 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=MM1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -770 0 1 {name=l17 lab=G1}
C {lab_pin.sym} 180 -800 0 0 {name=l18 lab=D1}
C {lab_pin.sym} 220 -830 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 220 -800 0 1 {name=l20 lab=VDD}
T {matches ML1} 245 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MT2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=T2}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=NBIAS}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=VSS}
T {nbias mirror, 10 uA} 45 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MA2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l25 lab=D2}
C {lab_pin.sym} -20 100 0 0 {name=l26 lab=X2}
C {lab_pin.sym} 20 130 0 1 {name=l27 lab=T2}
C {lab_pin.sym} 20 100 0 1 {name=l28 lab=VSS}
T {weak inversion keeps vgs low for vint at 0.3 vdd} 45 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MB2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l29 lab=G2}
C {lab_pin.sym} 180 100 0 0 {name=l30 lab=VMID}
C {lab_pin.sym} 220 130 0 1 {name=l31 lab=T2}
C {lab_pin.sym} 220 100 0 1 {name=l32 lab=VSS}
T {matches MA2} 245 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=ML2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l33 lab=D2}
C {lab_pin.sym} -20 -100 0 0 {name=l34 lab=D2}
C {lab_pin.sym} 20 -130 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l36 lab=VDD}
T {long load for gain} 45 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MM2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l37 lab=G2}
C {lab_pin.sym} 180 -100 0 0 {name=l38 lab=D2}
C {lab_pin.sym} 220 -130 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 220 -100 0 1 {name=l40 lab=VDD}
T {matches ML2} 245 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=MS1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -770 0 1 {name=l41 lab=X1}
C {lab_pin.sym} 580 -800 0 0 {name=l42 lab=G1}
C {lab_pin.sym} 620 -830 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 620 -800 0 1 {name=l44 lab=VDD}
T {stays saturated with vint at 0.7 vdd} 645 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=MC1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -770 0 1 {name=l45 lab=VCN}
C {lab_pin.sym} 780 -800 0 0 {name=l46 lab=G1}
C {lab_pin.sym} 820 -830 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 820 -800 0 1 {name=l48 lab=VDD}
T {copy of vint/R} 845 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -800 0 0 {name=C1 w=23u l=23u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1000 -830 0 0 {name=l49 lab=G1}
C {lab_pin.sym} 1000 -770 0 0 {name=l50 lab=VDD}
T {0.8 pF, sets the dominant pole near 200 MHz} 1045 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -550 0 0 {name=R1A w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 600 -580 0 0 {name=l51 lab=X1}
C {lab_pin.sym} 600 -520 0 0 {name=l52 lab=X1A}
T {2.7k segment, R = 4 segments} 645 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -550 0 0 {name=R1B w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 800 -580 0 0 {name=l53 lab=X1A}
C {lab_pin.sym} 800 -520 0 0 {name=l54 lab=X1B}
T {2.7k segment, R = 4 segments} 845 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -550 0 0 {name=R1C w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1000 -580 0 0 {name=l55 lab=X1B}
C {lab_pin.sym} 1000 -520 0 0 {name=l56 lab=X1C}
T {2.7k segment, R = 4 segments} 1045 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -550 0 0 {name=R1D w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1200 -580 0 0 {name=l57 lab=X1C}
C {lab_pin.sym} 1200 -520 0 0 {name=l58 lab=VSS}
T {2.7k segment, R = 4 segments} 1245 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MS2 l=0.5u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l59 lab=X2}
C {lab_pin.sym} 580 -100 0 0 {name=l60 lab=G2}
C {lab_pin.sym} 620 -130 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 620 -100 0 1 {name=l62 lab=VDD}
T {one fifth of MS1 at one fifth the current} 645 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MC2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l63 lab=VCN}
C {lab_pin.sym} 780 -100 0 0 {name=l64 lab=G2}
C {lab_pin.sym} 820 -130 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 820 -100 0 1 {name=l66 lab=VDD}
T {0.31 of MS2, floor vdd/(32 R)} 845 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MC3 l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l67 lab=TD}
C {lab_pin.sym} 980 -100 0 0 {name=l68 lab=G2}
C {lab_pin.sym} 1020 -130 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1020 -100 0 1 {name=l70 lab=VDD}
T {1.875 of MS2, 35% of the current at vmid} 1045 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=C2 w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l71 lab=G2}
C {lab_pin.sym} 1200 -70 0 0 {name=l72 lab=VDD}
T {0.3 pF, vmid is static} 1245 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 150 0 0 {name=R2_0 w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 600 120 0 0 {name=l73 lab=X2}
C {lab_pin.sym} 600 180 0 0 {name=l74 lab=F1}
T {segment of R, 20 make 5R} 645 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 150 0 0 {name=R2_1 w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 760 120 0 0 {name=l75 lab=F1}
C {lab_pin.sym} 760 180 0 0 {name=l76 lab=F2}
T {segment of R, 20 make 5R} 805 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 150 0 0 {name=R2_2 w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l77 lab=F2}
C {lab_pin.sym} 920 180 0 0 {name=l78 lab=F3}
T {segment of R, 20 make 5R} 965 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 150 0 0 {name=R2_3 w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1080 120 0 0 {name=l79 lab=F3}
C {lab_pin.sym} 1080 180 0 0 {name=l80 lab=F4}
T {segment of R, 20 make 5R} 1125 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 150 0 0 {name=R2_4 w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1240 120 0 0 {name=l81 lab=F4}
C {lab_pin.sym} 1240 180 0 0 {name=l82 lab=F5}
T {segment of R, 20 make 5R} 1285 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 150 0 0 {name=R2_5 w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1400 120 0 0 {name=l83 lab=F5}
C {lab_pin.sym} 1400 180 0 0 {name=l84 lab=F6}
T {segment of R, 20 make 5R} 1445 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 150 0 0 {name=R2_6 w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1560 120 0 0 {name=l85 lab=F6}
C {lab_pin.sym} 1560 180 0 0 {name=l86 lab=F7}
T {segment of R, 20 make 5R} 1605 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1720 150 0 0 {name=R2_7 w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1720 120 0 0 {name=l87 lab=F7}
C {lab_pin.sym} 1720 180 0 0 {name=l88 lab=F8}
T {segment of R, 20 make 5R} 1765 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 150 0 0 {name=R2_8 w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1880 120 0 0 {name=l89 lab=F8}
C {lab_pin.sym} 1880 180 0 0 {name=l90 lab=F9}
T {segment of R, 20 make 5R} 1925 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2040 150 0 0 {name=R2_9 w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2040 120 0 0 {name=l91 lab=F9}
C {lab_pin.sym} 2040 180 0 0 {name=l92 lab=F10}
T {segment of R, 20 make 5R} 2085 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 350 0 0 {name=R2_10 w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 600 320 0 0 {name=l93 lab=F10}
C {lab_pin.sym} 600 380 0 0 {name=l94 lab=F11}
T {segment of R, 20 make 5R} 645 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 350 0 0 {name=R2_11 w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 760 320 0 0 {name=l95 lab=F11}
C {lab_pin.sym} 760 380 0 0 {name=l96 lab=F12}
T {segment of R, 20 make 5R} 805 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 350 0 0 {name=R2_12 w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 920 320 0 0 {name=l97 lab=F12}
C {lab_pin.sym} 920 380 0 0 {name=l98 lab=F13}
T {segment of R, 20 make 5R} 965 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 350 0 0 {name=R2_13 w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1080 320 0 0 {name=l99 lab=F13}
C {lab_pin.sym} 1080 380 0 0 {name=l100 lab=F14}
T {segment of R, 20 make 5R} 1125 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 350 0 0 {name=R2_14 w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1240 320 0 0 {name=l101 lab=F14}
C {lab_pin.sym} 1240 380 0 0 {name=l102 lab=F15}
T {segment of R, 20 make 5R} 1285 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 350 0 0 {name=R2_15 w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1400 320 0 0 {name=l103 lab=F15}
C {lab_pin.sym} 1400 380 0 0 {name=l104 lab=F16}
T {segment of R, 20 make 5R} 1445 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 350 0 0 {name=R2_16 w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1560 320 0 0 {name=l105 lab=F16}
C {lab_pin.sym} 1560 380 0 0 {name=l106 lab=F17}
T {segment of R, 20 make 5R} 1605 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1720 350 0 0 {name=R2_17 w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1720 320 0 0 {name=l107 lab=F17}
C {lab_pin.sym} 1720 380 0 0 {name=l108 lab=F18}
T {segment of R, 20 make 5R} 1765 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 350 0 0 {name=R2_18 w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1880 320 0 0 {name=l109 lab=F18}
C {lab_pin.sym} 1880 380 0 0 {name=l110 lab=F19}
T {segment of R, 20 make 5R} 1925 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2040 350 0 0 {name=R2_19 w=1u l=10.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2040 320 0 0 {name=l111 lab=F19}
C {lab_pin.sym} 2040 380 0 0 {name=l112 lab=VSS}
T {segment of R, 20 make 5R} 2085 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MTD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l113 lab=TD}
C {lab_pin.sym} -20 900 0 0 {name=l114 lab=TD}
C {lab_pin.sym} 20 930 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l116 lab=VSS}
T {tail diode} 45 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MTL l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l117 lab=TN}
C {lab_pin.sym} 180 900 0 0 {name=l118 lab=TD}
C {lab_pin.sym} 220 930 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 220 900 0 1 {name=l120 lab=VSS}
T {pair tail} 245 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MPA l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l121 lab=DA}
C {lab_pin.sym} -20 700 0 0 {name=l122 lab=VPROP}
C {lab_pin.sym} 20 730 0 1 {name=l123 lab=SA}
C {lab_pin.sym} 20 700 0 1 {name=l124 lab=VSS}
T {wide so 1/gm stays below R/2} 45 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MPB l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l125 lab=DB}
C {lab_pin.sym} 180 700 0 0 {name=l126 lab=VMID}
C {lab_pin.sym} 220 730 0 1 {name=l127 lab=SB}
C {lab_pin.sym} 220 700 0 1 {name=l128 lab=VSS}
T {matches MPA} 245 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RSA w=1u l=1.5u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l129 lab=SA}
C {lab_pin.sym} 0 830 0 0 {name=l130 lab=TN}
T {short, 1/gm already gives most of R/2} 45 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RSB w=1u l=1.5u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l131 lab=SB}
C {lab_pin.sym} 200 830 0 0 {name=l132 lab=TN}
T {matches RSA} 245 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MDA l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l133 lab=DA}
C {lab_pin.sym} -20 500 0 0 {name=l134 lab=DA}
C {lab_pin.sym} 20 470 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l136 lab=VDD}
T {arm diode, 21 uA at most} 45 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MCA l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l137 lab=VCN}
C {lab_pin.sym} 180 500 0 0 {name=l138 lab=DA}
C {lab_pin.sym} 220 470 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 220 500 0 1 {name=l140 lab=VDD}
T {adds the vprop arm} 245 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MDB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l141 lab=DB}
C {lab_pin.sym} 380 500 0 0 {name=l142 lab=DB}
C {lab_pin.sym} 420 470 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 420 500 0 1 {name=l144 lab=VDD}
T {matches MDA} 445 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MCB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l145 lab=BD}
C {lab_pin.sym} 580 500 0 0 {name=l146 lab=DB}
C {lab_pin.sym} 620 470 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 620 500 0 1 {name=l148 lab=VDD}
T {matches MDB} 645 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MBD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l149 lab=BD}
C {lab_pin.sym} 380 700 0 0 {name=l150 lab=BD}
C {lab_pin.sym} 420 730 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 420 700 0 1 {name=l152 lab=VSS}
T {long for matching} 445 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MBM l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l153 lab=VCN}
C {lab_pin.sym} 580 700 0 0 {name=l154 lab=BD}
C {lab_pin.sym} 620 730 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 620 700 0 1 {name=l156 lab=VSS}
T {removes the vmid arm} 645 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MDN l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l157 lab=VCN}
C {lab_pin.sym} 980 500 0 0 {name=l158 lab=VCN}
C {lab_pin.sym} 1020 530 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1020 500 0 1 {name=l160 lab=VSS}
T {2/3 of a 3u footer unit, matched length} 1045 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MMN l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l161 lab=VCP}
C {lab_pin.sym} 1180 500 0 0 {name=l162 lab=VCN}
C {lab_pin.sym} 1220 530 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l164 lab=VSS}
T {twice MDN, keeps the vcp pole above 50 MHz} 1245 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MDP l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=l165 lab=VCP}
C {lab_pin.sym} 1380 500 0 0 {name=l166 lab=VCP}
C {lab_pin.sym} 1420 470 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 1420 500 0 1 {name=l168 lab=VDD}
T {two 4u header units at twice the diode current} 1445 490 0 0 0.2 0.2 {}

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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MT1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=T1}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VSS}
T {half the nbias mirror, 5 uA} 45 -410 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MT2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=T2}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=NBIAS}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=VSS}
T {vmid is static, a quarter of nbias} 45 290 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MC3 l=0.5u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l67 lab=TD}
C {lab_pin.sym} 980 -100 0 0 {name=l68 lab=G2}
C {lab_pin.sym} 1020 -130 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1020 -100 0 1 {name=l70 lab=VDD}
T {sink bias, 0.41 of MS2} 1045 -110 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MTD l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l113 lab=TD}
C {lab_pin.sym} -20 900 0 0 {name=l114 lab=TD}
C {lab_pin.sym} 20 930 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l116 lab=VSS}
T {long for matching at 0.6 V drains} 45 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MDN l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l117 lab=VCN}
C {lab_pin.sym} 980 500 0 0 {name=l118 lab=VCN}
C {lab_pin.sym} 1020 530 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1020 500 0 1 {name=l120 lab=VSS}
T {2/3 of a 3u footer unit, matched length} 1045 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MMN l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l121 lab=VCP}
C {lab_pin.sym} 1180 500 0 0 {name=l122 lab=VCN}
C {lab_pin.sym} 1220 530 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l124 lab=VSS}
T {twice MDN, keeps the vcp pole above 50 MHz} 1245 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MDP l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=l125 lab=VCP}
C {lab_pin.sym} 1380 500 0 0 {name=l126 lab=VCP}
C {lab_pin.sym} 1420 470 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1420 500 0 1 {name=l128 lab=VDD}
T {two 4u header units at twice the diode current} 1445 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MTA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l129 lab=XA}
C {lab_pin.sym} 380 1300 0 0 {name=l130 lab=TD}
C {lab_pin.sym} 420 1330 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 420 1300 0 1 {name=l132 lab=VSS}
T {sink Ib, matches MTD} 445 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MTB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l133 lab=XB}
C {lab_pin.sym} 580 1300 0 0 {name=l134 lab=TD}
C {lab_pin.sym} 620 1330 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 620 1300 0 1 {name=l136 lab=VSS}
T {matches MTA} 645 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MT3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l137 lab=T3}
C {lab_pin.sym} -20 1700 0 0 {name=l138 lab=NBIAS}
C {lab_pin.sym} 20 1730 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 20 1700 0 1 {name=l140 lab=VSS}
T {half the nbias mirror, 5 uA} 45 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MA3 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l141 lab=D3}
C {lab_pin.sym} -20 1500 0 0 {name=l142 lab=XA}
C {lab_pin.sym} 20 1530 0 1 {name=l143 lab=T3}
C {lab_pin.sym} 20 1500 0 1 {name=l144 lab=VSS}
T {matches MA1} 45 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MB3 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l145 lab=GA}
C {lab_pin.sym} 180 1500 0 0 {name=l146 lab=VPROP}
C {lab_pin.sym} 220 1530 0 1 {name=l147 lab=T3}
C {lab_pin.sym} 220 1500 0 1 {name=l148 lab=VSS}
T {matches MA3} 245 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=ML3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l150 lab=D3}
C {lab_pin.sym} 20 1330 0 1 {name=l151 lab=D3}
C {lab_pin.sym} 20 1300 0 1 {name=l152 lab=VDD}
T {matches ML1} 45 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MM3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 180 1300 0 0 {name=l154 lab=D3}
C {lab_pin.sym} 220 1330 0 1 {name=l155 lab=GA}
C {lab_pin.sym} 220 1300 0 1 {name=l156 lab=VDD}
T {matches ML3} 245 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=MSA l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 380 1100 0 0 {name=l158 lab=GA}
C {lab_pin.sym} 420 1130 0 1 {name=l159 lab=XA}
C {lab_pin.sym} 420 1100 0 1 {name=l160 lab=VDD}
T {carries Ib + Ir, 0 to 2 Ib} 445 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=MT4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1670 0 1 {name=l161 lab=T4}
C {lab_pin.sym} 780 1700 0 0 {name=l162 lab=NBIAS}
C {lab_pin.sym} 820 1730 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 820 1700 0 1 {name=l164 lab=VSS}
T {half the nbias mirror, 5 uA} 845 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MA4 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l165 lab=D4}
C {lab_pin.sym} 780 1500 0 0 {name=l166 lab=XB}
C {lab_pin.sym} 820 1530 0 1 {name=l167 lab=T4}
C {lab_pin.sym} 820 1500 0 1 {name=l168 lab=VSS}
T {matches MA3} 845 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=MB4 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l169 lab=GB}
C {lab_pin.sym} 980 1500 0 0 {name=l170 lab=VMID}
C {lab_pin.sym} 1020 1530 0 1 {name=l171 lab=T4}
C {lab_pin.sym} 1020 1500 0 1 {name=l172 lab=VSS}
T {matches MA4} 1045 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=ML4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 780 1300 0 0 {name=l174 lab=D4}
C {lab_pin.sym} 820 1330 0 1 {name=l175 lab=D4}
C {lab_pin.sym} 820 1300 0 1 {name=l176 lab=VDD}
T {matches ML3} 845 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=MM4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 980 1300 0 0 {name=l178 lab=D4}
C {lab_pin.sym} 1020 1330 0 1 {name=l179 lab=GB}
C {lab_pin.sym} 1020 1300 0 1 {name=l180 lab=VDD}
T {matches ML4} 1045 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MSB l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 580 1100 0 0 {name=l182 lab=GB}
C {lab_pin.sym} 620 1130 0 1 {name=l183 lab=XB}
C {lab_pin.sym} 620 1100 0 1 {name=l184 lab=VDD}
T {carries Ib - Ir, 0 to 2 Ib} 645 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MKB l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 1180 1100 0 0 {name=l186 lab=GB}
C {lab_pin.sym} 1220 1130 0 1 {name=l187 lab=KD}
C {lab_pin.sym} 1220 1100 0 1 {name=l188 lab=VDD}
T {copy of MSB} 1245 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MKD l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l189 lab=KD}
C {lab_pin.sym} 1180 1300 0 0 {name=l190 lab=KD}
C {lab_pin.sym} 1220 1330 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1220 1300 0 1 {name=l192 lab=VSS}
T {long for matching} 1245 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1300 0 0 {name=MKM l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l193 lab=VCN}
C {lab_pin.sym} 1380 1300 0 0 {name=l194 lab=KD}
C {lab_pin.sym} 1420 1330 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1420 1300 0 1 {name=l196 lab=VSS}
T {removes 4 I(MSB)} 1445 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MCP l=0.5u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 1380 1100 0 0 {name=l198 lab=G2}
C {lab_pin.sym} 1420 1130 0 1 {name=l199 lab=VCN}
C {lab_pin.sym} 1420 1100 0 1 {name=l200 lab=VDD}
T {4 Ib, about 35% of the current at vmid} 1445 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1100 0 0 {name=CMA w=8.2u l=8.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 1070 0 0 {name=l201 lab=GA}
C {lab_pin.sym} 1600 1130 0 0 {name=l202 lab=NA}
T {0.1 pF, the common mode of XA and XB has no load but ro} 1645 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1100 0 0 {name=RZA w=1u l=38u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 0 {name=l203 lab=NA}
C {lab_pin.sym} 1800 1130 0 0 {name=l204 lab=XA}
T {10k, cancels the right half plane zero} 1845 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1100 0 0 {name=CMB w=8.2u l=8.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2000 1070 0 0 {name=l205 lab=GB}
C {lab_pin.sym} 2000 1130 0 0 {name=l206 lab=NB}
T {matches CMA} 2045 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 1100 0 0 {name=RZB w=1u l=38u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2200 1070 0 0 {name=l207 lab=NB}
C {lab_pin.sym} 2200 1130 0 0 {name=l208 lab=XB}
T {matches RZA} 2245 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1700 0 0 {name=RD0 w=1u l=9.05u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1600 1670 0 0 {name=l209 lab=XA}
C {lab_pin.sym} 1600 1730 0 0 {name=l210 lab=E1}
T {short: the loop gain of about 30 leaves 0.92 of vprop - vmid across RD} 1645 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 1700 0 0 {name=RD1 w=1u l=9.05u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1760 1670 0 0 {name=l211 lab=E1}
C {lab_pin.sym} 1760 1730 0 0 {name=l212 lab=E2}
T {segment of RD} 1805 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 1700 0 0 {name=RD2 w=1u l=9.05u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1920 1670 0 0 {name=l213 lab=E2}
C {lab_pin.sym} 1920 1730 0 0 {name=l214 lab=E3}
T {segment of RD} 1965 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 1700 0 0 {name=RD3 w=1u l=9.05u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2080 1670 0 0 {name=l215 lab=E3}
C {lab_pin.sym} 2080 1730 0 0 {name=l216 lab=E4}
T {segment of RD} 2125 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 1700 0 0 {name=RD4 w=1u l=9.05u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2240 1670 0 0 {name=l217 lab=E4}
C {lab_pin.sym} 2240 1730 0 0 {name=l218 lab=E5}
T {segment of RD} 2285 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1700 0 0 {name=RD5 w=1u l=9.05u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2400 1670 0 0 {name=l219 lab=E5}
C {lab_pin.sym} 2400 1730 0 0 {name=l220 lab=E6}
T {segment of RD} 2445 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2560 1700 0 0 {name=RD6 w=1u l=9.05u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2560 1670 0 0 {name=l221 lab=E6}
C {lab_pin.sym} 2560 1730 0 0 {name=l222 lab=E7}
T {segment of RD} 2605 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 1700 0 0 {name=RD7 w=1u l=9.05u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2720 1670 0 0 {name=l223 lab=E7}
C {lab_pin.sym} 2720 1730 0 0 {name=l224 lab=XB}
T {segment of RD} 2765 1690 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -780 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -760 0 0 {name=p3 lab=UP}
C {ipin.sym} -400 -740 0 0 {name=p4 lab=UPB}
C {ipin.sym} -400 -720 0 0 {name=p5 lab=DN}
C {ipin.sym} -400 -700 0 0 {name=p6 lab=DNB}
C {ipin.sym} -400 -680 0 0 {name=p7 lab=FUP}
C {ipin.sym} -400 -660 0 0 {name=p8 lab=FDN}
C {ipin.sym} -400 -640 0 0 {name=p9 lab=TRIM3}
C {ipin.sym} -400 -620 0 0 {name=p10 lab=TRIM2}
C {ipin.sym} -400 -600 0 0 {name=p11 lab=TRIM1}
C {ipin.sym} -400 -580 0 0 {name=p12 lab=TRIM0}
C {ipin.sym} -400 -560 0 0 {name=p13 lab=IREF}
C {iopin.sym} -400 -540 0 0 {name=p14 lab=VPROP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l15 lab=NREF}
C {lab_pin.sym} -20 0 0 0 {name=l16 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l18 lab=VSS}
T {copy of the iref diode, 5 ua} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l19 lab=PDG}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l21 lab=NREF}
C {lab_pin.sym} 420 0 0 1 {name=l22 lab=VSS}
T {matches the hold switch of cpi} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M4 l=4u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l23 lab=PDG}
C {lab_pin.sym} 780 0 0 0 {name=l24 lab=PDG}
C {lab_pin.sym} 820 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l26 lab=VDD}
T {16 fingers of 1u/4u, one over the base to take out the 6 percent the iref copy gains from its drain} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=4u w=15u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=NDG}
C {lab_pin.sym} 1180 0 0 0 {name=l28 lab=PDG}
C {lab_pin.sym} 1220 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l30 lab=VDD}
T {15 base units} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l31 lab=TD0}
C {lab_pin.sym} 1580 0 0 0 {name=l32 lab=PDG}
C {lab_pin.sym} 1620 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l34 lab=VDD}
T {1 unit} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l35 lab=NDG}
C {lab_pin.sym} 1980 0 0 0 {name=l36 lab=TB0}
C {lab_pin.sym} 2020 -30 0 1 {name=l37 lab=TD0}
C {lab_pin.sym} 2020 0 0 1 {name=l38 lab=VDD}
T {pmos switch, an nmos one starves at ss and 125 c} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 260 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 260 0 0 {name=l39 lab=TRIM0}
C {lab_pin.sym} 40 260 0 1 {name=l40 lab=TB0}
T {minimum, static} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=M8 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l41 lab=TD1}
C {lab_pin.sym} 380 260 0 0 {name=l42 lab=PDG}
C {lab_pin.sym} 420 230 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 420 260 0 1 {name=l44 lab=VDD}
T {2 units} 460 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l45 lab=NDG}
C {lab_pin.sym} 780 260 0 0 {name=l46 lab=TB1}
C {lab_pin.sym} 820 230 0 1 {name=l47 lab=TD1}
C {lab_pin.sym} 820 260 0 1 {name=l48 lab=VDD}
T {same as M7} 860 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 260 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1160 260 0 0 {name=l49 lab=TRIM1}
C {lab_pin.sym} 1240 260 0 1 {name=l50 lab=TB1}
T {same as x10} 1260 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=M10 l=4u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l51 lab=TD2}
C {lab_pin.sym} 1580 260 0 0 {name=l52 lab=PDG}
C {lab_pin.sym} 1620 230 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1620 260 0 1 {name=l54 lab=VDD}
T {4 units} 1660 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 260 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=l55 lab=NDG}
C {lab_pin.sym} 1980 260 0 0 {name=l56 lab=TB2}
C {lab_pin.sym} 2020 230 0 1 {name=l57 lab=TD2}
C {lab_pin.sym} 2020 260 0 1 {name=l58 lab=VDD}
T {same as M7} 2060 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 520 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 520 0 0 {name=l59 lab=TRIM2}
C {lab_pin.sym} 40 520 0 1 {name=l60 lab=TB2}
T {same as x10} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=M12 l=4u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 1 {name=l61 lab=TD3}
C {lab_pin.sym} 380 520 0 0 {name=l62 lab=PDG}
C {lab_pin.sym} 420 490 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 420 520 0 1 {name=l64 lab=VDD}
T {8 units} 460 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 550 0 1 {name=l65 lab=NDG}
C {lab_pin.sym} 780 520 0 0 {name=l66 lab=TB3}
C {lab_pin.sym} 820 490 0 1 {name=l67 lab=TD3}
C {lab_pin.sym} 820 520 0 1 {name=l68 lab=VDD}
T {same as M7} 860 460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 520 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1160 520 0 0 {name=l69 lab=TRIM3}
C {lab_pin.sym} 1240 520 0 1 {name=l70 lab=TB3}
T {same as x10} 1260 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=M14 l=8u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l71 lab=NDG}
C {lab_pin.sym} 1580 520 0 0 {name=l72 lab=NDG}
C {lab_pin.sym} 1620 550 0 1 {name=l73 lab=S14}
C {lab_pin.sym} 1620 520 0 1 {name=l74 lab=VSS}
T {7 fingers of 2u/8u, 1 ua each at trim 6, wide for a low saturation voltage} 1660 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=M15 l=8u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l75 lab=SD}
C {lab_pin.sym} 1980 520 0 0 {name=l76 lab=NDG}
C {lab_pin.sym} 2020 550 0 1 {name=l77 lab=S15}
C {lab_pin.sym} 2020 520 0 1 {name=l78 lab=VSS}
T {24 fingers, 24 ua at trim 6} 2060 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M16 l=8u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l79 lab=PUG}
C {lab_pin.sym} -20 780 0 0 {name=l80 lab=NDG}
C {lab_pin.sym} 20 810 0 1 {name=l81 lab=S16}
C {lab_pin.sym} 20 780 0 1 {name=l82 lab=VSS}
T {same as the down source} 60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 780 0 0 {name=R1 w=3.5u l=97.5u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 400 750 0 0 {name=l83 lab=S14}
C {lab_pin.sym} 400 810 0 0 {name=l84 lab=VSS}
T {50 kohm for each finger, half of cpi, keeps the down source saturated at vmid - 0.3 v} 460 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 780 0 0 {name=R2 w=12u l=95.5u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l85 lab=S15}
C {lab_pin.sym} 800 810 0 0 {name=l86 lab=VSS}
T {2 percent short, centres down on up at vmid where the up copy sees more drain voltage} 860 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 780 0 0 {name=R3 w=12u l=97.5u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1200 750 0 0 {name=l87 lab=S16}
C {lab_pin.sym} 1200 810 0 0 {name=l88 lab=VSS}
T {same as R1 per finger} 1260 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=M17 l=4u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 1 {name=l89 lab=PUG}
C {lab_pin.sym} 1580 780 0 0 {name=l90 lab=PUG}
C {lab_pin.sym} 1620 750 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1620 780 0 1 {name=l92 lab=VDD}
T {4u/4u fingers, 1 ua each} 1660 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 780 0 0 {name=M18 l=4u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 810 0 1 {name=l93 lab=SU}
C {lab_pin.sym} 1980 780 0 0 {name=l94 lab=PUG}
C {lab_pin.sym} 2020 750 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 2020 780 0 1 {name=l96 lab=VDD}
T {same as its diode} 2060 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l97 lab=VPROP}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=UPB}
C {lab_pin.sym} 20 1010 0 1 {name=l99 lab=SU}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=VDD}
T {small, to keep charge sharing low} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1040 0 0 {name=M23 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l101 lab=VPROP}
C {lab_pin.sym} 380 1040 0 0 {name=l102 lab=DN}
C {lab_pin.sym} 420 1070 0 1 {name=l103 lab=SD}
C {lab_pin.sym} 420 1040 0 1 {name=l104 lab=VSS}
T {small, drop under 20 mv at the window edge} 460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1040 0 0 {name=M22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l105 lab=XU}
C {lab_pin.sym} 780 1040 0 0 {name=l106 lab=UP}
C {lab_pin.sym} 820 1010 0 1 {name=l107 lab=SU}
C {lab_pin.sym} 820 1040 0 1 {name=l108 lab=VDD}
T {dummy path, same size} 860 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=M24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l109 lab=XD}
C {lab_pin.sym} 1180 1040 0 0 {name=l110 lab=DNB}
C {lab_pin.sym} 1220 1070 0 1 {name=l111 lab=SD}
C {lab_pin.sym} 1220 1040 0 1 {name=l112 lab=VSS}
T {same as M23} 1260 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=M25 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l113 lab=VDUM}
C {lab_pin.sym} 1580 1040 0 0 {name=l114 lab=FUP}
C {lab_pin.sym} 1620 1010 0 1 {name=l115 lab=XU}
C {lab_pin.sym} 1620 1040 0 1 {name=l116 lab=VDD}
T {forcing opens the dummy path} 1660 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1040 0 0 {name=M26 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 1 {name=l117 lab=VDUM}
C {lab_pin.sym} 1980 1040 0 0 {name=l118 lab=FDNB}
C {lab_pin.sym} 2020 1070 0 1 {name=l119 lab=XD}
C {lab_pin.sym} 2020 1040 0 1 {name=l120 lab=VSS}
T {same as M23} 2060 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M27 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l121 lab=VPROP}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=FUPB}
C {lab_pin.sym} 20 1270 0 1 {name=l123 lab=SU}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=VDD}
T {same as M21} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=M28 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l125 lab=VPROP}
C {lab_pin.sym} 380 1300 0 0 {name=l126 lab=FDN}
C {lab_pin.sym} 420 1330 0 1 {name=l127 lab=SD}
C {lab_pin.sym} 420 1300 0 1 {name=l128 lab=VSS}
T {same as M23} 460 1240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 1300 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 760 1300 0 0 {name=l129 lab=FUP}
C {lab_pin.sym} 840 1300 0 1 {name=l130 lab=FUPB}
T {minimum, static} 860 1240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 1300 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1160 1300 0 0 {name=l131 lab=FDN}
C {lab_pin.sym} 1240 1300 0 1 {name=l132 lab=FDNB}
T {minimum, static} 1260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=M30 l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l133 lab=TAIL}
C {lab_pin.sym} 1580 1300 0 0 {name=l134 lab=IREF}
C {lab_pin.sym} 1620 1330 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1620 1300 0 1 {name=l136 lab=VSS}
T {tail 40 ua, sinks a whole steered current at trim 15} 1660 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=M31 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=l137 lab=OA}
C {lab_pin.sym} 1980 1300 0 0 {name=l138 lab=VPROP}
C {lab_pin.sym} 2020 1330 0 1 {name=l139 lab=TAIL}
C {lab_pin.sym} 2020 1300 0 1 {name=l140 lab=VSS}
T {wide for low input threshold} 2060 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M32 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l141 lab=VDUM}
C {lab_pin.sym} -20 1560 0 0 {name=l142 lab=VDUM}
C {lab_pin.sym} 20 1590 0 1 {name=l143 lab=TAIL}
C {lab_pin.sym} 20 1560 0 1 {name=l144 lab=VSS}
T {same as M31} 60 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1560 0 0 {name=M33 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1590 0 1 {name=l145 lab=OA}
C {lab_pin.sym} 380 1560 0 0 {name=l146 lab=OA}
C {lab_pin.sym} 420 1530 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 420 1560 0 1 {name=l148 lab=VDD}
T {mirror load, l=1u for gain, wide so vdum follows to vmid + 0.3 v on the 40 ua tail} 460 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1560 0 0 {name=M34 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1590 0 1 {name=l149 lab=VDUM}
C {lab_pin.sym} 780 1560 0 0 {name=l150 lab=OA}
C {lab_pin.sym} 820 1530 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 820 1560 0 1 {name=l152 lab=VDD}
T {same as M33} 860 1500 0 0 0.2 0.2 {}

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
C {ipin.sym} -400 -680 0 0 {name=p7 lab=HOLD}
C {ipin.sym} -400 -660 0 0 {name=p8 lab=PRESET1}
C {ipin.sym} -400 -640 0 0 {name=p9 lab=PRESET0}
C {ipin.sym} -400 -620 0 0 {name=p10 lab=TRIM3}
C {ipin.sym} -400 -600 0 0 {name=p11 lab=TRIM2}
C {ipin.sym} -400 -580 0 0 {name=p12 lab=TRIM1}
C {ipin.sym} -400 -560 0 0 {name=p13 lab=TRIM0}
C {ipin.sym} -400 -540 0 0 {name=p14 lab=IREF}
C {ipin.sym} -400 -520 0 0 {name=p15 lab=VTL}
C {ipin.sym} -400 -500 0 0 {name=p16 lab=VMID}
C {ipin.sym} -400 -480 0 0 {name=p17 lab=VTH}
C {iopin.sym} -400 -460 0 0 {name=p18 lab=VINT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=NREF}
C {lab_pin.sym} -20 0 0 0 {name=l20 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l22 lab=VSS}
T {copy of the iref diode, 5 ua} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l23 lab=PDG}
C {lab_pin.sym} 380 0 0 0 {name=l24 lab=HOLDB}
C {lab_pin.sym} 420 30 0 1 {name=l25 lab=NREF}
C {lab_pin.sym} 420 0 0 1 {name=l26 lab=VSS}
T {hold opens the reference} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l27 lab=PDG}
C {lab_pin.sym} 780 0 0 0 {name=l28 lab=HOLDB}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l30 lab=VDD}
T {minimum, static pull-up} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=4u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l31 lab=PDG}
C {lab_pin.sym} 1180 0 0 0 {name=l32 lab=PDG}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l34 lab=VDD}
T {16 fingers of 1u/4u, one over the base to take out the 6 percent the iref copy gains from its drain} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5 l=4u w=15u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l35 lab=NDG}
C {lab_pin.sym} 1580 0 0 0 {name=l36 lab=PDG}
C {lab_pin.sym} 1620 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l38 lab=VDD}
T {15 base units} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l39 lab=TD0}
C {lab_pin.sym} 1980 0 0 0 {name=l40 lab=PDG}
C {lab_pin.sym} 2020 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l42 lab=VDD}
T {1 unit} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l43 lab=NDG}
C {lab_pin.sym} -20 260 0 0 {name=l44 lab=TB0}
C {lab_pin.sym} 20 230 0 1 {name=l45 lab=TD0}
C {lab_pin.sym} 20 260 0 1 {name=l46 lab=VDD}
T {pmos switch, an nmos one starves at ss and 125 c} 60 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 260 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 260 0 0 {name=l47 lab=TRIM0}
C {lab_pin.sym} 440 260 0 1 {name=l48 lab=TB0}
T {minimum, static} 460 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=M8 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l49 lab=TD1}
C {lab_pin.sym} 780 260 0 0 {name=l50 lab=PDG}
C {lab_pin.sym} 820 230 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 820 260 0 1 {name=l52 lab=VDD}
T {2 units} 860 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l53 lab=NDG}
C {lab_pin.sym} 1180 260 0 0 {name=l54 lab=TB1}
C {lab_pin.sym} 1220 230 0 1 {name=l55 lab=TD1}
C {lab_pin.sym} 1220 260 0 1 {name=l56 lab=VDD}
T {same as M7} 1260 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 260 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 260 0 0 {name=l57 lab=TRIM1}
C {lab_pin.sym} 1640 260 0 1 {name=l58 lab=TB1}
T {same as x10} 1660 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 260 0 0 {name=M10 l=4u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=l59 lab=TD2}
C {lab_pin.sym} 1980 260 0 0 {name=l60 lab=PDG}
C {lab_pin.sym} 2020 230 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2020 260 0 1 {name=l62 lab=VDD}
T {4 units} 2060 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l63 lab=NDG}
C {lab_pin.sym} -20 520 0 0 {name=l64 lab=TB2}
C {lab_pin.sym} 20 490 0 1 {name=l65 lab=TD2}
C {lab_pin.sym} 20 520 0 1 {name=l66 lab=VDD}
T {same as M7} 60 460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 520 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 520 0 0 {name=l67 lab=TRIM2}
C {lab_pin.sym} 440 520 0 1 {name=l68 lab=TB2}
T {same as x10} 460 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=M12 l=4u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 550 0 1 {name=l69 lab=TD3}
C {lab_pin.sym} 780 520 0 0 {name=l70 lab=PDG}
C {lab_pin.sym} 820 490 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 820 520 0 1 {name=l72 lab=VDD}
T {8 units} 860 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 1 {name=l73 lab=NDG}
C {lab_pin.sym} 1180 520 0 0 {name=l74 lab=TB3}
C {lab_pin.sym} 1220 490 0 1 {name=l75 lab=TD3}
C {lab_pin.sym} 1220 520 0 1 {name=l76 lab=VDD}
T {same as M7} 1260 460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 520 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 520 0 0 {name=l77 lab=TRIM3}
C {lab_pin.sym} 1640 520 0 1 {name=l78 lab=TB3}
T {same as x10} 1660 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=M14 l=8u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l79 lab=NDG}
C {lab_pin.sym} 1980 520 0 0 {name=l80 lab=NDG}
C {lab_pin.sym} 2020 550 0 1 {name=l81 lab=S14}
C {lab_pin.sym} 2020 520 0 1 {name=l82 lab=VSS}
T {7 fingers of 2u/8u, 1 ua each at trim 6, wide for a low saturation voltage} 2060 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M15 l=8u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l83 lab=SD}
C {lab_pin.sym} -20 780 0 0 {name=l84 lab=NDG}
C {lab_pin.sym} 20 810 0 1 {name=l85 lab=S15}
C {lab_pin.sym} 20 780 0 1 {name=l86 lab=VSS}
T {3 fingers, 3 ua at trim 6} 60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 780 0 0 {name=M16 l=8u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l87 lab=PUG}
C {lab_pin.sym} 380 780 0 0 {name=l88 lab=NDG}
C {lab_pin.sym} 420 810 0 1 {name=l89 lab=S16}
C {lab_pin.sym} 420 780 0 1 {name=l90 lab=VSS}
T {same as the down source} 460 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 780 0 0 {name=R1 w=3.5u l=195u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l91 lab=S14}
C {lab_pin.sym} 800 810 0 0 {name=l92 lab=VSS}
T {100 kohm for each finger, 0.1 v at 1 ua, cuts the strong nmos dibl by about four} 860 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 780 0 0 {name=R2 w=1.5u l=191u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1200 750 0 0 {name=l93 lab=S15}
C {lab_pin.sym} 1200 810 0 0 {name=l94 lab=VSS}
T {2 percent short, centres down on up at vmid where the up copy sees more drain voltage} 1260 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 780 0 0 {name=R3 w=1.5u l=195u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1600 750 0 0 {name=l95 lab=S16}
C {lab_pin.sym} 1600 810 0 0 {name=l96 lab=VSS}
T {same as R1 per finger} 1660 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 780 0 0 {name=M17 l=4u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 810 0 1 {name=l97 lab=PUG}
C {lab_pin.sym} 1980 780 0 0 {name=l98 lab=PUG}
C {lab_pin.sym} 2020 750 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 2020 780 0 1 {name=l100 lab=VDD}
T {4u/4u fingers, 1 ua each} 2060 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M18 l=4u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l101 lab=SU}
C {lab_pin.sym} -20 1040 0 0 {name=l102 lab=PUG}
C {lab_pin.sym} 20 1010 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 20 1040 0 1 {name=l104 lab=VDD}
T {same as its diode} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1040 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l105 lab=NDG}
C {lab_pin.sym} 380 1040 0 0 {name=l106 lab=HOLD}
C {lab_pin.sym} 420 1070 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 420 1040 0 1 {name=l108 lab=VSS}
T {minimum, static pull-down} 460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1040 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l109 lab=PUG}
C {lab_pin.sym} 780 1040 0 0 {name=l110 lab=HOLDB}
C {lab_pin.sym} 820 1010 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 820 1040 0 1 {name=l112 lab=VDD}
T {minimum, static pull-up} 860 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l113 lab=VINT}
C {lab_pin.sym} 1180 1040 0 0 {name=l114 lab=UPB}
C {lab_pin.sym} 1220 1010 0 1 {name=l115 lab=SU}
C {lab_pin.sym} 1220 1040 0 1 {name=l116 lab=VDD}
T {small, to keep charge sharing low} 1260 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l117 lab=VINT}
C {lab_pin.sym} 1580 1040 0 0 {name=l118 lab=DN}
C {lab_pin.sym} 1620 1070 0 1 {name=l119 lab=SD}
C {lab_pin.sym} 1620 1040 0 1 {name=l120 lab=VSS}
T {small, drop under 25 mv at the window edge} 1660 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1040 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 1 {name=l121 lab=VDUM}
C {lab_pin.sym} 1980 1040 0 0 {name=l122 lab=UP}
C {lab_pin.sym} 2020 1010 0 1 {name=l123 lab=SU}
C {lab_pin.sym} 2020 1040 0 1 {name=l124 lab=VDD}
T {same as M21, so su keeps its voltage when the current moves between vint and vdum} 2060 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l125 lab=VDUM}
C {lab_pin.sym} -20 1300 0 0 {name=l126 lab=DNB}
C {lab_pin.sym} 20 1330 0 1 {name=l127 lab=SD}
C {lab_pin.sym} 20 1300 0 1 {name=l128 lab=VSS}
T {same as M23} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1560 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 1560 0 0 {name=l149 lab=HOLD}
C {lab_pin.sym} 40 1560 0 1 {name=l150 lab=HOLDB}
T {minimum, static} 60 1500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 1560 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 1560 0 0 {name=l151 lab=PRESET1}
C {lab_pin.sym} 440 1560 0 1 {name=l152 lab=P1B}
T {minimum, static} 460 1500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 1560 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 760 1560 0 0 {name=l153 lab=PRESET0}
C {lab_pin.sym} 840 1560 0 1 {name=l154 lab=P0B}
T {minimum, static} 860 1500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 1560 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1140 1540 0 0 {name=l155 lab=P1B}
C {lab_pin.sym} 1140 1580 0 0 {name=l156 lab=PRESET0}
C {lab_pin.sym} 1260 1560 0 1 {name=l157 lab=SMB}
T {minimum, static} 1260 1500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 1560 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 1560 0 0 {name=l158 lab=SMB}
C {lab_pin.sym} 1640 1560 0 1 {name=l159 lab=SM}
T {minimum, static} 1660 1500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 1560 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1940 1540 0 0 {name=l160 lab=PRESET1}
C {lab_pin.sym} 1940 1580 0 0 {name=l161 lab=P0B}
C {lab_pin.sym} 2060 1560 0 1 {name=l162 lab=SLB}
T {minimum, static} 2060 1500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1820 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 1820 0 0 {name=l163 lab=SLB}
C {lab_pin.sym} 40 1820 0 1 {name=l164 lab=SL}
T {minimum, static} 60 1760 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 1820 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 1800 0 0 {name=l165 lab=PRESET1}
C {lab_pin.sym} 340 1840 0 0 {name=l166 lab=PRESET0}
C {lab_pin.sym} 460 1820 0 1 {name=l167 lab=SHB}
T {minimum, static} 460 1760 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 1820 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 760 1820 0 0 {name=l168 lab=SHB}
C {lab_pin.sym} 840 1820 0 1 {name=l169 lab=SH}
T {minimum, static} 860 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1820 0 0 {name=M40 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 1 {name=l170 lab=VMID}
C {lab_pin.sym} 1180 1820 0 0 {name=l171 lab=SM}
C {lab_pin.sym} 1220 1850 0 1 {name=l172 lab=VINT}
C {lab_pin.sym} 1220 1820 0 1 {name=l173 lab=VSS}
T {settles 12 pf within 1 us at mid-rail} 1260 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1820 0 0 {name=M41 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1850 0 1 {name=l174 lab=VINT}
C {lab_pin.sym} 1580 1820 0 0 {name=l175 lab=SMB}
C {lab_pin.sym} 1620 1790 0 1 {name=l176 lab=VMID}
C {lab_pin.sym} 1620 1820 0 1 {name=l177 lab=VDD}
T {half the nmos, because at 8u the three off pmos leaked 1.8 na into vint at ff and 125 c} 1660 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1820 0 0 {name=M42 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1790 0 1 {name=l178 lab=VTL}
C {lab_pin.sym} 1980 1820 0 0 {name=l179 lab=SL}
C {lab_pin.sym} 2020 1850 0 1 {name=l180 lab=VINT}
C {lab_pin.sym} 2020 1820 0 1 {name=l181 lab=VSS}
T {same as M40} 2060 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M43 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l182 lab=VINT}
C {lab_pin.sym} -20 2080 0 0 {name=l183 lab=SLB}
C {lab_pin.sym} 20 2050 0 1 {name=l184 lab=VTL}
C {lab_pin.sym} 20 2080 0 1 {name=l185 lab=VDD}
T {same as M41} 60 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2080 0 0 {name=M44 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2050 0 1 {name=l186 lab=VTH}
C {lab_pin.sym} 380 2080 0 0 {name=l187 lab=SH}
C {lab_pin.sym} 420 2110 0 1 {name=l188 lab=VINT}
C {lab_pin.sym} 420 2080 0 1 {name=l189 lab=VSS}
T {same as M40} 460 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2080 0 0 {name=M45 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2110 0 1 {name=l190 lab=VINT}
C {lab_pin.sym} 780 2080 0 0 {name=l191 lab=SHB}
C {lab_pin.sym} 820 2050 0 1 {name=l192 lab=VTH}
C {lab_pin.sym} 820 2080 0 1 {name=l193 lab=VDD}
T {same as M41} 860 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M30 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l195 lab=FTAIL}
C {lab_pin.sym} -20 2400 0 0 {name=l196 lab=IREF}
C {lab_pin.sym} 20 2430 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=l198 lab=VSS}
T {follower tail, 2.5 ua} 60 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=M31 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l199 lab=FXD}
C {lab_pin.sym} 380 2400 0 0 {name=l200 lab=VDUM}
C {lab_pin.sym} 420 2430 0 1 {name=l201 lab=FTAIL}
C {lab_pin.sym} 420 2400 0 1 {name=l202 lab=VSS}
T {weak inversion, so the tail keeps its headroom at 0.30 vdd, ss and -40 c} 460 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=M32 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l203 lab=FX}
C {lab_pin.sym} 780 2400 0 0 {name=l204 lab=VINT}
C {lab_pin.sym} 820 2430 0 1 {name=l205 lab=FTAIL}
C {lab_pin.sym} 820 2400 0 1 {name=l206 lab=VSS}
T {same as M31} 860 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=M33 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2430 0 1 {name=l207 lab=FXD}
C {lab_pin.sym} 1180 2400 0 0 {name=l208 lab=FXD}
C {lab_pin.sym} 1220 2370 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 1220 2400 0 1 {name=l210 lab=VDD}
T {low density, so fx stays high enough for the pair at 0.70 vdd, ss and 125 c} 1260 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=M34 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2430 0 1 {name=l211 lab=FX}
C {lab_pin.sym} 1580 2400 0 0 {name=l212 lab=FXD}
C {lab_pin.sym} 1620 2370 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 1620 2400 0 1 {name=l214 lab=VDD}
T {same as M33} 1660 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=M35 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2430 0 1 {name=l215 lab=VDUM}
C {lab_pin.sym} 1980 2400 0 0 {name=l216 lab=FX}
C {lab_pin.sym} 2020 2370 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 2020 2400 0 1 {name=l218 lab=VDD}
T {four times M33 at four times its current, so fx rests at fxd and the pair sees equal drains} 2060 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=M36 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 1 {name=l219 lab=VDUM}
C {lab_pin.sym} 2380 2400 0 0 {name=l220 lab=IREF}
C {lab_pin.sym} 2420 2430 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 2420 2400 0 1 {name=l222 lab=VSS}
T {output sink, 5 ua} 2460 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 2400 0 0 {name=C1 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2800 2370 0 0 {name=l223 lab=FX}
C {lab_pin.sym} 2800 2430 0 0 {name=l224 lab=FCZ}
T {miller capacitor, 0.15 pf} 2860 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 2400 0 0 {name=R4 w=0.5u l=20u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 3200 2370 0 0 {name=l225 lab=FCZ}
C {lab_pin.sym} 3200 2430 0 0 {name=l226 lab=VDUM}
T {zero resistor} 3260 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2660 0 0 {name=M46 l=4u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2690 0 1 {name=l227 lab=SUR}
C {lab_pin.sym} -20 2660 0 0 {name=l228 lab=PUG}
C {lab_pin.sym} 20 2630 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 20 2660 0 1 {name=l230 lab=VDD}
T {replica of M18} 60 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2660 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2690 0 1 {name=l231 lab=REP}
C {lab_pin.sym} 380 2660 0 0 {name=l232 lab=VSS}
C {lab_pin.sym} 420 2630 0 1 {name=l233 lab=SUR}
C {lab_pin.sym} 420 2660 0 1 {name=l234 lab=VDD}
T {replica of M21, always on} 460 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2660 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2630 0 1 {name=l235 lab=REP}
C {lab_pin.sym} 780 2660 0 0 {name=l236 lab=VDD}
C {lab_pin.sym} 820 2690 0 1 {name=l237 lab=SDR}
C {lab_pin.sym} 820 2660 0 1 {name=l238 lab=VSS}
T {replica of M23, always on} 860 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2660 0 0 {name=M49 l=8u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2630 0 1 {name=l239 lab=SDR}
C {lab_pin.sym} 1180 2660 0 0 {name=l240 lab=NDG}
C {lab_pin.sym} 1220 2690 0 1 {name=l241 lab=S49}
C {lab_pin.sym} 1220 2660 0 1 {name=l242 lab=VSS}
T {replica of M15} 1260 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2660 0 0 {name=R5 w=1.5u l=191u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1600 2630 0 0 {name=l243 lab=S49}
C {lab_pin.sym} 1600 2690 0 0 {name=l244 lab=VSS}
T {same as R2} 1660 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2660 0 0 {name=C2 w=25u l=25u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2000 2630 0 0 {name=l245 lab=REP}
C {lab_pin.sym} 2000 2690 0 0 {name=l246 lab=VSS}
T {0.9 pf, dominant pole of the matching loop} 2060 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 2660 0 0 {name=R6 w=0.5u l=368u b=0 m=1 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 2400 2630 0 0 {name=l247 lab=REP}
C {lab_pin.sym} 2400 2690 0 0 {name=l248 lab=VDUM}
T {1 mohm, a dc path without which the operating point does not converge} 2460 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2660 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2630 0 1 {name=l249 lab=REP}
C {lab_pin.sym} 2780 2660 0 0 {name=l250 lab=HOLD}
C {lab_pin.sym} 2820 2690 0 1 {name=l251 lab=VDUM}
C {lab_pin.sym} 2820 2660 0 1 {name=l252 lab=VSS}
T {parks the replica at vint during hold} 2860 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2660 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 2690 0 1 {name=l253 lab=REP}
C {lab_pin.sym} 3180 2660 0 0 {name=l254 lab=HOLDB}
C {lab_pin.sym} 3220 2630 0 1 {name=l255 lab=VDUM}
C {lab_pin.sym} 3220 2660 0 1 {name=l256 lab=VDD}
T {same as M50} 3260 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2920 0 0 {name=M52 l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 1 {name=l257 lab=ATAIL}
C {lab_pin.sym} -20 2920 0 0 {name=l258 lab=IREF}
C {lab_pin.sym} 20 2950 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 20 2920 0 1 {name=l260 lab=VSS}
T {matching amplifier tail, 1 ua} 60 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2920 0 0 {name=M53 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2890 0 1 {name=l261 lab=AA}
C {lab_pin.sym} 380 2920 0 0 {name=l262 lab=REP}
C {lab_pin.sym} 420 2950 0 1 {name=l263 lab=ATAIL}
C {lab_pin.sym} 420 2920 0 1 {name=l264 lab=VSS}
T {same as M31} 460 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2920 0 0 {name=M54 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2890 0 1 {name=l265 lab=AB}
C {lab_pin.sym} 780 2920 0 0 {name=l266 lab=VINT}
C {lab_pin.sym} 820 2950 0 1 {name=l267 lab=ATAIL}
C {lab_pin.sym} 820 2920 0 1 {name=l268 lab=VSS}
T {same as M31} 860 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2920 0 0 {name=M55 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2950 0 1 {name=l269 lab=AA}
C {lab_pin.sym} 1180 2920 0 0 {name=l270 lab=AA}
C {lab_pin.sym} 1220 2890 0 1 {name=l271 lab=VDD}
C {lab_pin.sym} 1220 2920 0 1 {name=l272 lab=VDD}
T {long, so the copies into pug keep the offset small} 1260 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2920 0 0 {name=M56 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2950 0 1 {name=l273 lab=AB}
C {lab_pin.sym} 1580 2920 0 0 {name=l274 lab=AB}
C {lab_pin.sym} 1620 2890 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 1620 2920 0 1 {name=l276 lab=VDD}
T {same as M55} 1660 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2920 0 0 {name=M57 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2950 0 1 {name=l277 lab=PUG}
C {lab_pin.sym} 1980 2920 0 0 {name=l278 lab=AA}
C {lab_pin.sym} 2020 2890 0 1 {name=l279 lab=VDD}
C {lab_pin.sym} 2020 2920 0 1 {name=l280 lab=VDD}
T {same as M55} 2060 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2920 0 0 {name=M58 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2950 0 1 {name=l281 lab=AN}
C {lab_pin.sym} 2380 2920 0 0 {name=l282 lab=AB}
C {lab_pin.sym} 2420 2890 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 2420 2920 0 1 {name=l284 lab=VDD}
T {same as M55} 2460 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2920 0 0 {name=M59 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2890 0 1 {name=l285 lab=AN}
C {lab_pin.sym} 2780 2920 0 0 {name=l286 lab=AN}
C {lab_pin.sym} 2820 2950 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 2820 2920 0 1 {name=l288 lab=VSS}
T {long for the same reason} 2860 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2920 0 0 {name=M60 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 2890 0 1 {name=l289 lab=PUG}
C {lab_pin.sym} 3180 2920 0 0 {name=l290 lab=AN}
C {lab_pin.sym} 3220 2950 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 3220 2920 0 1 {name=l292 lab=VSS}
T {same as M59} 3260 2860 0 0 0.2 0.2 {}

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
C {ipin.sym} -600 -520 0 0 {name=p4 lab=BAND2}
C {ipin.sym} -600 -500 0 0 {name=p5 lab=BAND1}
C {ipin.sym} -600 -480 0 0 {name=p6 lab=BAND0}
C {opin.sym} -600 -460 0 0 {name=p7 lab=P0}
C {opin.sym} -600 -440 0 0 {name=p8 lab=P1}
C {opin.sym} -600 -420 0 0 {name=p9 lab=P2}
C {opin.sym} -600 -400 0 0 {name=p10 lab=P3}
C {opin.sym} -600 -380 0 0 {name=p11 lab=N0}
C {opin.sym} -600 -360 0 0 {name=p12 lab=N1}
C {opin.sym} -600 -340 0 0 {name=p13 lab=N2}
C {opin.sym} -600 -320 0 0 {name=p14 lab=N3}
C {ring_stage.sym} 0 -300 0 0 {name=xs0}
C {lab_pin.sym} -80 -400 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -80 -380 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -80 -360 0 0 {name=l3 lab=VCN}
C {lab_pin.sym} -80 -340 0 0 {name=l4 lab=VCP}
C {lab_pin.sym} -80 -320 0 0 {name=l5 lab=NB2}
C {lab_pin.sym} -80 -300 0 0 {name=l6 lab=NB1}
C {lab_pin.sym} -80 -280 0 0 {name=l7 lab=NB0}
C {lab_pin.sym} -80 -260 0 0 {name=l8 lab=PB2}
C {lab_pin.sym} -80 -240 0 0 {name=l9 lab=PB1}
C {lab_pin.sym} -80 -220 0 0 {name=l10 lab=PB0}
C {lab_pin.sym} -80 -200 0 0 {name=l11 lab=N3}
C {lab_pin.sym} -80 -180 0 0 {name=l12 lab=P3}
C {lab_pin.sym} 80 -400 0 1 {name=l13 lab=P0}
C {lab_pin.sym} 80 -380 0 1 {name=l14 lab=N0}
C {ring_stage.sym} 300 -300 0 0 {name=xs1}
C {lab_pin.sym} 220 -400 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 220 -380 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 220 -360 0 0 {name=l17 lab=VCN}
C {lab_pin.sym} 220 -340 0 0 {name=l18 lab=VCP}
C {lab_pin.sym} 220 -320 0 0 {name=l19 lab=NB2}
C {lab_pin.sym} 220 -300 0 0 {name=l20 lab=NB1}
C {lab_pin.sym} 220 -280 0 0 {name=l21 lab=NB0}
C {lab_pin.sym} 220 -260 0 0 {name=l22 lab=PB2}
C {lab_pin.sym} 220 -240 0 0 {name=l23 lab=PB1}
C {lab_pin.sym} 220 -220 0 0 {name=l24 lab=PB0}
C {lab_pin.sym} 220 -200 0 0 {name=l25 lab=P0}
C {lab_pin.sym} 220 -180 0 0 {name=l26 lab=N0}
C {lab_pin.sym} 380 -400 0 1 {name=l27 lab=P1}
C {lab_pin.sym} 380 -380 0 1 {name=l28 lab=N1}
C {ring_stage.sym} 600 -300 0 0 {name=xs2}
C {lab_pin.sym} 520 -400 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 520 -380 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 520 -360 0 0 {name=l31 lab=VCN}
C {lab_pin.sym} 520 -340 0 0 {name=l32 lab=VCP}
C {lab_pin.sym} 520 -320 0 0 {name=l33 lab=NB2}
C {lab_pin.sym} 520 -300 0 0 {name=l34 lab=NB1}
C {lab_pin.sym} 520 -280 0 0 {name=l35 lab=NB0}
C {lab_pin.sym} 520 -260 0 0 {name=l36 lab=PB2}
C {lab_pin.sym} 520 -240 0 0 {name=l37 lab=PB1}
C {lab_pin.sym} 520 -220 0 0 {name=l38 lab=PB0}
C {lab_pin.sym} 520 -200 0 0 {name=l39 lab=P1}
C {lab_pin.sym} 520 -180 0 0 {name=l40 lab=N1}
C {lab_pin.sym} 680 -400 0 1 {name=l41 lab=P2}
C {lab_pin.sym} 680 -380 0 1 {name=l42 lab=N2}
C {ring_stage.sym} 900 -300 0 0 {name=xs3}
C {lab_pin.sym} 820 -400 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 820 -380 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 820 -360 0 0 {name=l45 lab=VCN}
C {lab_pin.sym} 820 -340 0 0 {name=l46 lab=VCP}
C {lab_pin.sym} 820 -320 0 0 {name=l47 lab=NB2}
C {lab_pin.sym} 820 -300 0 0 {name=l48 lab=NB1}
C {lab_pin.sym} 820 -280 0 0 {name=l49 lab=NB0}
C {lab_pin.sym} 820 -260 0 0 {name=l50 lab=PB2}
C {lab_pin.sym} 820 -240 0 0 {name=l51 lab=PB1}
C {lab_pin.sym} 820 -220 0 0 {name=l52 lab=PB0}
C {lab_pin.sym} 820 -200 0 0 {name=l53 lab=P2}
C {lab_pin.sym} 820 -180 0 0 {name=l54 lab=N2}
C {lab_pin.sym} 980 -400 0 1 {name=l55 lab=P3}
C {lab_pin.sym} 980 -380 0 1 {name=l56 lab=N3}
T {stage 0 takes its inputs crossed, giving the odd differential inversion} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l201 lab=BAND0_B}
C {lab_pin.sym} -20 0 0 0 {name=l202 lab=BAND0}
C {lab_pin.sym} 20 30 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l204 lab=VSS}
T {band inverter, drives six small gates} 45 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l205 lab=BAND0_B}
C {lab_pin.sym} -20 200 0 0 {name=l206 lab=BAND0}
C {lab_pin.sym} 20 170 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNT0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l59 lab=VCN}
C {lab_pin.sym} 180 0 0 0 {name=l60 lab=BAND0}
C {lab_pin.sym} 220 30 0 1 {name=l61 lab=NB0}
C {lab_pin.sym} 220 0 0 1 {name=l62 lab=VSS}
T {gate line carries no dc current} 245 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPT0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l63 lab=NB0}
C {lab_pin.sym} 380 0 0 0 {name=l64 lab=BAND0_B}
C {lab_pin.sym} 420 -30 0 1 {name=l65 lab=VCN}
C {lab_pin.sym} 420 0 0 1 {name=l66 lab=VDD}
T {pairs with MNT} 445 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNO0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l67 lab=NB0}
C {lab_pin.sym} 580 0 0 0 {name=l68 lab=BAND0_B}
C {lab_pin.sym} 620 30 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l70 lab=VSS}
T {holds the unused segment off} 645 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNQ0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l71 lab=VCP}
C {lab_pin.sym} 180 200 0 0 {name=l72 lab=BAND0}
C {lab_pin.sym} 220 230 0 1 {name=l73 lab=PB0}
C {lab_pin.sym} 220 200 0 1 {name=l74 lab=VSS}
T {as MNT} 245 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPQ0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l75 lab=PB0}
C {lab_pin.sym} 380 200 0 0 {name=l76 lab=BAND0_B}
C {lab_pin.sym} 420 170 0 1 {name=l77 lab=VCP}
C {lab_pin.sym} 420 200 0 1 {name=l78 lab=VDD}
T {as MPT} 445 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPO0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l79 lab=PB0}
C {lab_pin.sym} 580 200 0 0 {name=l80 lab=BAND0}
C {lab_pin.sym} 620 170 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 620 200 0 1 {name=l82 lab=VDD}
T {holds the unused segment off} 645 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l209 lab=BAND1_B}
C {lab_pin.sym} 1380 0 0 0 {name=l210 lab=BAND1}
C {lab_pin.sym} 1420 30 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l212 lab=VSS}
T {band inverter, drives six small gates} 1445 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l213 lab=BAND1_B}
C {lab_pin.sym} 1380 200 0 0 {name=l214 lab=BAND1}
C {lab_pin.sym} 1420 170 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 1420 200 0 1 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNT1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l85 lab=VCN}
C {lab_pin.sym} 1580 0 0 0 {name=l86 lab=BAND1}
C {lab_pin.sym} 1620 30 0 1 {name=l87 lab=NB1}
C {lab_pin.sym} 1620 0 0 1 {name=l88 lab=VSS}
T {gate line carries no dc current} 1645 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPT1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l89 lab=NB1}
C {lab_pin.sym} 1780 0 0 0 {name=l90 lab=BAND1_B}
C {lab_pin.sym} 1820 -30 0 1 {name=l91 lab=VCN}
C {lab_pin.sym} 1820 0 0 1 {name=l92 lab=VDD}
T {pairs with MNT} 1845 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l93 lab=NB1}
C {lab_pin.sym} 1980 0 0 0 {name=l94 lab=BAND1_B}
C {lab_pin.sym} 2020 30 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l96 lab=VSS}
T {holds the unused segment off} 2045 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MNQ1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l97 lab=VCP}
C {lab_pin.sym} 1580 200 0 0 {name=l98 lab=BAND1}
C {lab_pin.sym} 1620 230 0 1 {name=l99 lab=PB1}
C {lab_pin.sym} 1620 200 0 1 {name=l100 lab=VSS}
T {as MNT} 1645 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MPQ1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l101 lab=PB1}
C {lab_pin.sym} 1780 200 0 0 {name=l102 lab=BAND1_B}
C {lab_pin.sym} 1820 170 0 1 {name=l103 lab=VCP}
C {lab_pin.sym} 1820 200 0 1 {name=l104 lab=VDD}
T {as MPT} 1845 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MPO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l105 lab=PB1}
C {lab_pin.sym} 1980 200 0 0 {name=l106 lab=BAND1}
C {lab_pin.sym} 2020 170 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 2020 200 0 1 {name=l108 lab=VDD}
T {holds the unused segment off} 2045 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l217 lab=BAND2_B}
C {lab_pin.sym} 2780 0 0 0 {name=l218 lab=BAND2}
C {lab_pin.sym} 2820 30 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l220 lab=VSS}
T {band inverter, drives six small gates} 2845 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=l221 lab=BAND2_B}
C {lab_pin.sym} 2780 200 0 0 {name=l222 lab=BAND2}
C {lab_pin.sym} 2820 170 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 2820 200 0 1 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MNT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l111 lab=VCN}
C {lab_pin.sym} 2980 0 0 0 {name=l112 lab=BAND2}
C {lab_pin.sym} 3020 30 0 1 {name=l113 lab=NB2}
C {lab_pin.sym} 3020 0 0 1 {name=l114 lab=VSS}
T {gate line carries no dc current} 3045 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MPT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l115 lab=NB2}
C {lab_pin.sym} 3180 0 0 0 {name=l116 lab=BAND2_B}
C {lab_pin.sym} 3220 -30 0 1 {name=l117 lab=VCN}
C {lab_pin.sym} 3220 0 0 1 {name=l118 lab=VDD}
T {pairs with MNT} 3245 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=MNO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l119 lab=NB2}
C {lab_pin.sym} 3380 0 0 0 {name=l120 lab=BAND2_B}
C {lab_pin.sym} 3420 30 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 3420 0 0 1 {name=l122 lab=VSS}
T {holds the unused segment off} 3445 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MNQ2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l123 lab=VCP}
C {lab_pin.sym} 2980 200 0 0 {name=l124 lab=BAND2}
C {lab_pin.sym} 3020 230 0 1 {name=l125 lab=PB2}
C {lab_pin.sym} 3020 200 0 1 {name=l126 lab=VSS}
T {as MNT} 3045 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 200 0 0 {name=MPQ2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 230 0 1 {name=l127 lab=PB2}
C {lab_pin.sym} 3180 200 0 0 {name=l128 lab=BAND2_B}
C {lab_pin.sym} 3220 170 0 1 {name=l129 lab=VCP}
C {lab_pin.sym} 3220 200 0 1 {name=l130 lab=VDD}
T {as MPT} 3245 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 200 0 0 {name=MPO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 230 0 1 {name=l131 lab=PB2}
C {lab_pin.sym} 3380 200 0 0 {name=l132 lab=BAND2}
C {lab_pin.sym} 3420 170 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 3420 200 0 1 {name=l134 lab=VDD}
T {holds the unused segment off} 3445 190 0 0 0.2 0.2 {}
T {phase loads: with d2s on P0/N0 and obuf on P2/N2, every phase sees one input of each; an obuf input draws about the charge of five fingers} 0 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MLPP0 l=0.13u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l226 lab=P0}
C {lab_pin.sym} 20 470 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MLNP0 l=0.13u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} -20 700 0 0 {name=l230 lab=P0}
C {lab_pin.sym} 20 730 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MLPN0 l=0.13u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 180 500 0 0 {name=l234 lab=N0}
C {lab_pin.sym} 220 470 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 220 500 0 1 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MLNN0 l=0.13u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 180 700 0 0 {name=l238 lab=N0}
C {lab_pin.sym} 220 730 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MLPP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 380 500 0 0 {name=l242 lab=P2}
C {lab_pin.sym} 420 470 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 420 500 0 1 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MLNP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 380 700 0 0 {name=l246 lab=P2}
C {lab_pin.sym} 420 730 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 420 700 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MLPN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 580 500 0 0 {name=l250 lab=N2}
C {lab_pin.sym} 620 470 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 620 500 0 1 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MLNN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 580 700 0 0 {name=l254 lab=N2}
C {lab_pin.sym} 620 730 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 620 700 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MLPP1 l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 780 500 0 0 {name=l258 lab=P1}
C {lab_pin.sym} 820 470 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 820 500 0 1 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MLNP1 l=0.13u w=3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 780 700 0 0 {name=l262 lab=P1}
C {lab_pin.sym} 820 730 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 820 700 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MLPN1 l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 980 500 0 0 {name=l266 lab=N1}
C {lab_pin.sym} 1020 470 0 1 {name=l267 lab=VDD}
C {lab_pin.sym} 1020 500 0 1 {name=l268 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MLNN1 l=0.13u w=3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 980 700 0 0 {name=l270 lab=N1}
C {lab_pin.sym} 1020 730 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 1020 700 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MLPP3 l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 1180 500 0 0 {name=l274 lab=P3}
C {lab_pin.sym} 1220 470 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 1220 500 0 1 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MLNP3 l=0.13u w=3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l277 lab=VSS}
C {lab_pin.sym} 1180 700 0 0 {name=l278 lab=P3}
C {lab_pin.sym} 1220 730 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1220 700 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MLPN3 l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 1380 500 0 0 {name=l282 lab=N3}
C {lab_pin.sym} 1420 470 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 1420 500 0 1 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MLNN3 l=0.13u w=3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l285 lab=VSS}
C {lab_pin.sym} 1380 700 0 0 {name=l286 lab=N3}
C {lab_pin.sym} 1420 730 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 1420 700 0 1 {name=l288 lab=VSS}

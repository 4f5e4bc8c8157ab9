v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=GATEP}
T {150 fF, 30x the gate behind it} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RFP w=0.5u l=90u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=STAGE1P}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=GATEP}
T {47k, sets the gate to its own trip point} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MP1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -60 0 0 {name=l5 lab=GATEP}
C {lab_pin.sym} 420 -90 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=STAGE1P}
C {lab_pin.sym} 420 -60 0 1 {name=l8 lab=VDD}
T {p/n 2 for a mid-supply trip point} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MN1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l9 lab=GATEP}
C {lab_pin.sym} 420 30 0 1 {name=l10 lab=STAGE1P}
C {lab_pin.sym} 420 90 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 60 0 1 {name=l12 lab=VSS}
T {small to keep the ring load low} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MP2P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -60 0 0 {name=l13 lab=STAGE1P}
C {lab_pin.sym} 620 -90 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=STAGE2P}
C {lab_pin.sym} 620 -60 0 1 {name=l16 lab=VDD}
T {p/n 2 for equal edges} 660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN2P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 60 0 0 {name=l17 lab=STAGE1P}
C {lab_pin.sym} 620 30 0 1 {name=l18 lab=STAGE2P}
C {lab_pin.sym} 620 90 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 620 60 0 1 {name=l20 lab=VSS}
T {fan-out 2 from stage 1} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MP3P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -60 0 0 {name=l21 lab=STAGE2P}
C {lab_pin.sym} 820 -90 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 820 -30 0 1 {name=l23 lab=STAGE3P}
C {lab_pin.sym} 820 -60 0 1 {name=l24 lab=VDD}
T {p/n 2 for equal edges} 860 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MN3P l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 60 0 0 {name=l25 lab=STAGE2P}
C {lab_pin.sym} 820 30 0 1 {name=l26 lab=STAGE3P}
C {lab_pin.sym} 820 90 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 820 60 0 1 {name=l28 lab=VSS}
T {fan-out 3} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=MP4P l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -60 0 0 {name=l29 lab=STAGE3P}
C {lab_pin.sym} 1020 -90 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1020 -30 0 1 {name=l31 lab=OUTP}
C {lab_pin.sym} 1020 -60 0 1 {name=l32 lab=VDD}
T {p/n 2 for equal edges} 1060 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MN4P l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 60 0 0 {name=l33 lab=STAGE3P}
C {lab_pin.sym} 1020 30 0 1 {name=l34 lab=OUTP}
C {lab_pin.sym} 1020 90 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 60 0 1 {name=l36 lab=VSS}
T {drives inv_16 plus 50 fF with 50 ps edges} 1060 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=MPK2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -60 0 0 {name=l37 lab=STAGE2N}
C {lab_pin.sym} 1220 -90 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1220 -30 0 1 {name=l39 lab=STAGE2P}
C {lab_pin.sym} 1220 -60 0 1 {name=l40 lab=VDD}
T {keeper, a third of stage 2} 1260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MNK2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 60 0 0 {name=l41 lab=STAGE2N}
C {lab_pin.sym} 1220 30 0 1 {name=l42 lab=STAGE2P}
C {lab_pin.sym} 1220 90 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 60 0 1 {name=l44 lab=VSS}
T {keeper, a third of stage 2} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -60 0 0 {name=MPK3P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -60 0 0 {name=l45 lab=STAGE3N}
C {lab_pin.sym} 1420 -90 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1420 -30 0 1 {name=l47 lab=STAGE3P}
C {lab_pin.sym} 1420 -60 0 1 {name=l48 lab=VDD}
T {keeper, a third of stage 3} 1460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=MNK3P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 60 0 0 {name=l49 lab=STAGE3N}
C {lab_pin.sym} 1420 30 0 1 {name=l50 lab=STAGE3P}
C {lab_pin.sym} 1420 90 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1420 60 0 1 {name=l52 lab=VSS}
T {keeper, a third of stage 3} 1460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CCN w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l53 lab=INN}
C {lab_pin.sym} 0 630 0 0 {name=l54 lab=GATEN}
T {150 fF, 30x the gate behind it} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=RFN w=0.5u l=90u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l55 lab=STAGE1N}
C {lab_pin.sym} 200 630 0 0 {name=l56 lab=GATEN}
T {47k, sets the gate to its own trip point} 260 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 540 0 0 {name=MP1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 540 0 0 {name=l57 lab=GATEN}
C {lab_pin.sym} 420 510 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 420 570 0 1 {name=l59 lab=STAGE1N}
C {lab_pin.sym} 420 540 0 1 {name=l60 lab=VDD}
T {p/n 2 for a mid-supply trip point} 460 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=MN1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 660 0 0 {name=l61 lab=GATEN}
C {lab_pin.sym} 420 630 0 1 {name=l62 lab=STAGE1N}
C {lab_pin.sym} 420 690 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 420 660 0 1 {name=l64 lab=VSS}
T {small to keep the ring load low} 460 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 540 0 0 {name=MP2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 540 0 0 {name=l65 lab=STAGE1N}
C {lab_pin.sym} 620 510 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 620 570 0 1 {name=l67 lab=STAGE2N}
C {lab_pin.sym} 620 540 0 1 {name=l68 lab=VDD}
T {p/n 2 for equal edges} 660 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MN2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 660 0 0 {name=l69 lab=STAGE1N}
C {lab_pin.sym} 620 630 0 1 {name=l70 lab=STAGE2N}
C {lab_pin.sym} 620 690 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 620 660 0 1 {name=l72 lab=VSS}
T {fan-out 2 from stage 1} 660 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 540 0 0 {name=MP3N l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 540 0 0 {name=l73 lab=STAGE2N}
C {lab_pin.sym} 820 510 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 820 570 0 1 {name=l75 lab=STAGE3N}
C {lab_pin.sym} 820 540 0 1 {name=l76 lab=VDD}
T {p/n 2 for equal edges} 860 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 660 0 0 {name=MN3N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 660 0 0 {name=l77 lab=STAGE2N}
C {lab_pin.sym} 820 630 0 1 {name=l78 lab=STAGE3N}
C {lab_pin.sym} 820 690 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 820 660 0 1 {name=l80 lab=VSS}
T {fan-out 3} 860 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 540 0 0 {name=MP4N l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 540 0 0 {name=l81 lab=STAGE3N}
C {lab_pin.sym} 1020 510 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1020 570 0 1 {name=l83 lab=OUTN}
C {lab_pin.sym} 1020 540 0 1 {name=l84 lab=VDD}
T {p/n 2 for equal edges} 1060 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 660 0 0 {name=MN4N l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 660 0 0 {name=l85 lab=STAGE3N}
C {lab_pin.sym} 1020 630 0 1 {name=l86 lab=OUTN}
C {lab_pin.sym} 1020 690 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1020 660 0 1 {name=l88 lab=VSS}
T {drives inv_16 plus 50 fF with 50 ps edges} 1060 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 540 0 0 {name=MPK2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 540 0 0 {name=l89 lab=STAGE2P}
C {lab_pin.sym} 1220 510 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1220 570 0 1 {name=l91 lab=STAGE2N}
C {lab_pin.sym} 1220 540 0 1 {name=l92 lab=VDD}
T {keeper, a third of stage 2} 1260 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=MNK2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 660 0 0 {name=l93 lab=STAGE2P}
C {lab_pin.sym} 1220 630 0 1 {name=l94 lab=STAGE2N}
C {lab_pin.sym} 1220 690 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1220 660 0 1 {name=l96 lab=VSS}
T {keeper, a third of stage 2} 1260 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 540 0 0 {name=MPK3N l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 540 0 0 {name=l97 lab=STAGE3P}
C {lab_pin.sym} 1420 510 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 1420 570 0 1 {name=l99 lab=STAGE3N}
C {lab_pin.sym} 1420 540 0 1 {name=l100 lab=VDD}
T {keeper, a third of stage 3} 1460 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 660 0 0 {name=MNK3N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 660 0 0 {name=l101 lab=STAGE3P}
C {lab_pin.sym} 1420 630 0 1 {name=l102 lab=STAGE3N}
C {lab_pin.sym} 1420 690 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1420 660 0 1 {name=l104 lab=VSS}
T {keeper, a third of stage 3} 1460 650 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -320 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -300 0 0 {name=p6 lab=OUTN}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -780 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -760 0 0 {name=p3 lab=REF}
C {ipin.sym} -400 -740 0 0 {name=p4 lab=FB}
C {ipin.sym} -400 -720 0 0 {name=p5 lab=EN}
C {opin.sym} -400 -700 0 0 {name=p6 lab=UP}
C {opin.sym} -400 -680 0 0 {name=p7 lab=UPB}
C {opin.sym} -400 -660 0 0 {name=p8 lab=DN}
C {opin.sym} -400 -640 0 0 {name=p9 lab=DNB}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l10 lab=REF}
C {lab_pin.sym} -90 0 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -90 20 0 0 {name=l12 lab=RSTB}
C {lab_pin.sym} 90 -20 0 1 {name=l13 lab=QU}
C {lab_pin.sym} 90 0 0 1 {name=l14 lab=QUN}
T {kit flop, d tied high} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 0 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 310 -20 0 0 {name=l15 lab=FB}
C {lab_pin.sym} 310 0 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 310 20 0 0 {name=l17 lab=RSTB}
C {lab_pin.sym} 490 -20 0 1 {name=l18 lab=QD}
C {lab_pin.sym} 490 0 0 1 {name=l19 lab=QDN}
T {same as x1} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 0 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 740 -20 0 0 {name=l20 lab=QU}
C {lab_pin.sym} 740 20 0 0 {name=l21 lab=QD}
C {lab_pin.sym} 860 0 0 1 {name=l22 lab=BOTHB}
T {minimum, light load} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1200 0 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1160 0 0 0 {name=l23 lab=BOTHB}
C {lab_pin.sym} 1240 0 0 1 {name=l24 lab=BOTHBD}
T {one buffer stretches the both-on time past the dead zone} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1600 0 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 -20 0 0 {name=l25 lab=BOTHBD}
C {lab_pin.sym} 1540 20 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 1660 0 0 1 {name=l27 lab=RSTB}
T {drives both reset pins} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 0 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1960 0 0 0 {name=l28 lab=QU}
C {lab_pin.sym} 2040 0 0 1 {name=l29 lab=QUB}
T {minimum, keeps the flop load low} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 260 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 260 0 0 {name=l30 lab=QUB}
C {lab_pin.sym} 40 260 0 1 {name=l31 lab=UP}
T {drives both pumps} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=M1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l32 lab=QU}
C {lab_pin.sym} 380 260 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 420 290 0 1 {name=l34 lab=UPT}
C {lab_pin.sym} 420 260 0 1 {name=l35 lab=VSS}
T {pass gate matches one inverter delay} 460 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=M2 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l36 lab=UPT}
C {lab_pin.sym} 780 260 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 820 230 0 1 {name=l38 lab=QU}
C {lab_pin.sym} 820 260 0 1 {name=l39 lab=VDD}
T {balances the nmos for both edges} 860 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 260 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1160 260 0 0 {name=l40 lab=UPT}
C {lab_pin.sym} 1240 260 0 1 {name=l41 lab=UPB}
T {same as x7} 1260 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 260 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 260 0 0 {name=l42 lab=QD}
C {lab_pin.sym} 1640 260 0 1 {name=l43 lab=QDB}
T {same as x6} 1660 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2000 260 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1960 260 0 0 {name=l44 lab=QDB}
C {lab_pin.sym} 2040 260 0 1 {name=l45 lab=DN}
T {same as x7} 2060 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M3 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l46 lab=QD}
C {lab_pin.sym} -20 520 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 20 550 0 1 {name=l48 lab=DNT}
C {lab_pin.sym} 20 520 0 1 {name=l49 lab=VSS}
T {same as M1} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=M4 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 1 {name=l50 lab=DNT}
C {lab_pin.sym} 380 520 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 420 490 0 1 {name=l52 lab=QD}
C {lab_pin.sym} 420 520 0 1 {name=l53 lab=VDD}
T {same as M2} 460 460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 800 520 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 760 520 0 0 {name=l54 lab=DNT}
C {lab_pin.sym} 840 520 0 1 {name=l55 lab=DNB}
T {same as x7} 860 460 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=CK}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=INN}
C {opin.sym} -400 -300 0 0 {name=p6 lab=OUT}
T {evaluation pulse} 600 -500 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -400 0 0 {name=x_ckinv VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 -400 0 0 {name=l7 lab=CK}
C {lab_pin.sym} 640 -400 0 1 {name=l8 lab=CKN}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 750 -400 0 0 {name=x_delay1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 710 -400 0 0 {name=l9 lab=CKN}
C {lab_pin.sym} 790 -400 0 1 {name=l10 lab=CKNM}
T {three cells set the pulse width} 690 -360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 750 -300 0 0 {name=x_delay2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 710 -300 0 0 {name=l11 lab=CKNM}
C {lab_pin.sym} 790 -300 0 1 {name=l12 lab=CKNM2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 750 -200 0 0 {name=x_delay3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 710 -200 0 0 {name=l92 lab=CKNM2}
C {lab_pin.sym} 790 -200 0 1 {name=l93 lab=CKND}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 900 -400 0 0 {name=x_pulse VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 -420 0 0 {name=l13 lab=CK}
C {lab_pin.sym} 840 -380 0 0 {name=l14 lab=CKND}
C {lab_pin.sym} 960 -400 0 1 {name=l15 lab=EVAL}
T {drives the tail, the dummy buffer and the precharge} 840 -360 0 0 0.2 0.2 {}
T {input isolation} -600 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -600 100 0 0 {name=R_isp w=0.5u l=115u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} -600 70 0 1 {name=l16 lab=INP}
C {lab_pin.sym} -600 130 0 1 {name=l17 lab=GP}
T {60 kohm, so both inputs see only the local cap} -570 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 100 0 0 {name=R_isn w=0.5u l=115u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} -500 70 0 1 {name=l18 lab=INN}
C {lab_pin.sym} -500 130 0 1 {name=l19 lab=GN}
C {sg13g2_pr/cap_cmim.sym} -600 300 0 0 {name=C_gp w=16u l=16u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -600 270 0 1 {name=l20 lab=GP}
C {lab_pin.sym} -600 330 0 1 {name=l21 lab=VSS}
T {0.38 pF, absorbs the kick of one input} -570 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 300 0 0 {name=C_gn w=16u l=16u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -500 270 0 1 {name=l22 lab=GN}
C {lab_pin.sym} -500 330 0 1 {name=l23 lab=VSS}
T {strongarm latch} -200 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M_tail l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=EVAL}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l27 lab=VSS}
T {fast pull of the common source} 50 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 200 0 0 {name=M_inp l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -170 200 0 0 {name=l28 lab=GP}
C {lab_pin.sym} -130 170 0 1 {name=l29 lab=DA}
C {lab_pin.sym} -130 230 0 1 {name=l30 lab=TAIL}
C {lab_pin.sym} -130 200 0 1 {name=l31 lab=VSS}
T {8 um2 for offset} -100 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=M_inn l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 130 200 0 0 {name=l32 lab=GN}
C {lab_pin.sym} 170 170 0 1 {name=l33 lab=DB}
C {lab_pin.sym} 170 230 0 1 {name=l34 lab=TAIL}
C {lab_pin.sym} 170 200 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 300 0 0 {name=M_dmp l=0.5u w=14u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -370 300 0 0 {name=l36 lab=GP}
C {lab_pin.sym} -330 270 0 1 {name=l37 lab=DUMS}
C {lab_pin.sym} -330 330 0 1 {name=l38 lab=DUMS}
C {lab_pin.sym} -330 300 0 1 {name=l39 lab=VSS}
T {seven eighths of the pair balance its channel charge} -300 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 300 0 0 {name=M_dmn l=0.5u w=14u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 330 300 0 0 {name=l40 lab=GN}
C {lab_pin.sym} 370 270 0 1 {name=l41 lab=DUMS}
C {lab_pin.sym} 370 330 0 1 {name=l42 lab=DUMS}
C {lab_pin.sym} 370 300 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 80 0 0 {name=M_lna l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -170 80 0 0 {name=l44 lab=LB}
C {lab_pin.sym} -130 50 0 1 {name=l45 lab=LA}
C {lab_pin.sym} -130 110 0 1 {name=l46 lab=DA}
C {lab_pin.sym} -130 80 0 1 {name=l47 lab=VSS}
T {8 um2, in series with the pair its offset adds almost undivided} -100 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 80 0 0 {name=M_lnb l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 130 80 0 0 {name=l48 lab=LA}
C {lab_pin.sym} 170 50 0 1 {name=l49 lab=LB}
C {lab_pin.sym} 170 110 0 1 {name=l50 lab=DB}
C {lab_pin.sym} 170 80 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -40 0 0 {name=M_lpa l=0.5u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -170 -40 0 0 {name=l52 lab=LB}
C {lab_pin.sym} -130 -70 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} -130 -10 0 1 {name=l54 lab=LA}
C {lab_pin.sym} -130 -40 0 1 {name=l55 lab=VDD}
T {3 um2, keeps pace with the larger nmos side} -100 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -40 0 0 {name=M_lpb l=0.5u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 130 -40 0 0 {name=l56 lab=LA}
C {lab_pin.sym} 170 -70 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 170 -10 0 1 {name=l58 lab=LB}
C {lab_pin.sym} 170 -40 0 1 {name=l59 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -40 0 0 {name=M_pla l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -370 -40 0 0 {name=l60 lab=EVAL}
C {lab_pin.sym} -330 -70 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -330 -10 0 1 {name=l62 lab=LA}
C {lab_pin.sym} -330 -40 0 1 {name=l63 lab=VDD}
T {resets its node within a few ns} -300 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -40 0 0 {name=M_plb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 330 -40 0 0 {name=l64 lab=EVAL}
C {lab_pin.sym} 370 -70 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 370 -10 0 1 {name=l66 lab=LB}
C {lab_pin.sym} 370 -40 0 1 {name=l67 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 120 0 0 {name=M_pda l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -370 120 0 0 {name=l68 lab=EVAL}
C {lab_pin.sym} -330 90 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} -330 150 0 1 {name=l70 lab=DA}
C {lab_pin.sym} -330 120 0 1 {name=l71 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 120 0 0 {name=M_pdb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 330 120 0 0 {name=l72 lab=EVAL}
C {lab_pin.sym} 370 90 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 370 150 0 1 {name=l74 lab=DB}
C {lab_pin.sym} 370 120 0 1 {name=l75 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M_ptail l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l76 lab=EVAL}
C {lab_pin.sym} 220 270 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 220 330 0 1 {name=l78 lab=TAIL}
C {lab_pin.sym} 220 300 0 1 {name=l79 lab=VDD}
T {tail to vdd, the pair settles off at once} 250 290 0 0 0.2 0.2 {}
T {hold latch} 900 -100 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 700 0 0 0 {name=x_bufa VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 0 0 0 {name=l80 lab=LA}
C {lab_pin.sym} 740 0 0 1 {name=l81 lab=LAS}
T {same load on both sides, whatever the latch holds} 640 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 700 120 0 0 {name=x_bufb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 120 0 0 {name=l82 lab=LB}
C {lab_pin.sym} 740 120 0 1 {name=l83 lab=LBS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 0 0 0 {name=x_set VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 -20 0 0 {name=l84 lab=LAS}
C {lab_pin.sym} 840 20 0 0 {name=l85 lab=QB}
C {lab_pin.sym} 960 0 0 1 {name=l86 lab=Q}
T {set side of the hold latch} 840 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 120 0 0 {name=x_reset VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 100 0 0 {name=l87 lab=LBS}
C {lab_pin.sym} 840 140 0 0 {name=l88 lab=Q}
C {lab_pin.sym} 960 120 0 1 {name=l89 lab=QB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 120 0 0 {name=x_out VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 120 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 1140 120 0 1 {name=l91 lab=OUT}
T {keeps the latch off the output load} 1040 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} -350 450 0 0 {name=x_dumdrv VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -390 450 0 0 {name=l94 lab=EVAL}
C {lab_pin.sym} -310 450 0 1 {name=l95 lab=DUMS}
T {one buffer late, so the dummies switch with the pair} -450 400 0 0 0.2 0.2 {}

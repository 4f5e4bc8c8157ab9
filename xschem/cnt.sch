v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=CK}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=DIV1}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=DIV0}
C {opin.sym} -400 -200 0 0 {name=p6 lab=FB}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 60 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -30 -20 0 0 {name=l7 lab=CK}
C {lab_pin.sym} -30 0 0 0 {name=l8 lab=D1}
C {lab_pin.sym} -30 20 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 150 -20 0 1 {name=l10 lab=Q1}
C {lab_pin.sym} 150 0 0 1 {name=l11 lab=Q1N}
T {kit flip-flop, reset tied off} 20 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 260 0 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 170 -20 0 0 {name=l12 lab=CK}
C {lab_pin.sym} 170 0 0 0 {name=l13 lab=Q1}
C {lab_pin.sym} 170 20 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 350 -20 0 1 {name=l15 lab=Q2}
C {lab_pin.sym} 350 0 0 1 {name=l16 lab=Q2N}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 460 0 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 370 -20 0 0 {name=l17 lab=CK}
C {lab_pin.sym} 370 0 0 0 {name=l18 lab=Q2}
C {lab_pin.sym} 370 20 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 550 -20 0 1 {name=l20 lab=Q3}
C {lab_pin.sym} 550 0 0 1 {name=l21 lab=Q3N}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 660 0 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 600 -20 0 0 {name=l22 lab=DIV0}
C {lab_pin.sym} 600 20 0 0 {name=l23 lab=DIV1}
C {lab_pin.sym} 720 0 0 1 {name=l24 lab=USE3}
T {unit drive, static select} 620 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 860 0 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 800 -20 0 0 {name=l25 lab=DIV1}
C {lab_pin.sym} 800 20 0 0 {name=l26 lab=Q1}
C {lab_pin.sym} 920 0 0 1 {name=l27 lab=KEEP2}
T {unit drive, one gate load} 820 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 1060 0 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 980 -60 0 0 {name=l28 lab=Q3}
C {lab_pin.sym} 980 -20 0 0 {name=l29 lab=USE3}
C {lab_pin.sym} 980 20 0 0 {name=l30 lab=Q2}
C {lab_pin.sym} 980 60 0 0 {name=l31 lab=KEEP2}
C {lab_pin.sym} 1140 0 0 1 {name=l32 lab=D1}
T {Q2 with Q1 low always clears D1, so /6 cannot lock in 010 and 101} 1020 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 60 300 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 20 300 0 0 {name=l33 lab=Q3}
C {lab_pin.sym} 100 300 0 1 {name=l34 lab=FB}
T {drives 5 fF of route to pfd} 20 210 0 0 0.2 0.2 {}

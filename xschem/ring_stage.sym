v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 -60 150 60 150 {}
L 4 -60 -110 -60 150 {}
L 4 60 -110 60 150 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VDD dir=inout}
L 4 -80 -100 -60 -100 {}
T {VDD} -55 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VSS dir=inout}
L 4 -80 -80 -60 -80 {}
T {VSS} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VCN dir=in}
L 4 -80 -60 -60 -60 {}
T {VCN} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VCP dir=in}
L 4 -80 -40 -60 -40 {}
T {VCP} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=NB2 dir=in}
L 4 -80 -20 -60 -20 {}
T {NB2} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=NB1 dir=in}
L 4 -80 0 -60 0 {}
T {NB1} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=NB0 dir=in}
L 4 -80 20 -60 20 {}
T {NB0} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=PB2 dir=in}
L 4 -80 40 -60 40 {}
T {PB2} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=PB1 dir=in}
L 4 -80 60 -60 60 {}
T {PB1} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=PB0 dir=in}
L 4 -80 80 -60 80 {}
T {PB0} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=IP dir=in}
L 4 -80 100 -60 100 {}
T {IP} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=IN dir=in}
L 4 -80 120 -60 120 {}
T {IN} -55 114 0 0 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=OP dir=out}
L 4 60 -100 80 -100 {}
T {OP} 55 -106 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=ON dir=out}
L 4 60 -80 80 -80 {}
T {ON} 55 -86 0 1 0.15 0.15 {}
T {@name} -55 -130 0 0 0.2 0.2 {}
T {@symname} -55 155 0 0 0.2 0.2 {}

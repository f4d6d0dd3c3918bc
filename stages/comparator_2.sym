v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 60 -110 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -110 {}
L 4 -80 -90 -60 -90 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=CLK dir=in}
T {CLK} -56 -94 0 0 0.15 0.15 {}
L 4 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=A1 dir=in}
T {A1} -56 -74 0 0 0.15 0.15 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=A1_N dir=in}
T {A1_N} -56 -54 0 0 0.15 0.15 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=A0 dir=in}
T {A0} -56 -34 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=A0_N dir=in}
T {A0_N} -56 -14 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=B1 dir=in}
T {B1} -56 6 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=B1_N dir=in}
T {B1_N} -56 26 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=B0 dir=in}
T {B0} -56 46 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=B0_N dir=in}
T {B0_N} -56 66 0 0 0.15 0.15 {}
L 4 -20 110 -20 130 {}
B 5 -22.5 127.5 -17.5 132.5 {name=VGND dir=inout}
L 4 20 110 20 130 {}
B 5 17.5 127.5 22.5 132.5 {name=VNB dir=inout}
L 4 20 -130 20 -110 {}
B 5 17.5 -132.5 22.5 -127.5 {name=VPB dir=inout}
L 4 -20 -130 -20 -110 {}
B 5 -22.5 -132.5 -17.5 -127.5 {name=VPWR dir=inout}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=GT dir=out}
T {GT} 56 -24 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=EQ dir=out}
T {EQ} 56 -4 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=LT dir=out}
T {LT} 56 16 0 1 0.15 0.15 {}
T {@symname} -40 -106 0 0 0.2 0.2 {}
T {@name} -40 90 0 0 0.2 0.2 {}

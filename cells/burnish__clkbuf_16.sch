v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {burnish__clkbuf_16: input stage of three pfets, two nfets and two in series; output stage of sixteen nfets and 13 pfets} 120 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} 120 -240 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 100 -400 0 1 {name=p2 lab=VGND}
C {devices/iopin.sym} 100 -370 0 1 {name=p3 lab=VNB}
C {devices/iopin.sym} 100 -340 0 1 {name=p4 lab=VPB}
C {devices/iopin.sym} 100 -310 0 1 {name=p5 lab=VPWR}
C {devices/opin.sym} 3100 -240 0 0 {name=p6 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -320 0 0 {name=MP0a
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l2 lab=VPWR}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l3 lab=VPB}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l4 lab=n1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -160 0 0 {name=MNSA
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l6 lab=n1}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l7 lab=VNB}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l8 lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 440 -320 0 0 {name=MP0b
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l9 lab=A}
C {devices/lab_pin.sym} 460 -350 0 1 {name=l10 lab=VPWR}
C {devices/lab_pin.sym} 460 -320 0 1 {name=l11 lab=VPB}
C {devices/lab_pin.sym} 460 -290 0 1 {name=l12 lab=n1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -160 0 0 {name=MNSB
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -160 0 0 {name=l13 lab=A}
C {devices/lab_pin.sym} 460 -190 0 1 {name=l14 lab=s1}
C {devices/lab_pin.sym} 460 -160 0 1 {name=l15 lab=VNB}
C {devices/lab_pin.sym} 460 -130 0 1 {name=l16 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 580 -320 0 0 {name=MP0c
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -320 0 0 {name=l17 lab=A}
C {devices/lab_pin.sym} 600 -350 0 1 {name=l18 lab=VPWR}
C {devices/lab_pin.sym} 600 -320 0 1 {name=l19 lab=VPB}
C {devices/lab_pin.sym} 600 -290 0 1 {name=l20 lab=n1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -160 0 0 {name=MN0a
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -160 0 0 {name=l21 lab=A}
C {devices/lab_pin.sym} 600 -190 0 1 {name=l22 lab=n1}
C {devices/lab_pin.sym} 600 -160 0 1 {name=l23 lab=VNB}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l24 lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -160 0 0 {name=MN0b
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -160 0 0 {name=l25 lab=A}
C {devices/lab_pin.sym} 740 -190 0 1 {name=l26 lab=n1}
C {devices/lab_pin.sym} 740 -160 0 1 {name=l27 lab=VNB}
C {devices/lab_pin.sym} 740 -130 0 1 {name=l28 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 860 -320 0 0 {name=MP1
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -320 0 0 {name=l29 lab=n1}
C {devices/lab_pin.sym} 880 -350 0 1 {name=l30 lab=VPWR}
C {devices/lab_pin.sym} 880 -320 0 1 {name=l31 lab=VPB}
C {devices/lab_pin.sym} 880 -290 0 1 {name=l32 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -160 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -160 0 0 {name=l33 lab=n1}
C {devices/lab_pin.sym} 880 -190 0 1 {name=l34 lab=X}
C {devices/lab_pin.sym} 880 -160 0 1 {name=l35 lab=VNB}
C {devices/lab_pin.sym} 880 -130 0 1 {name=l36 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -320 0 0 {name=MP2
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -320 0 0 {name=l37 lab=n1}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=l38 lab=VPWR}
C {devices/lab_pin.sym} 1020 -320 0 1 {name=l39 lab=VPB}
C {devices/lab_pin.sym} 1020 -290 0 1 {name=l40 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -160 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l41 lab=n1}
C {devices/lab_pin.sym} 1020 -190 0 1 {name=l42 lab=X}
C {devices/lab_pin.sym} 1020 -160 0 1 {name=l43 lab=VNB}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l44 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -320 0 0 {name=MP3
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -320 0 0 {name=l45 lab=n1}
C {devices/lab_pin.sym} 1160 -350 0 1 {name=l46 lab=VPWR}
C {devices/lab_pin.sym} 1160 -320 0 1 {name=l47 lab=VPB}
C {devices/lab_pin.sym} 1160 -290 0 1 {name=l48 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -160 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -160 0 0 {name=l49 lab=n1}
C {devices/lab_pin.sym} 1160 -190 0 1 {name=l50 lab=X}
C {devices/lab_pin.sym} 1160 -160 0 1 {name=l51 lab=VNB}
C {devices/lab_pin.sym} 1160 -130 0 1 {name=l52 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -320 0 0 {name=MP4
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -320 0 0 {name=l53 lab=n1}
C {devices/lab_pin.sym} 1300 -350 0 1 {name=l54 lab=VPWR}
C {devices/lab_pin.sym} 1300 -320 0 1 {name=l55 lab=VPB}
C {devices/lab_pin.sym} 1300 -290 0 1 {name=l56 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -160 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -160 0 0 {name=l57 lab=n1}
C {devices/lab_pin.sym} 1300 -190 0 1 {name=l58 lab=X}
C {devices/lab_pin.sym} 1300 -160 0 1 {name=l59 lab=VNB}
C {devices/lab_pin.sym} 1300 -130 0 1 {name=l60 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -320 0 0 {name=MP5
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -320 0 0 {name=l61 lab=n1}
C {devices/lab_pin.sym} 1440 -350 0 1 {name=l62 lab=VPWR}
C {devices/lab_pin.sym} 1440 -320 0 1 {name=l63 lab=VPB}
C {devices/lab_pin.sym} 1440 -290 0 1 {name=l64 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 -160 0 0 {name=MN5
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -160 0 0 {name=l65 lab=n1}
C {devices/lab_pin.sym} 1440 -190 0 1 {name=l66 lab=X}
C {devices/lab_pin.sym} 1440 -160 0 1 {name=l67 lab=VNB}
C {devices/lab_pin.sym} 1440 -130 0 1 {name=l68 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -320 0 0 {name=MP6
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 -320 0 0 {name=l69 lab=n1}
C {devices/lab_pin.sym} 1580 -350 0 1 {name=l70 lab=VPWR}
C {devices/lab_pin.sym} 1580 -320 0 1 {name=l71 lab=VPB}
C {devices/lab_pin.sym} 1580 -290 0 1 {name=l72 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -160 0 0 {name=MN6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 -160 0 0 {name=l73 lab=n1}
C {devices/lab_pin.sym} 1580 -190 0 1 {name=l74 lab=X}
C {devices/lab_pin.sym} 1580 -160 0 1 {name=l75 lab=VNB}
C {devices/lab_pin.sym} 1580 -130 0 1 {name=l76 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -320 0 0 {name=MP7
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -320 0 0 {name=l77 lab=n1}
C {devices/lab_pin.sym} 1720 -350 0 1 {name=l78 lab=VPWR}
C {devices/lab_pin.sym} 1720 -320 0 1 {name=l79 lab=VPB}
C {devices/lab_pin.sym} 1720 -290 0 1 {name=l80 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -160 0 0 {name=MN7
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -160 0 0 {name=l81 lab=n1}
C {devices/lab_pin.sym} 1720 -190 0 1 {name=l82 lab=X}
C {devices/lab_pin.sym} 1720 -160 0 1 {name=l83 lab=VNB}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l84 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -320 0 0 {name=MP8
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -320 0 0 {name=l85 lab=n1}
C {devices/lab_pin.sym} 1860 -350 0 1 {name=l86 lab=VPWR}
C {devices/lab_pin.sym} 1860 -320 0 1 {name=l87 lab=VPB}
C {devices/lab_pin.sym} 1860 -290 0 1 {name=l88 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 -160 0 0 {name=MN8
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -160 0 0 {name=l89 lab=n1}
C {devices/lab_pin.sym} 1860 -190 0 1 {name=l90 lab=X}
C {devices/lab_pin.sym} 1860 -160 0 1 {name=l91 lab=VNB}
C {devices/lab_pin.sym} 1860 -130 0 1 {name=l92 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -320 0 0 {name=MP9
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -320 0 0 {name=l93 lab=n1}
C {devices/lab_pin.sym} 2000 -350 0 1 {name=l94 lab=VPWR}
C {devices/lab_pin.sym} 2000 -320 0 1 {name=l95 lab=VPB}
C {devices/lab_pin.sym} 2000 -290 0 1 {name=l96 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 -160 0 0 {name=MN9
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -160 0 0 {name=l97 lab=n1}
C {devices/lab_pin.sym} 2000 -190 0 1 {name=l98 lab=X}
C {devices/lab_pin.sym} 2000 -160 0 1 {name=l99 lab=VNB}
C {devices/lab_pin.sym} 2000 -130 0 1 {name=l100 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -320 0 0 {name=MP10
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -320 0 0 {name=l101 lab=n1}
C {devices/lab_pin.sym} 2140 -350 0 1 {name=l102 lab=VPWR}
C {devices/lab_pin.sym} 2140 -320 0 1 {name=l103 lab=VPB}
C {devices/lab_pin.sym} 2140 -290 0 1 {name=l104 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 -160 0 0 {name=MN10
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -160 0 0 {name=l105 lab=n1}
C {devices/lab_pin.sym} 2140 -190 0 1 {name=l106 lab=X}
C {devices/lab_pin.sym} 2140 -160 0 1 {name=l107 lab=VNB}
C {devices/lab_pin.sym} 2140 -130 0 1 {name=l108 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -320 0 0 {name=MP11
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -320 0 0 {name=l109 lab=n1}
C {devices/lab_pin.sym} 2280 -350 0 1 {name=l110 lab=VPWR}
C {devices/lab_pin.sym} 2280 -320 0 1 {name=l111 lab=VPB}
C {devices/lab_pin.sym} 2280 -290 0 1 {name=l112 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2260 -160 0 0 {name=MN11
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -160 0 0 {name=l113 lab=n1}
C {devices/lab_pin.sym} 2280 -190 0 1 {name=l114 lab=X}
C {devices/lab_pin.sym} 2280 -160 0 1 {name=l115 lab=VNB}
C {devices/lab_pin.sym} 2280 -130 0 1 {name=l116 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -320 0 0 {name=MP12
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 -320 0 0 {name=l117 lab=n1}
C {devices/lab_pin.sym} 2420 -350 0 1 {name=l118 lab=VPWR}
C {devices/lab_pin.sym} 2420 -320 0 1 {name=l119 lab=VPB}
C {devices/lab_pin.sym} 2420 -290 0 1 {name=l120 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -160 0 0 {name=MN12
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 -160 0 0 {name=l121 lab=n1}
C {devices/lab_pin.sym} 2420 -190 0 1 {name=l122 lab=X}
C {devices/lab_pin.sym} 2420 -160 0 1 {name=l123 lab=VNB}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l124 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -320 0 0 {name=MP13
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -320 0 0 {name=l125 lab=n1}
C {devices/lab_pin.sym} 2560 -350 0 1 {name=l126 lab=VPWR}
C {devices/lab_pin.sym} 2560 -320 0 1 {name=l127 lab=VPB}
C {devices/lab_pin.sym} 2560 -290 0 1 {name=l128 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 -160 0 0 {name=MN13
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -160 0 0 {name=l129 lab=n1}
C {devices/lab_pin.sym} 2560 -190 0 1 {name=l130 lab=X}
C {devices/lab_pin.sym} 2560 -160 0 1 {name=l131 lab=VNB}
C {devices/lab_pin.sym} 2560 -130 0 1 {name=l132 lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2680 -160 0 0 {name=MN14
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 -160 0 0 {name=l133 lab=n1}
C {devices/lab_pin.sym} 2700 -190 0 1 {name=l134 lab=X}
C {devices/lab_pin.sym} 2700 -160 0 1 {name=l135 lab=VNB}
C {devices/lab_pin.sym} 2700 -130 0 1 {name=l136 lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2820 -160 0 0 {name=MN15
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 -160 0 0 {name=l137 lab=n1}
C {devices/lab_pin.sym} 2840 -190 0 1 {name=l138 lab=X}
C {devices/lab_pin.sym} 2840 -160 0 1 {name=l139 lab=VNB}
C {devices/lab_pin.sym} 2840 -130 0 1 {name=l140 lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2960 -160 0 0 {name=MN16
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2940 -160 0 0 {name=l141 lab=n1}
C {devices/lab_pin.sym} 2980 -190 0 1 {name=l142 lab=X}
C {devices/lab_pin.sym} 2980 -160 0 1 {name=l143 lab=VNB}
C {devices/lab_pin.sym} 2980 -130 0 1 {name=l144 lab=VGND}

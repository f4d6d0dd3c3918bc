v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {burnish__clkdiff_4: CLK and CLK_N each from a stacked input stage, CLK_N through one more pre-driver, and a cross-coupled pair between the outputs} 120 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} 120 -240 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 100 -400 0 1 {name=p2 lab=VGND}
C {devices/iopin.sym} 100 -370 0 1 {name=p3 lab=VNB}
C {devices/iopin.sym} 100 -340 0 1 {name=p4 lab=VPB}
C {devices/iopin.sym} 100 -310 0 1 {name=p5 lab=VPWR}
C {devices/opin.sym} 2400 -240 0 0 {name=p6 lab=CLK}
C {devices/opin.sym} 2400 -210 0 0 {name=p7 lab=CLK_N}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -160 0 0 {name=MNSA
L=0.15
W=0.48
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l2 lab=n1}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l3 lab=VNB}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l4 lab=s1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -160 0 0 {name=MNSB
L=0.15
W=0.48
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -160 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 460 -190 0 1 {name=l6 lab=s1}
C {devices/lab_pin.sym} 460 -160 0 1 {name=l7 lab=VNB}
C {devices/lab_pin.sym} 460 -130 0 1 {name=l8 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 580 -320 0 0 {name=MPS
L=0.15
W=0.655
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -320 0 0 {name=l9 lab=A}
C {devices/lab_pin.sym} 600 -290 0 1 {name=l10 lab=n1}
C {devices/lab_pin.sym} 600 -320 0 1 {name=l11 lab=VPB}
C {devices/lab_pin.sym} 600 -350 0 1 {name=l12 lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -160 0 0 {name=MNC1
L=0.15
W=0.515
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -160 0 0 {name=l13 lab=n1}
C {devices/lab_pin.sym} 740 -190 0 1 {name=l14 lab=CLK}
C {devices/lab_pin.sym} 740 -160 0 1 {name=l15 lab=VNB}
C {devices/lab_pin.sym} 740 -130 0 1 {name=l16 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 860 -320 0 0 {name=MPC1
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -320 0 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} 880 -290 0 1 {name=l18 lab=CLK}
C {devices/lab_pin.sym} 880 -320 0 1 {name=l19 lab=VPB}
C {devices/lab_pin.sym} 880 -350 0 1 {name=l20 lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -160 0 0 {name=MNC2
L=0.15
W=0.515
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l21 lab=n1}
C {devices/lab_pin.sym} 1020 -190 0 1 {name=l22 lab=CLK}
C {devices/lab_pin.sym} 1020 -160 0 1 {name=l23 lab=VNB}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l24 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -320 0 0 {name=MPC2
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -320 0 0 {name=l25 lab=n1}
C {devices/lab_pin.sym} 1160 -290 0 1 {name=l26 lab=CLK}
C {devices/lab_pin.sym} 1160 -320 0 1 {name=l27 lab=VPB}
C {devices/lab_pin.sym} 1160 -350 0 1 {name=l28 lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -160 0 0 {name=MNC3
L=0.15
W=0.515
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -160 0 0 {name=l29 lab=n1}
C {devices/lab_pin.sym} 1300 -190 0 1 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 1300 -160 0 1 {name=l31 lab=VNB}
C {devices/lab_pin.sym} 1300 -130 0 1 {name=l32 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -320 0 0 {name=MPC3
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -320 0 0 {name=l33 lab=n1}
C {devices/lab_pin.sym} 1440 -290 0 1 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 1440 -320 0 1 {name=l35 lab=VPB}
C {devices/lab_pin.sym} 1440 -350 0 1 {name=l36 lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -160 0 0 {name=MNC4
L=0.15
W=0.515
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 -160 0 0 {name=l37 lab=n1}
C {devices/lab_pin.sym} 1580 -190 0 1 {name=l38 lab=CLK}
C {devices/lab_pin.sym} 1580 -160 0 1 {name=l39 lab=VNB}
C {devices/lab_pin.sym} 1580 -130 0 1 {name=l40 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -320 0 0 {name=MPC4
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -320 0 0 {name=l41 lab=n1}
C {devices/lab_pin.sym} 1720 -290 0 1 {name=l42 lab=CLK}
C {devices/lab_pin.sym} 1720 -320 0 1 {name=l43 lab=VPB}
C {devices/lab_pin.sym} 1720 -350 0 1 {name=l44 lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 -160 0 0 {name=MND1
L=0.15
W=0.515
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -160 0 0 {name=l45 lab=m2}
C {devices/lab_pin.sym} 1860 -190 0 1 {name=l46 lab=CLK_N}
C {devices/lab_pin.sym} 1860 -160 0 1 {name=l47 lab=VNB}
C {devices/lab_pin.sym} 1860 -130 0 1 {name=l48 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -320 0 0 {name=MPD1
L=0.15
W=0.845
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -320 0 0 {name=l49 lab=m2}
C {devices/lab_pin.sym} 2000 -290 0 1 {name=l50 lab=CLK_N}
C {devices/lab_pin.sym} 2000 -320 0 1 {name=l51 lab=VPB}
C {devices/lab_pin.sym} 2000 -350 0 1 {name=l52 lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 -160 0 0 {name=MND2
L=0.15
W=0.515
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -160 0 0 {name=l53 lab=m2}
C {devices/lab_pin.sym} 2140 -190 0 1 {name=l54 lab=CLK_N}
C {devices/lab_pin.sym} 2140 -160 0 1 {name=l55 lab=VNB}
C {devices/lab_pin.sym} 2140 -130 0 1 {name=l56 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -320 0 0 {name=MPD2
L=0.15
W=0.845
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -320 0 0 {name=l57 lab=m2}
C {devices/lab_pin.sym} 2280 -290 0 1 {name=l58 lab=CLK_N}
C {devices/lab_pin.sym} 2280 -320 0 1 {name=l59 lab=VPB}
C {devices/lab_pin.sym} 2280 -350 0 1 {name=l60 lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -160 0 0 {name=MND3
L=0.15
W=0.515
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 -160 0 0 {name=l61 lab=m2}
C {devices/lab_pin.sym} 2420 -190 0 1 {name=l62 lab=CLK_N}
C {devices/lab_pin.sym} 2420 -160 0 1 {name=l63 lab=VNB}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l64 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -320 0 0 {name=MPD3
L=0.15
W=0.845
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -320 0 0 {name=l65 lab=m2}
C {devices/lab_pin.sym} 2560 -290 0 1 {name=l66 lab=CLK_N}
C {devices/lab_pin.sym} 2560 -320 0 1 {name=l67 lab=VPB}
C {devices/lab_pin.sym} 2560 -350 0 1 {name=l68 lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2680 -160 0 0 {name=MND4
L=0.15
W=0.515
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 -160 0 0 {name=l69 lab=m2}
C {devices/lab_pin.sym} 2700 -190 0 1 {name=l70 lab=CLK_N}
C {devices/lab_pin.sym} 2700 -160 0 1 {name=l71 lab=VNB}
C {devices/lab_pin.sym} 2700 -130 0 1 {name=l72 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 2820 -320 0 0 {name=MPD4
L=0.15
W=0.845
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 -320 0 0 {name=l73 lab=m2}
C {devices/lab_pin.sym} 2840 -290 0 1 {name=l74 lab=CLK_N}
C {devices/lab_pin.sym} 2840 -320 0 1 {name=l75 lab=VPB}
C {devices/lab_pin.sym} 2840 -350 0 1 {name=l76 lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2960 -160 0 0 {name=MNP2
L=0.15
W=0.515
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2940 -160 0 0 {name=l77 lab=m1}
C {devices/lab_pin.sym} 2980 -190 0 1 {name=l78 lab=m2}
C {devices/lab_pin.sym} 2980 -160 0 1 {name=l79 lab=VNB}
C {devices/lab_pin.sym} 2980 -130 0 1 {name=l80 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -320 0 0 {name=MPP2
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 -320 0 0 {name=l81 lab=m1}
C {devices/lab_pin.sym} 3120 -290 0 1 {name=l82 lab=m2}
C {devices/lab_pin.sym} 3120 -320 0 1 {name=l83 lab=VPB}
C {devices/lab_pin.sym} 3120 -350 0 1 {name=l84 lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3240 -160 0 0 {name=MNP1
L=0.15
W=0.515
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -160 0 0 {name=l85 lab=A}
C {devices/lab_pin.sym} 3260 -190 0 1 {name=l86 lab=m1}
C {devices/lab_pin.sym} 3260 -160 0 1 {name=l87 lab=VNB}
C {devices/lab_pin.sym} 3260 -130 0 1 {name=l88 lab=s2}
C {sky130_fd_pr/pfet_01v8.sym} 3380 -320 0 0 {name=MPP1
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3360 -320 0 0 {name=l89 lab=A}
C {devices/lab_pin.sym} 3400 -290 0 1 {name=l90 lab=m1}
C {devices/lab_pin.sym} 3400 -320 0 1 {name=l91 lab=VPB}
C {devices/lab_pin.sym} 3400 -350 0 1 {name=l92 lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 -160 0 0 {name=MNP1B
L=0.15
W=0.515
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3500 -160 0 0 {name=l93 lab=A}
C {devices/lab_pin.sym} 3540 -190 0 1 {name=l94 lab=s2}
C {devices/lab_pin.sym} 3540 -160 0 1 {name=l95 lab=VNB}
C {devices/lab_pin.sym} 3540 -130 0 1 {name=l96 lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 -160 0 0 {name=MNX1
L=0.15
W=0.515
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3780 -160 0 0 {name=l97 lab=CLK_N}
C {devices/lab_pin.sym} 3820 -190 0 1 {name=l98 lab=CLK}
C {devices/lab_pin.sym} 3820 -160 0 1 {name=l99 lab=VNB}
C {devices/lab_pin.sym} 3820 -130 0 1 {name=l100 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 3940 -320 0 0 {name=MPX1
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 -320 0 0 {name=l101 lab=CLK_N}
C {devices/lab_pin.sym} 3960 -350 0 1 {name=l102 lab=VPWR}
C {devices/lab_pin.sym} 3960 -320 0 1 {name=l103 lab=VPB}
C {devices/lab_pin.sym} 3960 -290 0 1 {name=l104 lab=CLK}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4080 -160 0 0 {name=MNX2
L=0.15
W=0.515
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4060 -160 0 0 {name=l105 lab=CLK}
C {devices/lab_pin.sym} 4100 -190 0 1 {name=l106 lab=CLK_N}
C {devices/lab_pin.sym} 4100 -160 0 1 {name=l107 lab=VNB}
C {devices/lab_pin.sym} 4100 -130 0 1 {name=l108 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 4220 -320 0 0 {name=MPX2
L=0.15
W=0.845
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4200 -320 0 0 {name=l109 lab=CLK}
C {devices/lab_pin.sym} 4240 -350 0 1 {name=l110 lab=VPWR}
C {devices/lab_pin.sym} 4240 -320 0 1 {name=l111 lab=VPB}
C {devices/lab_pin.sym} 4240 -290 0 1 {name=l112 lab=CLK_N}

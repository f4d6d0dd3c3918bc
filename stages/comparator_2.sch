v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator_2: dynamic 2-bit comparator, precharged on CLK low, evaluating on CLK high} 100 -1260 0 0 0.4 0.4 {}
T {T1 to T20 take their widths from the parameters w_t1 to w_t20 of stages/comparator_2.sizes.spice} 100 -1220 0 0 0.3 0.3 {}
C {devices/ipin.sym} 100 -1160 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} 100 -1130 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} 100 -1100 0 0 {name=p3 lab=A1_N}
C {devices/ipin.sym} 100 -1070 0 0 {name=p4 lab=A0}
C {devices/ipin.sym} 100 -1040 0 0 {name=p5 lab=A0_N}
C {devices/ipin.sym} 100 -1010 0 0 {name=p6 lab=B1}
C {devices/ipin.sym} 100 -980 0 0 {name=p7 lab=B1_N}
C {devices/ipin.sym} 100 -950 0 0 {name=p8 lab=B0}
C {devices/ipin.sym} 100 -920 0 0 {name=p9 lab=B0_N}
C {devices/iopin.sym} 260 -1160 0 1 {name=p10 lab=VGND}
C {devices/iopin.sym} 260 -1130 0 1 {name=p11 lab=VNB}
C {devices/iopin.sym} 260 -1100 0 1 {name=p12 lab=VPB}
C {devices/iopin.sym} 260 -1070 0 1 {name=p13 lab=VPWR}
C {devices/opin.sym} 420 -1160 0 0 {name=p14 lab=GT}
C {devices/opin.sym} 420 -1130 0 0 {name=p15 lab=EQ}
C {devices/opin.sym} 420 -1100 0 0 {name=p16 lab=LT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -900 0 0 {name=T1
L=0.15
W=\{w_t1\}
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l1 lab=A1}
C {devices/lab_pin.sym} 220 -930 0 1 {name=l2 lab=DYN_EQ}
C {devices/lab_pin.sym} 220 -900 0 1 {name=l3 lab=VNB}
C {devices/lab_pin.sym} 220 -870 0 1 {name=l4 lab=EQ_A}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -900 0 0 {name=T2
L=0.15
W=\{w_t2\}
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l5 lab=B1}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l6 lab=EQ_A}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l7 lab=VNB}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l8 lab=EQ_MID}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -900 0 0 {name=T3
L=0.15
W=\{w_t3\}
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l9 lab=A0}
C {devices/lab_pin.sym} 620 -930 0 1 {name=l10 lab=EQ_MID}
C {devices/lab_pin.sym} 620 -900 0 1 {name=l11 lab=VNB}
C {devices/lab_pin.sym} 620 -870 0 1 {name=l12 lab=EQ_B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -900 0 0 {name=T4
L=0.15
W=\{w_t4\}
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l13 lab=B0}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l14 lab=EQ_B}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l15 lab=VNB}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l16 lab=FOOT_EQ}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -900 0 0 {name=T5
L=0.15
W=\{w_t5\}
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l17 lab=A1_N}
C {devices/lab_pin.sym} 1020 -930 0 1 {name=l18 lab=DYN_EQ}
C {devices/lab_pin.sym} 1020 -900 0 1 {name=l19 lab=VNB}
C {devices/lab_pin.sym} 1020 -870 0 1 {name=l20 lab=EQ_C}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -750 0 0 {name=T6
L=0.15
W=\{w_t6\}
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -750 0 0 {name=l21 lab=B1_N}
C {devices/lab_pin.sym} 220 -780 0 1 {name=l22 lab=EQ_C}
C {devices/lab_pin.sym} 220 -750 0 1 {name=l23 lab=VNB}
C {devices/lab_pin.sym} 220 -720 0 1 {name=l24 lab=EQ_MID}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -750 0 0 {name=T7
L=0.15
W=\{w_t7\}
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -750 0 0 {name=l25 lab=A0_N}
C {devices/lab_pin.sym} 420 -780 0 1 {name=l26 lab=EQ_MID}
C {devices/lab_pin.sym} 420 -750 0 1 {name=l27 lab=VNB}
C {devices/lab_pin.sym} 420 -720 0 1 {name=l28 lab=EQ_D}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -750 0 0 {name=T8
L=0.15
W=\{w_t8\}
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -750 0 0 {name=l29 lab=B0_N}
C {devices/lab_pin.sym} 620 -780 0 1 {name=l30 lab=EQ_D}
C {devices/lab_pin.sym} 620 -750 0 1 {name=l31 lab=VNB}
C {devices/lab_pin.sym} 620 -720 0 1 {name=l32 lab=FOOT_EQ}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -750 0 0 {name=T9
L=0.15
W=\{w_t9\}
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -750 0 0 {name=l33 lab=A0}
C {devices/lab_pin.sym} 820 -780 0 1 {name=l34 lab=DYN_GT}
C {devices/lab_pin.sym} 820 -750 0 1 {name=l35 lab=VNB}
C {devices/lab_pin.sym} 820 -720 0 1 {name=l36 lab=GT_A}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -750 0 0 {name=T10
L=0.15
W=\{w_t10\}
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -750 0 0 {name=l37 lab=B0_N}
C {devices/lab_pin.sym} 1020 -780 0 1 {name=l38 lab=GT_A}
C {devices/lab_pin.sym} 1020 -750 0 1 {name=l39 lab=VNB}
C {devices/lab_pin.sym} 1020 -720 0 1 {name=l40 lab=GT_MID}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -600 0 0 {name=T11
L=0.15
W=\{w_t11\}
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l41 lab=B1_N}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l42 lab=GT_MID}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l43 lab=VNB}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l44 lab=FOOT_GT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -600 0 0 {name=T12
L=0.15
W=\{w_t12\}
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l45 lab=A1}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l46 lab=GT_MID}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l47 lab=VNB}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l48 lab=FOOT_GT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -600 0 0 {name=T13
L=0.15
W=\{w_t13\}
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l49 lab=A1}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l50 lab=DYN_GT}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l51 lab=VNB}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l52 lab=GT_B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -600 0 0 {name=T14
L=0.15
W=\{w_t14\}
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l53 lab=B1_N}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l54 lab=GT_B}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l55 lab=VNB}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l56 lab=FOOT_GT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -600 0 0 {name=T15
L=0.15
W=\{w_t15\}
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l57 lab=A0_N}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l58 lab=DYN_LT}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l59 lab=VNB}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l60 lab=LT_A}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -450 0 0 {name=T16
L=0.15
W=\{w_t16\}
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l61 lab=B0}
C {devices/lab_pin.sym} 220 -480 0 1 {name=l62 lab=LT_A}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l63 lab=VNB}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l64 lab=LT_MID}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -450 0 0 {name=T17
L=0.15
W=\{w_t17\}
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l65 lab=A1_N}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l66 lab=LT_MID}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l67 lab=VNB}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l68 lab=FOOT_LT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -450 0 0 {name=T18
L=0.15
W=\{w_t18\}
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l69 lab=B1}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l70 lab=LT_MID}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l71 lab=VNB}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l72 lab=FOOT_LT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -450 0 0 {name=T19
L=0.15
W=\{w_t19\}
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -450 0 0 {name=l73 lab=A1_N}
C {devices/lab_pin.sym} 820 -480 0 1 {name=l74 lab=DYN_LT}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l75 lab=VNB}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l76 lab=LT_B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -450 0 0 {name=T20
L=0.15
W=\{w_t20\}
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l77 lab=B1}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l78 lab=LT_B}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l79 lab=VNB}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l80 lab=FOOT_LT}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP_GT
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l81 lab=CLK}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l82 lab=DYN_GT}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l83 lab=VPB}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l84 lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -150 0 0 {name=T21_GT
L=0.15
W=1.26
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l85 lab=CLK}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l86 lab=FOOT_GT}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l87 lab=VNB}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l88 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 350 -300 0 0 {name=MI_P_GT
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 330 -300 0 0 {name=l89 lab=DYN_GT}
C {devices/lab_pin.sym} 370 -330 0 1 {name=l90 lab=GT}
C {devices/lab_pin.sym} 370 -300 0 1 {name=l91 lab=VPB}
C {devices/lab_pin.sym} 370 -270 0 1 {name=l92 lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 -150 0 0 {name=MI_N_GT
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 330 -150 0 0 {name=l93 lab=DYN_GT}
C {devices/lab_pin.sym} 370 -180 0 1 {name=l94 lab=GT}
C {devices/lab_pin.sym} 370 -150 0 1 {name=l95 lab=VNB}
C {devices/lab_pin.sym} 370 -120 0 1 {name=l96 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MP_EQ
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l97 lab=CLK}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l98 lab=DYN_EQ}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l99 lab=VPB}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l100 lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -150 0 0 {name=T21_EQ
L=0.15
W=1.26
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l101 lab=CLK}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l102 lab=FOOT_EQ}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l103 lab=VNB}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l104 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 650 -300 0 0 {name=MI_P_EQ
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 630 -300 0 0 {name=l105 lab=DYN_EQ}
C {devices/lab_pin.sym} 670 -330 0 1 {name=l106 lab=EQ}
C {devices/lab_pin.sym} 670 -300 0 1 {name=l107 lab=VPB}
C {devices/lab_pin.sym} 670 -270 0 1 {name=l108 lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 -150 0 0 {name=MI_N_EQ
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 630 -150 0 0 {name=l109 lab=DYN_EQ}
C {devices/lab_pin.sym} 670 -180 0 1 {name=l110 lab=EQ}
C {devices/lab_pin.sym} 670 -150 0 1 {name=l111 lab=VNB}
C {devices/lab_pin.sym} 670 -120 0 1 {name=l112 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MP_LT
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l113 lab=CLK}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l114 lab=DYN_LT}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l115 lab=VPB}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l116 lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -150 0 0 {name=T21_LT
L=0.15
W=1.26
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l117 lab=CLK}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l118 lab=FOOT_LT}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l119 lab=VNB}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l120 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 950 -300 0 0 {name=MI_P_LT
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 930 -300 0 0 {name=l121 lab=DYN_LT}
C {devices/lab_pin.sym} 970 -330 0 1 {name=l122 lab=LT}
C {devices/lab_pin.sym} 970 -300 0 1 {name=l123 lab=VPB}
C {devices/lab_pin.sym} 970 -270 0 1 {name=l124 lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 -150 0 0 {name=MI_N_LT
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 930 -150 0 0 {name=l125 lab=DYN_LT}
C {devices/lab_pin.sym} 970 -180 0 1 {name=l126 lab=LT}
C {devices/lab_pin.sym} 970 -150 0 1 {name=l127 lab=VNB}
C {devices/lab_pin.sym} 970 -120 0 1 {name=l128 lab=VGND}

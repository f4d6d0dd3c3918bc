v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {burnish__inv_8: eight fingers, nfet_01v8_lvt 0.48 and pfet_01v8 0.71} 120 -460 0 0 0.4 0.4 {}
C {devices/ipin.sym} 120 -240 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 100 -400 0 1 {name=p2 lab=VGND}
C {devices/iopin.sym} 100 -370 0 1 {name=p3 lab=VNB}
C {devices/iopin.sym} 100 -340 0 1 {name=p4 lab=VPB}
C {devices/iopin.sym} 100 -310 0 1 {name=p5 lab=VPWR}
C {devices/opin.sym} 1580 -240 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 300 -320 0 0 {name=MP1
L=0.15
W=0.71
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 460 -320 0 0 {name=MP2
L=0.15
W=0.71
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 620 -320 0 0 {name=MP3
L=0.15
W=0.71
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 780 -320 0 0 {name=MP4
L=0.15
W=0.71
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 940 -320 0 0 {name=MP5
L=0.15
W=0.71
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -320 0 0 {name=MP6
L=0.15
W=0.71
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -320 0 0 {name=MP7
L=0.15
W=0.71
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -320 0 0 {name=MP8
L=0.15
W=0.71
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -160 0 0 {name=MN1
L=0.15
W=0.48
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -160 0 0 {name=MN2
L=0.15
W=0.48
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -160 0 0 {name=MN3
L=0.15
W=0.48
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -160 0 0 {name=MN4
L=0.15
W=0.48
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -160 0 0 {name=MN5
L=0.15
W=0.48
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -160 0 0 {name=MN6
L=0.15
W=0.48
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -160 0 0 {name=MN7
L=0.15
W=0.48
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 -160 0 0 {name=MN8
L=0.15
W=0.48
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l2 lab=VPWR}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l3 lab=VPB}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l4 lab=Y}
C {devices/lab_pin.sym} 440 -320 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 480 -350 0 1 {name=l6 lab=VPWR}
C {devices/lab_pin.sym} 480 -320 0 1 {name=l7 lab=VPB}
C {devices/lab_pin.sym} 480 -290 0 1 {name=l8 lab=Y}
C {devices/lab_pin.sym} 600 -320 0 0 {name=l9 lab=A}
C {devices/lab_pin.sym} 640 -350 0 1 {name=l10 lab=VPWR}
C {devices/lab_pin.sym} 640 -320 0 1 {name=l11 lab=VPB}
C {devices/lab_pin.sym} 640 -290 0 1 {name=l12 lab=Y}
C {devices/lab_pin.sym} 760 -320 0 0 {name=l13 lab=A}
C {devices/lab_pin.sym} 800 -350 0 1 {name=l14 lab=VPWR}
C {devices/lab_pin.sym} 800 -320 0 1 {name=l15 lab=VPB}
C {devices/lab_pin.sym} 800 -290 0 1 {name=l16 lab=Y}
C {devices/lab_pin.sym} 920 -320 0 0 {name=l17 lab=A}
C {devices/lab_pin.sym} 960 -350 0 1 {name=l18 lab=VPWR}
C {devices/lab_pin.sym} 960 -320 0 1 {name=l19 lab=VPB}
C {devices/lab_pin.sym} 960 -290 0 1 {name=l20 lab=Y}
C {devices/lab_pin.sym} 1080 -320 0 0 {name=l21 lab=A}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l22 lab=VPWR}
C {devices/lab_pin.sym} 1120 -320 0 1 {name=l23 lab=VPB}
C {devices/lab_pin.sym} 1120 -290 0 1 {name=l24 lab=Y}
C {devices/lab_pin.sym} 1240 -320 0 0 {name=l25 lab=A}
C {devices/lab_pin.sym} 1280 -350 0 1 {name=l26 lab=VPWR}
C {devices/lab_pin.sym} 1280 -320 0 1 {name=l27 lab=VPB}
C {devices/lab_pin.sym} 1280 -290 0 1 {name=l28 lab=Y}
C {devices/lab_pin.sym} 1400 -320 0 0 {name=l29 lab=A}
C {devices/lab_pin.sym} 1440 -350 0 1 {name=l30 lab=VPWR}
C {devices/lab_pin.sym} 1440 -320 0 1 {name=l31 lab=VPB}
C {devices/lab_pin.sym} 1440 -290 0 1 {name=l32 lab=Y}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l33 lab=A}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l34 lab=Y}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l35 lab=VNB}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l36 lab=VGND}
C {devices/lab_pin.sym} 440 -160 0 0 {name=l37 lab=A}
C {devices/lab_pin.sym} 480 -190 0 1 {name=l38 lab=Y}
C {devices/lab_pin.sym} 480 -160 0 1 {name=l39 lab=VNB}
C {devices/lab_pin.sym} 480 -130 0 1 {name=l40 lab=VGND}
C {devices/lab_pin.sym} 600 -160 0 0 {name=l41 lab=A}
C {devices/lab_pin.sym} 640 -190 0 1 {name=l42 lab=Y}
C {devices/lab_pin.sym} 640 -160 0 1 {name=l43 lab=VNB}
C {devices/lab_pin.sym} 640 -130 0 1 {name=l44 lab=VGND}
C {devices/lab_pin.sym} 760 -160 0 0 {name=l45 lab=A}
C {devices/lab_pin.sym} 800 -190 0 1 {name=l46 lab=Y}
C {devices/lab_pin.sym} 800 -160 0 1 {name=l47 lab=VNB}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l48 lab=VGND}
C {devices/lab_pin.sym} 920 -160 0 0 {name=l49 lab=A}
C {devices/lab_pin.sym} 960 -190 0 1 {name=l50 lab=Y}
C {devices/lab_pin.sym} 960 -160 0 1 {name=l51 lab=VNB}
C {devices/lab_pin.sym} 960 -130 0 1 {name=l52 lab=VGND}
C {devices/lab_pin.sym} 1080 -160 0 0 {name=l53 lab=A}
C {devices/lab_pin.sym} 1120 -190 0 1 {name=l54 lab=Y}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l55 lab=VNB}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l56 lab=VGND}
C {devices/lab_pin.sym} 1240 -160 0 0 {name=l57 lab=A}
C {devices/lab_pin.sym} 1280 -190 0 1 {name=l58 lab=Y}
C {devices/lab_pin.sym} 1280 -160 0 1 {name=l59 lab=VNB}
C {devices/lab_pin.sym} 1280 -130 0 1 {name=l60 lab=VGND}
C {devices/lab_pin.sym} 1400 -160 0 0 {name=l61 lab=A}
C {devices/lab_pin.sym} 1440 -190 0 1 {name=l62 lab=Y}
C {devices/lab_pin.sym} 1440 -160 0 1 {name=l63 lab=VNB}
C {devices/lab_pin.sym} 1440 -130 0 1 {name=l64 lab=VGND}

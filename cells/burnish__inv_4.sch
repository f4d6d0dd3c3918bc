v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {burnish__inv_4: four fingers, nfet_01v8_lvt 0.515 and pfet_01v8 0.865} 120 -460 0 0 0.4 0.4 {}
C {devices/ipin.sym} 120 -240 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 100 -400 0 1 {name=p2 lab=VGND}
C {devices/iopin.sym} 100 -370 0 1 {name=p3 lab=VNB}
C {devices/iopin.sym} 100 -340 0 1 {name=p4 lab=VPB}
C {devices/iopin.sym} 100 -310 0 1 {name=p5 lab=VPWR}
C {devices/opin.sym} 940 -240 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 300 -320 0 0 {name=MP1
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 460 -320 0 0 {name=MP2
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 620 -320 0 0 {name=MP3
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 780 -320 0 0 {name=MP4
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -160 0 0 {name=MN1
L=0.15
W=0.515
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -160 0 0 {name=MN2
L=0.15
W=0.515
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -160 0 0 {name=MN3
L=0.15
W=0.515
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -160 0 0 {name=MN4
L=0.15
W=0.515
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
C {devices/lab_pin.sym} 280 -160 0 0 {name=l17 lab=A}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l18 lab=Y}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l19 lab=VNB}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l20 lab=VGND}
C {devices/lab_pin.sym} 440 -160 0 0 {name=l21 lab=A}
C {devices/lab_pin.sym} 480 -190 0 1 {name=l22 lab=Y}
C {devices/lab_pin.sym} 480 -160 0 1 {name=l23 lab=VNB}
C {devices/lab_pin.sym} 480 -130 0 1 {name=l24 lab=VGND}
C {devices/lab_pin.sym} 600 -160 0 0 {name=l25 lab=A}
C {devices/lab_pin.sym} 640 -190 0 1 {name=l26 lab=Y}
C {devices/lab_pin.sym} 640 -160 0 1 {name=l27 lab=VNB}
C {devices/lab_pin.sym} 640 -130 0 1 {name=l28 lab=VGND}
C {devices/lab_pin.sym} 760 -160 0 0 {name=l29 lab=A}
C {devices/lab_pin.sym} 800 -190 0 1 {name=l30 lab=Y}
C {devices/lab_pin.sym} 800 -160 0 1 {name=l31 lab=VNB}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l32 lab=VGND}

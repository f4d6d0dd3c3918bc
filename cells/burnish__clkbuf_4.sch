v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {burnish__clkbuf_4: input stage of one finger, output stage of four} 120 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} 120 -240 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 100 -400 0 1 {name=p2 lab=VGND}
C {devices/iopin.sym} 100 -370 0 1 {name=p3 lab=VNB}
C {devices/iopin.sym} 100 -340 0 1 {name=p4 lab=VPB}
C {devices/iopin.sym} 100 -310 0 1 {name=p5 lab=VPWR}
C {devices/opin.sym} 1000 -240 0 0 {name=p6 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -320 0 0 {name=MP0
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -160 0 0 {name=MN0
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
C {devices/lab_pin.sym} 320 -130 0 1 {name=l8 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 440 -320 0 0 {name=MP1
L=0.15
W=0.7
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} 460 -350 0 1 {name=l10 lab=VPWR}
C {devices/lab_pin.sym} 460 -320 0 1 {name=l11 lab=VPB}
C {devices/lab_pin.sym} 460 -290 0 1 {name=l12 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -160 0 0 {name=MN1
L=0.15
W=0.515
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -160 0 0 {name=l13 lab=n1}
C {devices/lab_pin.sym} 460 -190 0 1 {name=l14 lab=X}
C {devices/lab_pin.sym} 460 -160 0 1 {name=l15 lab=VNB}
C {devices/lab_pin.sym} 460 -130 0 1 {name=l16 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 580 -320 0 0 {name=MP2
L=0.15
W=0.7
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -320 0 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} 600 -350 0 1 {name=l18 lab=VPWR}
C {devices/lab_pin.sym} 600 -320 0 1 {name=l19 lab=VPB}
C {devices/lab_pin.sym} 600 -290 0 1 {name=l20 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -160 0 0 {name=MN2
L=0.15
W=0.515
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -160 0 0 {name=l21 lab=n1}
C {devices/lab_pin.sym} 600 -190 0 1 {name=l22 lab=X}
C {devices/lab_pin.sym} 600 -160 0 1 {name=l23 lab=VNB}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l24 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 720 -320 0 0 {name=MP3
L=0.15
W=0.7
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -320 0 0 {name=l25 lab=n1}
C {devices/lab_pin.sym} 740 -350 0 1 {name=l26 lab=VPWR}
C {devices/lab_pin.sym} 740 -320 0 1 {name=l27 lab=VPB}
C {devices/lab_pin.sym} 740 -290 0 1 {name=l28 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -160 0 0 {name=MN3
L=0.15
W=0.515
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -160 0 0 {name=l29 lab=n1}
C {devices/lab_pin.sym} 740 -190 0 1 {name=l30 lab=X}
C {devices/lab_pin.sym} 740 -160 0 1 {name=l31 lab=VNB}
C {devices/lab_pin.sym} 740 -130 0 1 {name=l32 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 860 -320 0 0 {name=MP4
L=0.15
W=0.7
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -320 0 0 {name=l33 lab=n1}
C {devices/lab_pin.sym} 880 -350 0 1 {name=l34 lab=VPWR}
C {devices/lab_pin.sym} 880 -320 0 1 {name=l35 lab=VPB}
C {devices/lab_pin.sym} 880 -290 0 1 {name=l36 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -160 0 0 {name=MN4
L=0.15
W=0.515
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -160 0 0 {name=l37 lab=n1}
C {devices/lab_pin.sym} 880 -190 0 1 {name=l38 lab=X}
C {devices/lab_pin.sym} 880 -160 0 1 {name=l39 lab=VNB}
C {devices/lab_pin.sym} 880 -130 0 1 {name=l40 lab=VGND}

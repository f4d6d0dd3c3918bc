.subckt burnish__clkbuf_4 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 nf=1 m=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 nf=1 m=1
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
XMP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 nf=1 m=1
XMN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
XMP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 nf=1 m=1
XMN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
.ends

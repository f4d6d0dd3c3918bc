.subckt burnish__clkbuf_16 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
XMP0a n1 A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMNSA n1 A s1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP0b n1 A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMNSB s1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP0c n1 A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMN0a n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0b n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP5 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMN5 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP6 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMN6 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP7 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMN7 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP8 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMN8 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP9 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMN9 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP10 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMN10 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP11 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMN11 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP12 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMN12 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP13 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMN13 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN14 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN15 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN16 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
.ends

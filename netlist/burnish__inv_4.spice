.subckt burnish__inv_4 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMP4 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
XMN3 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
XMN4 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
.ends

.subckt burnish__clkdiff_4 A VGND VNB VPB VPWR CLK CLK_N
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B CLK:O CLK_N:O
XMNSA n1 A s1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.48 nf=1 m=1
XMNSB s1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.48 nf=1 m=1
XMPS n1 A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.655 nf=1 m=1
XMNC1 CLK n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
XMPC1 CLK n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMNC2 CLK n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
XMPC2 CLK n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMNC3 CLK n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
XMPC3 CLK n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMNC4 CLK n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
XMPC4 CLK n1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMND1 CLK_N m2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
XMPD1 CLK_N m2 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.845 nf=1 m=1
XMND2 CLK_N m2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
XMPD2 CLK_N m2 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.845 nf=1 m=1
XMND3 CLK_N m2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
XMPD3 CLK_N m2 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.845 nf=1 m=1
XMND4 CLK_N m2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
XMPD4 CLK_N m2 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.845 nf=1 m=1
XMNP2 m2 m1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
XMPP2 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMNP1 m1 A s2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
XMPP1 m1 A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMNP1B s2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
XMNX1 CLK CLK_N VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
XMPX1 CLK CLK_N VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.865 nf=1 m=1
XMNX2 CLK_N CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.515 nf=1 m=1
XMPX2 CLK_N CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.845 nf=1 m=1
.ends

* A two-stage cell with a stacked pull-down, for the leakage split
.subckt cell_b A VGND VNB VPB VPWR X
X0 mid A VPWR__label1xt0 VPB sky130_fd_pr__pfet_01v8 w=0.865 l=0.15
X1 mid A stack VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X2 stack A VGND__label2xt0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X3 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=0.865 l=0.15
X4 VGND mid X VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends

* Two cells, the second placing the first

.subckt nested_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt nested_pair A VGND VNB VPB VPWR Y
Xfirst A VGND VNB VPB VPWR
+ middle nested_inv
Xsecond middle VGND VNB VPB VPWR Y nested_inv
.ends

.subckt comparator_2 CLK A1 A1_N A0 A0_N B1 B1_N B0 B0_N VGND VNB VPB VPWR GT EQ LT
*.PININFO CLK:I A1:I A1_N:I A0:I A0_N:I B1:I B1_N:I B0:I B0_N:I VGND:B VNB:B VPB:B VPWR:B GT:O EQ:O LT:O
XT1 DYN_EQ A1 EQ_A VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_t1} nf=1 m=1
XT2 EQ_A B1 EQ_MID VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_t2} nf=1 m=1
XT3 EQ_MID A0 EQ_B VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_t3} nf=1 m=1
XT4 EQ_B B0 FOOT_EQ VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_t4} nf=1 m=1
XT5 DYN_EQ A1_N EQ_C VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_t5} nf=1 m=1
XT6 EQ_C B1_N EQ_MID VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_t6} nf=1 m=1
XT7 EQ_MID A0_N EQ_D VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_t7} nf=1 m=1
XT8 EQ_D B0_N FOOT_EQ VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_t8} nf=1 m=1
XT9 DYN_GT A0 GT_A VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_t9} nf=1 m=1
XT10 GT_A B0_N GT_MID VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_t10} nf=1 m=1
XT11 GT_MID B1_N FOOT_GT VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_t11} nf=1 m=1
XT12 GT_MID A1 FOOT_GT VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_t12} nf=1 m=1
XT13 DYN_GT A1 GT_B VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_t13} nf=1 m=1
XT14 GT_B B1_N FOOT_GT VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_t14} nf=1 m=1
XT15 DYN_LT A0_N LT_A VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_t15} nf=1 m=1
XT16 LT_A B0 LT_MID VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_t16} nf=1 m=1
XT17 LT_MID A1_N FOOT_LT VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_t17} nf=1 m=1
XT18 LT_MID B1 FOOT_LT VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_t18} nf=1 m=1
XT19 DYN_LT A1_N LT_B VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_t19} nf=1 m=1
XT20 LT_B B1 FOOT_LT VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_t20} nf=1 m=1
XMP_GT VPWR CLK DYN_GT VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XT21_GT FOOT_GT CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 nf=1 m=1
XMI_P_GT VPWR DYN_GT GT VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMI_N_GT GT DYN_GT VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP_EQ VPWR CLK DYN_EQ VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XT21_EQ FOOT_EQ CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 nf=1 m=1
XMI_P_EQ VPWR DYN_EQ EQ VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMI_N_EQ EQ DYN_EQ VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP_LT VPWR CLK DYN_LT VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XT21_LT FOOT_LT CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 nf=1 m=1
XMI_P_LT VPWR DYN_LT LT VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMI_N_LT LT DYN_LT VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
.ends

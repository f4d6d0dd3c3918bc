* 1 kOhm driver in place of clkbuf_16

.subckt burnish__clkbuf_16 A VGND VNB VPB VPWR X
ecopy copy VGND A VGND 1
rdrive copy X 1k
.ends

* 3623 Ohm driver in place of clkbuf_16

* With 10 fF on A and no wire, A rises in 3623 Ohm x 10 fF x ln 4 = 50.23 ps.
.subckt burnish__clkbuf_16 A VGND VNB VPB VPWR X
ecopy copy VGND A VGND 1
rdrive copy X 3623
.ends

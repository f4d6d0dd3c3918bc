* Ideal delays in place of clkdiff_4, CLK_N 3 ps before CLK

* Each delay is a lossless line matched at both ends, which halves A, so the
* outputs double it again.
.subckt burnish__clkdiff_4 A VGND VNB VPB VPWR CLK CLK_N
esend send VGND A VGND 1
rsend_clk send clk_near 50
tclk clk_near VGND clk_far VGND Z0=50 TD=13p
rload_clk clk_far VGND 50
rsend_clkn send clkn_near 50
tclkn clkn_near VGND clkn_far VGND Z0=50 TD=10p
rload_clkn clkn_far VGND 50
eclk CLK VGND clk_far VGND 2
bclkn CLK_N VGND V = V(VPWR,VGND) - 2 * V(clkn_far,VGND)
.ends

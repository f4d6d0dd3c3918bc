* Edge-dependent delays in place of clkdiff_4

* CLK follows A by 10 ps. CLK_N is the lower of two copies of A, 12 ps and
* 14 ps late, inverted. On a rising A the lower copy is the later one, so
* CLK_N falls 4 ps after CLK rises, and on a falling A it is the earlier one,
* so CLK_N rises 2 ps after CLK falls. Each delay is a lossless line matched
* at both ends, which halves A, so the outputs double it again.
.subckt burnish__clkdiff_4 A VGND VNB VPB VPWR CLK CLK_N
esend send VGND A VGND 1
rsend_clk send clk_near 50
tclk clk_near VGND clk_far VGND Z0=50 TD=10p
rload_clk clk_far VGND 50
rsend_early send early_near 50
tearly early_near VGND early_far VGND Z0=50 TD=12p
rload_early early_far VGND 50
rsend_late send late_near 50
tlate late_near VGND late_far VGND Z0=50 TD=14p
rload_late late_far VGND 50
eclk CLK VGND clk_far VGND 2
bclkn CLK_N VGND V = V(VPWR,VGND) - 2 * min(V(early_far,VGND), V(late_far,VGND))
.ends

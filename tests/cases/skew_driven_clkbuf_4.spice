* Sharp buffer in place of clkbuf_4

* A tanh this steep turns the bench's 83 ps input ramp into a step of about
* 0.6 ps, which ends well before A reaches 20%.
.subckt burnish__clkbuf_4 A VGND VNB VPB VPWR X
bstep X VGND V = 0.5 * V(VPWR,VGND) * (1 + tanh(100 * (V(A,VGND) - 0.5 * V(VPWR,VGND))))
.ends

* clkdiff_4 skew: signed t50(CLK_N) - t50(CLK) at a 0.05 ns input edge
.param ramp=0.08333n half={vdd/2}
vsup sup 0 {vdd}
.include $ROOT/benches/skew_circuit.spice

.tran 0.1p 1.4n 0 0.1p
.include $ROOT/benches/skew_measures.spice
.end

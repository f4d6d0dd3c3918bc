* Fan-out of clkbuf_8 into the S inputs of 3 to 6 dynamic 2:1 multiplexers
.param ramp=0.08333n half={vdd/2}
vsup sup 0 {vdd}
.include $ROOT/benches/fanout_circuit.spice

.tran 0.1p 0.7n 0 0.1p
.include $ROOT/benches/fanout_measures.spice
.end

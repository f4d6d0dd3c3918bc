* Skew and fan-out circuits together, for the agreement of the study runs
.param ramp=0.08333n half={vdd/2}
vsup sup 0 {vdd}
.include $ROOT/benches/skew_circuit.spice
.include $ROOT/benches/fanout_circuit.spice

.tran 0.1p 1.4n 0 0.1p
.include $ROOT/benches/skew_measures.spice
.include $ROOT/benches/fanout_measures.spice
.end

* skew bench without a transient
.param ramp=0.08333n half={vdd/2}
vsup sup 0 {vdd}
.end

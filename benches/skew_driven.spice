* clkdiff_4 skew with A driven through clkbuf_4 and clkbuf_16
.param ramp=0.08333n wire=10f
vsup sup 0 {vdd}
vsource source 0 PWL(0 0 0.1n 0 {0.1n+ramp} {vdd} 1.0n {vdd} {1.0n+ramp} 0)

* Drive A as the routed block does, with a wire capacitance on A
xfirst source 0 0 sup sup first burnish__clkbuf_4
xsecond first 0 0 sup sup a burnish__clkbuf_16
cwire a 0 {wire}

* clkdiff_4 with 0.01 pF on each output
xdut a 0 0 sup sup clk clkn burnish__clkdiff_4
cclk clk 0 0.01p
cclkn clkn 0 0.01p

.control
* Find the wire capacitance that gives A a 0.05 ns rise from 20% to 80%.
* The rise time is close to linear in the capacitance, so five secant steps
* from 0 and 30 fF settle it. Each step simulates only A's rise, and a step
* that leaves the rise unchanged has settled and keeps its capacitance.
let wire_last = 0
let wire_try = 30e-15
let rise_last = 0
let step = 0
while step < 6
  if step = 0
    let wire_now = wire_last
  else
    let wire_now = wire_try
  end
  alterparam wire = $&wire_now
  reset
  tran 0.1p 0.55n 0 0.1p
  let level_low = 0.2 * v(sup)[0]
  let level_high = 0.8 * v(sup)[0]
  meas tran search_edge trig v(a) val=$&level_low rise=1 targ v(a) val=$&level_high rise=1
  if step > 0
    if search_edge ne rise_last
      let wire_next = wire_now + (50e-12 - search_edge) * (wire_now - wire_last) / (search_edge - rise_last)
      let wire_last = wire_now
      let wire_try = wire_next
      if wire_try < 0
        let wire_try = 0
      end
    end
  end
  let rise_last = search_edge
  destroy all
  let step = step + 1
end

* Simulate both edges at the capacitance found
let wire_found = wire_try
alterparam wire = $&wire_found
reset
tran 0.1p 1.8n 0 0.1p
let half = 0.5 * v(sup)[0]
let level_low = 0.2 * v(sup)[0]
let level_high = 0.8 * v(sup)[0]
meas tran a_rise trig v(a) val=$&level_low rise=1 targ v(a) val=$&level_high rise=1
meas tran a_fall trig v(a) val=$&level_high fall=1 targ v(a) val=$&level_low fall=1
meas tran clk_up when v(clk)=$&half rise=1
meas tran clkn_down when v(clkn)=$&half fall=1
meas tran clk_down when v(clk)=$&half fall=1
meas tran clkn_up when v(clkn)=$&half rise=1

* Print the skews only where A's rise is within 0.25 ps of 0.05 ns
let wire_ff = wire_found * 1e15
let a_rise_ps = a_rise * 1e12
let a_fall_ps = a_fall * 1e12
echo "wire_ff = $&wire_ff"
echo "a_rise_ps = $&a_rise_ps"
echo "a_fall_ps = $&a_fall_ps"
if abs(a_rise_ps - 50) <= 0.25
  let driven_skew_rise_ps = (clkn_down - clk_up) * 1e12
  let driven_skew_fall_ps = (clkn_up - clk_down) * 1e12
  echo "driven_skew_rise_ps = $&driven_skew_rise_ps"
  echo "driven_skew_fall_ps = $&driven_skew_fall_ps"
else
  echo "skew_driven: the search left A's rise at $&a_rise_ps ps, not 50 ps"
end
.endc
.end

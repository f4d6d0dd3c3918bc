* Clock buffer rise and fall delays at 0.05 ns input slew
.param ramp=0.08333n cl=0.0005p
vsup sup 0 {vdd}
vin in 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 6n {vdd} {6n+ramp} 0)
x1 in 0 0 sup sup out burnish__clkbuf_8
cload out 0 {cl}

.control
set noaskquit

* Input capacitance, charge over swing with a light load
tran 1p 11n 0 5p
let supply = v(sup)[0]
let half = supply / 2
set half = $&half
meas tran charge_rise integ i(vin) from=0.5n to=5.5n
meas tran charge_fall integ i(vin) from=5.5n to=11n
let fanout4 = 4 * (charge_fall - charge_rise) / (2 * supply)
set fanout4 = $&fanout4

* Delays with four input capacitances
alterparam cl=$fanout4
reset
tran 1p 11n 0 5p
meas tran rise trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
meas tran fall trig v(in) val=$half fall=1 targ v(out) val=$half fall=1
let load_ff = $fanout4 * 1e15
let rise_ps = rise * 1e12
let fall_ps = fall * 1e12
echo "clkbuf_8_fanout4_load_ff = $&load_ff"
echo "clkbuf_8_fanout4_rise_ps = $&rise_ps"
echo "clkbuf_8_fanout4_fall_ps = $&fall_ps"

* Delays with 0.02 pF
alterparam cl=0.02p
reset
tran 1p 11n 0 5p
meas tran rise trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
meas tran fall trig v(in) val=$half fall=1 targ v(out) val=$half fall=1
let rise_ps = rise * 1e12
let fall_ps = fall * 1e12
echo "clkbuf_8_fixed_rise_ps = $&rise_ps"
echo "clkbuf_8_fixed_fall_ps = $&fall_ps"
.endc
.end

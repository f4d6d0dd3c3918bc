* Clock drivers' rise and fall delays at 0.05 ns input slew
.param ramp=0.08333n cl_buf=0.0005p cl_diff=0.0005p cl_buf4=0.0005p cl_buf16=0.0005p
vsup sup 0 {vdd}
vin_buf in_buf 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 6n {vdd} {6n+ramp} 0)
vin_diff in_diff 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 6n {vdd} {6n+ramp} 0)
vin_buf4 in_buf4 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 6n {vdd} {6n+ramp} 0)
vin_buf16 in_buf16 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 6n {vdd} {6n+ramp} 0)
xbuf in_buf 0 0 sup sup out_buf burnish__clkbuf_8
cbuf out_buf 0 {cl_buf}
xdiff in_diff 0 0 sup sup clk clkn burnish__clkdiff_4
cdiff_clk clk 0 {cl_diff}
cdiff_clkn clkn 0 {cl_diff}
xbuf4 in_buf4 0 0 sup sup out_buf4 burnish__clkbuf_4
cbuf4 out_buf4 0 {cl_buf4}
xbuf16 in_buf16 0 0 sup sup out_buf16 burnish__clkbuf_16
cbuf16 out_buf16 0 {cl_buf16}

.control
set noaskquit

* Input capacitances, charge over swing with light loads
tran 1p 11n 0 5p
let supply = v(sup)[0]
let half = supply / 2
set half = $&half
meas tran buf_charge_rise integ i(vin_buf) from=0.5n to=5.5n
meas tran buf_charge_fall integ i(vin_buf) from=5.5n to=11n
meas tran diff_charge_rise integ i(vin_diff) from=0.5n to=5.5n
meas tran diff_charge_fall integ i(vin_diff) from=5.5n to=11n
meas tran buf4_charge_rise integ i(vin_buf4) from=0.5n to=5.5n
meas tran buf4_charge_fall integ i(vin_buf4) from=5.5n to=11n
meas tran buf16_charge_rise integ i(vin_buf16) from=0.5n to=5.5n
meas tran buf16_charge_fall integ i(vin_buf16) from=5.5n to=11n
let buf_fanout4 = 4 * (buf_charge_fall - buf_charge_rise) / (2 * supply)
let diff_fanout4 = 4 * (diff_charge_fall - diff_charge_rise) / (2 * supply)
let buf4_fanout4 = 4 * (buf4_charge_fall - buf4_charge_rise) / (2 * supply)
let buf16_fanout4 = 4 * (buf16_charge_fall - buf16_charge_rise) / (2 * supply)
set buf_fanout4 = $&buf_fanout4
set diff_fanout4 = $&diff_fanout4
set buf4_fanout4 = $&buf4_fanout4
set buf16_fanout4 = $&buf16_fanout4

* Delays with four input capacitances
alterparam cl_buf=$buf_fanout4
alterparam cl_diff=$diff_fanout4
alterparam cl_buf4=$buf4_fanout4
alterparam cl_buf16=$buf16_fanout4
reset
tran 1p 11n 0 5p
meas tran buf_rise trig v(in_buf) val=$half rise=1 targ v(out_buf) val=$half rise=1
meas tran buf_fall trig v(in_buf) val=$half fall=1 targ v(out_buf) val=$half fall=1
meas tran clk_rise trig v(in_diff) val=$half rise=1 targ v(clk) val=$half rise=1
meas tran clk_fall trig v(in_diff) val=$half fall=1 targ v(clk) val=$half fall=1
meas tran clkn_rise trig v(in_diff) val=$half fall=1 targ v(clkn) val=$half rise=1
meas tran clkn_fall trig v(in_diff) val=$half rise=1 targ v(clkn) val=$half fall=1
meas tran buf4_rise trig v(in_buf4) val=$half rise=1 targ v(out_buf4) val=$half rise=1
meas tran buf4_fall trig v(in_buf4) val=$half fall=1 targ v(out_buf4) val=$half fall=1
meas tran buf16_rise trig v(in_buf16) val=$half rise=1 targ v(out_buf16) val=$half rise=1
meas tran buf16_fall trig v(in_buf16) val=$half fall=1 targ v(out_buf16) val=$half fall=1
let buf_rise_ps = buf_rise * 1e12
let buf_fall_ps = buf_fall * 1e12
let clk_rise_ps = clk_rise * 1e12
let clk_fall_ps = clk_fall * 1e12
let clkn_rise_ps = clkn_rise * 1e12
let clkn_fall_ps = clkn_fall * 1e12
let buf4_rise_ps = buf4_rise * 1e12
let buf4_fall_ps = buf4_fall * 1e12
let buf16_rise_ps = buf16_rise * 1e12
let buf16_fall_ps = buf16_fall * 1e12
echo "clkbuf_8_fanout4_rise_ps = $&buf_rise_ps"
echo "clkbuf_8_fanout4_fall_ps = $&buf_fall_ps"
echo "clkdiff_4_clk_fanout4_rise_ps = $&clk_rise_ps"
echo "clkdiff_4_clk_fanout4_fall_ps = $&clk_fall_ps"
echo "clkdiff_4_clkn_fanout4_rise_ps = $&clkn_rise_ps"
echo "clkdiff_4_clkn_fanout4_fall_ps = $&clkn_fall_ps"
echo "clkbuf_4_fanout4_rise_ps = $&buf4_rise_ps"
echo "clkbuf_4_fanout4_fall_ps = $&buf4_fall_ps"
echo "clkbuf_16_fanout4_rise_ps = $&buf16_rise_ps"
echo "clkbuf_16_fanout4_fall_ps = $&buf16_fall_ps"

* Delays with 0.02 pF
alterparam cl_buf=0.02p
alterparam cl_diff=0.02p
alterparam cl_buf4=0.02p
alterparam cl_buf16=0.02p
reset
tran 1p 11n 0 5p
meas tran buf_rise trig v(in_buf) val=$half rise=1 targ v(out_buf) val=$half rise=1
meas tran buf_fall trig v(in_buf) val=$half fall=1 targ v(out_buf) val=$half fall=1
meas tran clk_rise trig v(in_diff) val=$half rise=1 targ v(clk) val=$half rise=1
meas tran clk_fall trig v(in_diff) val=$half fall=1 targ v(clk) val=$half fall=1
meas tran clkn_rise trig v(in_diff) val=$half fall=1 targ v(clkn) val=$half rise=1
meas tran clkn_fall trig v(in_diff) val=$half rise=1 targ v(clkn) val=$half fall=1
meas tran buf4_rise trig v(in_buf4) val=$half rise=1 targ v(out_buf4) val=$half rise=1
meas tran buf4_fall trig v(in_buf4) val=$half fall=1 targ v(out_buf4) val=$half fall=1
meas tran buf16_rise trig v(in_buf16) val=$half rise=1 targ v(out_buf16) val=$half rise=1
meas tran buf16_fall trig v(in_buf16) val=$half fall=1 targ v(out_buf16) val=$half fall=1
let buf_rise_ps = buf_rise * 1e12
let buf_fall_ps = buf_fall * 1e12
let clk_rise_ps = clk_rise * 1e12
let clk_fall_ps = clk_fall * 1e12
let clkn_rise_ps = clkn_rise * 1e12
let clkn_fall_ps = clkn_fall * 1e12
let buf4_rise_ps = buf4_rise * 1e12
let buf4_fall_ps = buf4_fall * 1e12
let buf16_rise_ps = buf16_rise * 1e12
let buf16_fall_ps = buf16_fall * 1e12
echo "clkbuf_8_fixed_rise_ps = $&buf_rise_ps"
echo "clkbuf_8_fixed_fall_ps = $&buf_fall_ps"
echo "clkdiff_4_clk_fixed_rise_ps = $&clk_rise_ps"
echo "clkdiff_4_clk_fixed_fall_ps = $&clk_fall_ps"
echo "clkdiff_4_clkn_fixed_rise_ps = $&clkn_rise_ps"
echo "clkdiff_4_clkn_fixed_fall_ps = $&clkn_fall_ps"
echo "clkbuf_4_fixed_rise_ps = $&buf4_rise_ps"
echo "clkbuf_4_fixed_fall_ps = $&buf4_fall_ps"
echo "clkbuf_16_fixed_rise_ps = $&buf16_rise_ps"
echo "clkbuf_16_fixed_fall_ps = $&buf16_fall_ps"

* Delays of clkbuf_16 with 0.1 pF, a load that suits its drive
alterparam cl_buf16=0.1p
reset
tran 1p 11n 0 5p
meas tran buf16_rise trig v(in_buf16) val=$half rise=1 targ v(out_buf16) val=$half rise=1
meas tran buf16_fall trig v(in_buf16) val=$half fall=1 targ v(out_buf16) val=$half fall=1
let buf16_rise_ps = buf16_rise * 1e12
let buf16_fall_ps = buf16_fall * 1e12
echo "clkbuf_16_heavy_rise_ps = $&buf16_rise_ps"
echo "clkbuf_16_heavy_fall_ps = $&buf16_fall_ps"
.endc
.end

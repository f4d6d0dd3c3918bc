* clkdiff_4 skew: signed t50(CLK_N) - t50(CLK) at a 0.05 ns input edge
.param ramp=0.08333n half={vdd/2}
vsup sup 0 {vdd}
vin a 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)

* Equal loads of 0.01 pF
xequal a 0 0 sup sup clk_equal clkn_equal burnish__clkdiff_4
cequal_clk clk_equal 0 0.01p
cequal_clkn clkn_equal 0 0.01p

* CLK 0.02 pF, CLK_N 0.005 pF
xheavy a 0 0 sup sup clk_heavy clkn_light burnish__clkdiff_4
cheavy_clk clk_heavy 0 0.02p
clight_clkn clkn_light 0 0.005p

* CLK 0.005 pF, CLK_N 0.02 pF
xlight a 0 0 sup sup clk_light clkn_heavy burnish__clkdiff_4
clight_clk clk_light 0 0.005p
cheavy_clkn clkn_heavy 0 0.02p

.tran 0.1p 7n 0 0.1p

* A rising: CLK rises, CLK_N falls
.meas tran clk_up_equal when v(clk_equal)=half rise=1
.meas tran clkn_down_equal when v(clkn_equal)=half fall=1
.meas tran clk_up_heavy when v(clk_heavy)=half rise=1
.meas tran clkn_down_light when v(clkn_light)=half fall=1
.meas tran clk_up_light when v(clk_light)=half rise=1
.meas tran clkn_down_heavy when v(clkn_heavy)=half fall=1

* A falling: CLK falls, CLK_N rises
.meas tran clk_down_equal when v(clk_equal)=half fall=1
.meas tran clkn_up_equal when v(clkn_equal)=half rise=1
.meas tran clk_down_heavy when v(clk_heavy)=half fall=1
.meas tran clkn_up_light when v(clkn_light)=half rise=1
.meas tran clk_down_light when v(clk_light)=half fall=1
.meas tran clkn_up_heavy when v(clkn_heavy)=half rise=1

* Signed skews in ps
.meas tran skew_rise_ps param='(clkn_down_equal - clk_up_equal) * 1e12'
.meas tran skew_fall_ps param='(clkn_up_equal - clk_down_equal) * 1e12'
.meas tran skew_rise_clk20_clkn5_ps param='(clkn_down_light - clk_up_heavy) * 1e12'
.meas tran skew_fall_clk20_clkn5_ps param='(clkn_up_light - clk_down_heavy) * 1e12'
.meas tran skew_rise_clk5_clkn20_ps param='(clkn_down_heavy - clk_up_light) * 1e12'
.meas tran skew_fall_clk5_clkn20_ps param='(clkn_up_heavy - clk_down_light) * 1e12'
.end

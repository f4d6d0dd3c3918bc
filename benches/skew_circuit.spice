* clkdiff_4 skew circuit: three copies at equal and unequal loads
vskew skew_in 0 PWL(0 0 0.1n 0 {0.1n+ramp} {vdd} 0.9n {vdd} {0.9n+ramp} 0)

* Equal loads of 0.01 pF
xequal skew_in 0 0 sup sup clk_equal clkn_equal burnish__clkdiff_4
cequal_clk clk_equal 0 0.01p
cequal_clkn clkn_equal 0 0.01p

* CLK 0.02 pF, CLK_N 0.005 pF
xheavy skew_in 0 0 sup sup clk_heavy clkn_light burnish__clkdiff_4
cheavy_clk clk_heavy 0 0.02p
clight_clkn clkn_light 0 0.005p

* CLK 0.005 pF, CLK_N 0.02 pF
xlight skew_in 0 0 sup sup clk_light clkn_heavy burnish__clkdiff_4
clight_clk clk_light 0 0.005p
cheavy_clkn clkn_heavy 0 0.02p

* clkbuf_8 fan-out circuit: S inputs of 3 to 6 dynamic 2:1 multiplexers
.include $ROOT/benches/dynamic_mux_2.spice

* Precharge with CLK low, then evaluate with CLK high while S rises
vclk clock 0 PWL(0 0 0.1n 0 {0.1n+ramp} {vdd})
vfanout fanout_in 0 PWL(0 0 0.3n 0 {0.3n+ramp} {vdd})

* 3 multiplexers: clkbuf_8 drives S, inv_2 drives S_N, D0 at 0 and D1 at 1
xbuf_n3 fanout_in 0 0 sup sup s_n3 burnish__clkbuf_8
xinv_n3 fanout_in 0 0 sup sup sn_n3 burnish__inv_2
xmux_n3_1 clock 0 sup s_n3 sn_n3 0 0 sup sup y_n3_1 dynamic_mux_2
xmux_n3_2 clock 0 sup s_n3 sn_n3 0 0 sup sup y_n3_2 dynamic_mux_2
xmux_n3_3 clock 0 sup s_n3 sn_n3 0 0 sup sup y_n3_3 dynamic_mux_2

* 4 multiplexers: clkbuf_8 drives S, inv_2 drives S_N, D0 at 0 and D1 at 1
xbuf_n4 fanout_in 0 0 sup sup s_n4 burnish__clkbuf_8
xinv_n4 fanout_in 0 0 sup sup sn_n4 burnish__inv_2
xmux_n4_1 clock 0 sup s_n4 sn_n4 0 0 sup sup y_n4_1 dynamic_mux_2
xmux_n4_2 clock 0 sup s_n4 sn_n4 0 0 sup sup y_n4_2 dynamic_mux_2
xmux_n4_3 clock 0 sup s_n4 sn_n4 0 0 sup sup y_n4_3 dynamic_mux_2
xmux_n4_4 clock 0 sup s_n4 sn_n4 0 0 sup sup y_n4_4 dynamic_mux_2

* 5 multiplexers: clkbuf_8 drives S, inv_2 drives S_N, D0 at 0 and D1 at 1
xbuf_n5 fanout_in 0 0 sup sup s_n5 burnish__clkbuf_8
xinv_n5 fanout_in 0 0 sup sup sn_n5 burnish__inv_2
xmux_n5_1 clock 0 sup s_n5 sn_n5 0 0 sup sup y_n5_1 dynamic_mux_2
xmux_n5_2 clock 0 sup s_n5 sn_n5 0 0 sup sup y_n5_2 dynamic_mux_2
xmux_n5_3 clock 0 sup s_n5 sn_n5 0 0 sup sup y_n5_3 dynamic_mux_2
xmux_n5_4 clock 0 sup s_n5 sn_n5 0 0 sup sup y_n5_4 dynamic_mux_2
xmux_n5_5 clock 0 sup s_n5 sn_n5 0 0 sup sup y_n5_5 dynamic_mux_2

* 6 multiplexers: clkbuf_8 drives S, inv_2 drives S_N, D0 at 0 and D1 at 1
xbuf_n6 fanout_in 0 0 sup sup s_n6 burnish__clkbuf_8
xinv_n6 fanout_in 0 0 sup sup sn_n6 burnish__inv_2
xmux_n6_1 clock 0 sup s_n6 sn_n6 0 0 sup sup y_n6_1 dynamic_mux_2
xmux_n6_2 clock 0 sup s_n6 sn_n6 0 0 sup sup y_n6_2 dynamic_mux_2
xmux_n6_3 clock 0 sup s_n6 sn_n6 0 0 sup sup y_n6_3 dynamic_mux_2
xmux_n6_4 clock 0 sup s_n6 sn_n6 0 0 sup sup y_n6_4 dynamic_mux_2
xmux_n6_5 clock 0 sup s_n6 sn_n6 0 0 sup sup y_n6_5 dynamic_mux_2
xmux_n6_6 clock 0 sup s_n6 sn_n6 0 0 sup sup y_n6_6 dynamic_mux_2

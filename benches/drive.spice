* clkdiff_4 output drive against sky130_fd_sc_hd__clkbuf_4, each output held at the far rail
vsup sup 0 {vdd}
vhigh high 0 {vdd}

* Pull-up: input high for CLK and the kit buffer, low for CLK_N, output held at 0 V
xup_clk high 0 0 sup sup clk_up clkn_idle_up burnish__clkdiff_4
vclk_up clk_up 0 0
xup_clkn 0 0 0 sup sup clk_idle_up clkn_up burnish__clkdiff_4
vclkn_up clkn_up 0 0
xup_kit high 0 0 sup sup kit_up sky130_fd_sc_hd__clkbuf_4
vkit_up kit_up 0 0

* Pull-down: the opposite inputs, output held at the supply
xdown_clk 0 0 0 sup sup clk_down clkn_idle_down burnish__clkdiff_4
vclk_down clk_down 0 {vdd}
xdown_clkn high 0 0 sup sup clk_idle_down clkn_down burnish__clkdiff_4
vclkn_down clkn_down 0 {vdd}
xdown_kit 0 0 0 sup sup kit_down sky130_fd_sc_hd__clkbuf_4
vkit_down kit_down 0 {vdd}

.control
op
let clk_pull_up_ua = i(vclk_up) * 1e6
let clkn_pull_up_ua = i(vclkn_up) * 1e6
let kit_pull_up_ua = i(vkit_up) * 1e6
let clk_pull_down_ua = -i(vclk_down) * 1e6
let clkn_pull_down_ua = -i(vclkn_down) * 1e6
let kit_pull_down_ua = -i(vkit_down) * 1e6
let clk_pull_up_ratio = clk_pull_up_ua / kit_pull_up_ua
let clkn_pull_up_ratio = clkn_pull_up_ua / kit_pull_up_ua
let clk_pull_down_ratio = clk_pull_down_ua / kit_pull_down_ua
let clkn_pull_down_ratio = clkn_pull_down_ua / kit_pull_down_ua
echo "clk_pull_up_ua = $&clk_pull_up_ua"
echo "clkn_pull_up_ua = $&clkn_pull_up_ua"
echo "kit_pull_up_ua = $&kit_pull_up_ua"
echo "clk_pull_down_ua = $&clk_pull_down_ua"
echo "clkn_pull_down_ua = $&clkn_pull_down_ua"
echo "kit_pull_down_ua = $&kit_pull_down_ua"
echo "clk_pull_up_ratio = $&clk_pull_up_ratio"
echo "clkn_pull_up_ratio = $&clkn_pull_up_ratio"
echo "clk_pull_down_ratio = $&clk_pull_down_ratio"
echo "clkn_pull_down_ratio = $&clkn_pull_down_ratio"
.endc
.end

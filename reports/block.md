# Routed block burnish_csa16

Written by block/figures.tcl from the routed block's 6_final.odb, 6_final.sdc and
6_final.spef at tt, read by block/timing.tcl in OpenROAD.

| figure | value |
|---|---|
| period | 5.50 ns |
| worst setup slack | 0.118 ns |
| worst hold slack | 0.905 ns |
| core | 82.34 x 78.88 um |
| cell area | 3246.9 um2 |
| utilisation | 50.0% |

Clock arrivals run from the rising edge of each clock at the clock port,
through the clock driver, clkdiff_4 and the tree, to the clock pins of the flip-flops.

| tree | sinks | earliest (ns) | latest (ns) | mean (ns) | skew (ps) |
|---|---|---|---|---|---|
| CLK | 50 | 0.5318 | 0.5358 | 0.5338 | 4.0 |
| CLK_N | 39 | 0.5082 | 0.5126 | 0.5107 | 4.3 |

The mean arrival of CLK_N is 23.1 ps before that of CLK.

| cell | instances |
|---|---|
| burnish__buf_2 | 33 |
| burnish__buf_4 | 16 |
| burnish__buf_8 | 1 |
| burnish__clkbuf_16 | 2 |
| burnish__clkbuf_4 | 2 |
| burnish__clkbuf_8 | 11 |
| burnish__clkdiff_4 | 1 |
| burnish__inv_2 | 4 |
| burnish__inv_4 | 1 |
| burnish__inv_8 | 1 |
| kit logic cells | 148 |
| kit tap and fill cells | 641 |

Each of the 141 signal pins of the library's cells has an access point in the detailed router.

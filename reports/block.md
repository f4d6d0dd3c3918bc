# Routed block burnish_csa16

Written by block/figures.tcl from the routed block's 6_final.odb, 6_final.sdc and
6_final.spef at tt, read by block/timing.tcl in OpenROAD.

| figure | value |
|---|---|
| period | 5.50 ns |
| worst setup slack | 0.115 ns |
| worst hold slack | 0.949 ns |
| core | 81.88 x 78.88 um |
| cell area | 3218.1 um2 |
| utilisation | 49.8% |

Clock arrivals run from the rising edge of each clock at the clock port,
through clkdiff_4 and the tree, to the clock pins of the flip-flops.

| tree | sinks | earliest (ns) | latest (ns) | mean (ns) | skew (ps) |
|---|---|---|---|---|---|
| CLK | 50 | 0.3295 | 0.3333 | 0.3313 | 3.8 |
| CLK_N | 39 | 0.3329 | 0.3375 | 0.3361 | 4.6 |

The mean arrival of CLK_N is 4.7 ps after that of CLK.

| cell | instances |
|---|---|
| burnish__buf_2 | 33 |
| burnish__buf_4 | 16 |
| burnish__buf_8 | 1 |
| burnish__clkbuf_8 | 12 |
| burnish__clkdiff_4 | 1 |
| burnish__inv_2 | 5 |
| burnish__inv_4 | 4 |
| burnish__inv_8 | 1 |
| kit logic cells | 148 |
| kit tap and fill cells | 650 |

Each of the 141 signal pins of the library's cells has an access point in the detailed router.

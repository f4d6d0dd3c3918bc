# Pin access of the burnish cells

Written by qa/access_report.tcl from the counts of qa/access.tcl (on-track points of the LEF) and
qa/pinaccess.tcl (OpenROAD's pin_access in a placed block, least over the instances of each orientation).

| cell | pin | on-track points | router N | router FN | router FS | router S |
|---|---|---|---|---|---|---|
| burnish__buf_4 | A | 2 | 3 | 3 | 3 | 3 |
| burnish__buf_4 | X | 6 | 8 | 8 | 8 | 8 |
| burnish__clkbuf_8 | A | 1 | 11 | 11 | 11 | 11 |
| burnish__clkbuf_8 | X | 1 | 11 | 11 | 11 | 11 |
| burnish__clkdiff_4 | A | 1 | 17 | 17 | 17 | 17 |
| burnish__clkdiff_4 | CLK | 1 | 4 | 4 | 4 | 4 |
| burnish__clkdiff_4 | CLK_N | 2 | 8 | 8 | 8 | 8 |
| burnish__inv_2 | A | 2 | 3 | 3 | 3 | 3 |
| burnish__inv_2 | Y | 2 | 7 | 7 | 7 | 7 |

# Pin access of the burnish cells

Written by qa/access_report.tcl from the counts of qa/access.tcl (on-track points of the LEF) and
qa/pinaccess.tcl (OpenROAD's pin_access in a placed block, least over the instances of each orientation).
Every pin but the supply and well pins is counted.

| cell | pin | use | on-track points | router N | router FN | router FS | router S |
|---|---|---|---|---|---|---|---|
| burnish__buf_2 | A | SIGNAL | 2 | 3 | 3 | 3 | 3 |
| burnish__buf_2 | X | SIGNAL | 6 | 8 | 8 | 8 | 8 |
| burnish__buf_4 | A | SIGNAL | 2 | 3 | 3 | 3 | 3 |
| burnish__buf_4 | X | SIGNAL | 6 | 8 | 8 | 8 | 8 |
| burnish__buf_8 | A | SIGNAL | 3 | 3 | 3 | 3 | 3 |
| burnish__buf_8 | X | SIGNAL | 15 | 11 | 11 | 11 | 11 |
| burnish__clkbuf_16 | A | SIGNAL | 3 | 3 | 3 | 3 | 3 |
| burnish__clkbuf_16 | X | SIGNAL | 13 | 19 | 19 | 19 | 19 |
| burnish__clkbuf_4 | A | SIGNAL | 2 | 3 | 3 | 3 | 3 |
| burnish__clkbuf_4 | X | SIGNAL | 3 | 9 | 9 | 9 | 9 |
| burnish__clkbuf_8 | A | SIGNAL | 3 | 3 | 3 | 3 | 3 |
| burnish__clkbuf_8 | X | SIGNAL | 5 | 10 | 10 | 10 | 10 |
| burnish__clkdiff_4 | A | SIGNAL | 2 | 22 | 22 | 22 | 22 |
| burnish__clkdiff_4 | CLK | SIGNAL | 2 | 8 | 8 | 8 | 8 |
| burnish__clkdiff_4 | CLK_N | SIGNAL | 4 | 6 | 6 | 6 | 6 |
| burnish__inv_2 | A | SIGNAL | 2 | 3 | 3 | 3 | 3 |
| burnish__inv_2 | Y | SIGNAL | 2 | 7 | 7 | 7 | 7 |
| burnish__inv_4 | A | SIGNAL | 2 | 3 | 3 | 3 | 3 |
| burnish__inv_4 | Y | SIGNAL | 3 | 3 | 3 | 3 | 3 |
| burnish__inv_8 | A | SIGNAL | 5 | 14 | 14 | 14 | 14 |
| burnish__inv_8 | Y | SIGNAL | 12 | 13 | 13 | 13 | 13 |

## Pins whose li1 overlaps li1 OBS

Every pin of the 10 macros that the on-track check reads is compared, supply and well pins among them.
A pin's li1 rectangle that shares area with an li1 OBS rectangle of its macro is a short as the LEF
describes it. 0 pins of 0 macros overlap.

| cell | pin | overlap (um) |
|---|---|---|
| none | | |

## Pins below the design target

The target is 2 or more on-track points and 2 or more router points in every orientation.

None.

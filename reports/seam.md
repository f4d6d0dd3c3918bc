# Seam continuity of the burnish cells

Written by qa/seam.tcl (make seam) from the built GDS, with its own rules and the kit's
sky130A.lydrc (front-end rules on) and sky130A_mr.drc on every arrangement.

| cell | arrangements | own findings | deck findings | smallest lvtn to kit hvtp (um) | limit (um) |
|---|---|---|---|---|---|
| burnish__inv_2 | 33 | 0 | 0 | 0.423 | 0.38 |
| burnish__buf_4 | 37 | 0 | 0 | 0.382 | 0.38 |
| burnish__clkbuf_8 | 39 | 0 | 0 | 0.472 | 0.38 |
| burnish__clkdiff_4 | 39 | 0 | 0 | 0.401 | 0.38 |
| burnish__inv_4 | 37 | 0 | 0 | 0.441 | 0.38 |
| burnish__inv_8 | 39 | 0 | 0 | 0.380 | 0.38 |
| burnish__buf_2 | 37 | 0 | 0 | 0.382 | 0.38 |
| burnish__buf_8 | 39 | 0 | 0 | 0.382 | 0.38 |
| burnish__clkbuf_4 | 37 | 0 | 0 | 0.472 | 0.38 |
| burnish__clkbuf_16 | 39 | 0 | 0 | 0.382 | 0.38 |

The arrangements hold 2129 side seams and rail crossings of these cells.
No rule and no deck found anything.

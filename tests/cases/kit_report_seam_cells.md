# Seam continuity of sky130_fd_sc_hd

Written by qa/seam.tcl (make seam) on 3 kit cells in 1 batches, with the
same rows, rules and decks as the burnish cells. Kit findings carry no pass mark.

| arrangements | side seams and rail crossings | findings |
|---|---|---|
| 99 | 420 | 19 |

| rule | findings |
|---|---|
| own hvtp | 8 |
| own psdm | 6 |
| sky130A.lydrc m5.2 | 2 |
| sky130A.lydrc via4.2 | 1 |
| sky130A_mr.drc m5.2 | 2 |

| cell | arrangements | own findings | deck findings |
|---|---|---|---|
| sky130_fd_sc_hd__buf_4 | 33 | 8 | 0 |
| sky130_fd_sc_hd__inv_2 | 33 | 6 | 5 |

2 cells have no finding:

sky130_fd_sc_hd__clkbuf_8

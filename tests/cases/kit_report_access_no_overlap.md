# Pin access of sky130_fd_sc_hd

Written by qa/access_report.tcl (make pinaccess) from qa/access.tcl and qa/pinaccess.tcl on 3 kit
macros. Kit results carry no pass mark.

Every pin but the supply and well pins is counted, clock pins among them.

| check | pins checked | pins without access | clock pins checked | clock pins without access |
|---|---|---|---|---|
| on-track points of the LEF | 7 | 3 | 1 | 1 |
| OpenROAD pin_access, every orientation | 7 | 1 | 1 | 0 |

## Pins where the checks disagree

A pin is router only when it has no on-track point yet OpenROAD finds access in every orientation,
and grid only when it has an on-track point yet OpenROAD finds none in some orientation.

| cell | pin | on-track points | least router points | verdict |
|---|---|---|---|---|
| sky130_fd_sc_hd__buf_4 | A | 0 | 5 | router only |
| sky130_fd_sc_hd__inv_2 | Y | 0 | 4 | router only |
| sky130_fd_sc_hd__dlclkp_1 | GATE | 2 | 0 | grid only |

## Macros that only the on-track check reads

These macros have counted pins but are not 2.72 um high, so the placed block holds none of them.

sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4

## Clock pins with no on-track point

sky130_fd_sc_hd__dlclkp_1 CLK

## Pins with no on-track point

sky130_fd_sc_hd__buf_4 A, sky130_fd_sc_hd__inv_2 Y, sky130_fd_sc_hd__dlclkp_1 CLK

## Pins with no OpenROAD access point

sky130_fd_sc_hd__dlclkp_1 GATE (FN, S)

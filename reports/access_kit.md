# Pin access of sky130_fd_sc_hd

Written by qa/access_report.tcl (make kit-report) from qa/access.tcl and qa/pinaccess.tcl on 411 kit
macros. Kit results carry no pass mark.

Every pin but the supply and well pins is counted, clock pins among them.

| check | pins checked | pins without access | clock pins checked | clock pins without access |
|---|---|---|---|---|
| on-track points of the LEF | 1751 | 207 | 69 | 4 |
| OpenROAD pin_access, every orientation | 1751 | 0 | 69 | 0 |

## Pins where the checks disagree

A pin is router only when it has no on-track point yet OpenROAD finds access in every orientation,
and grid only when it has an on-track point yet OpenROAD finds none in some orientation.

| cell | pin | on-track points | least router points | verdict |
|---|---|---|---|---|
| sky130_fd_sc_hd__a211o_2 | B1 | 0 | 5 | router only |
| sky130_fd_sc_hd__a211oi_4 | B1 | 0 | 7 | router only |
| sky130_fd_sc_hd__a21bo_2 | B1_N | 0 | 6 | router only |
| sky130_fd_sc_hd__a21bo_4 | A2 | 0 | 4 | router only |
| sky130_fd_sc_hd__a21boi_2 | A2 | 0 | 4 | router only |
| sky130_fd_sc_hd__a221o_1 | A2 | 0 | 4 | router only |
| sky130_fd_sc_hd__a221o_1 | B2 | 0 | 4 | router only |
| sky130_fd_sc_hd__a221o_2 | A2 | 0 | 4 | router only |
| sky130_fd_sc_hd__a221o_2 | B2 | 0 | 4 | router only |
| sky130_fd_sc_hd__a221oi_1 | A2 | 0 | 14 | router only |
| sky130_fd_sc_hd__a221oi_1 | B2 | 0 | 5 | router only |
| sky130_fd_sc_hd__a222oi_1 | A1 | 0 | 16 | router only |
| sky130_fd_sc_hd__a222oi_1 | A2 | 0 | 10 | router only |
| sky130_fd_sc_hd__a222oi_1 | B1 | 0 | 16 | router only |
| sky130_fd_sc_hd__a222oi_1 | B2 | 0 | 10 | router only |
| sky130_fd_sc_hd__a222oi_1 | C2 | 0 | 4 | router only |
| sky130_fd_sc_hd__a22o_2 | A2 | 0 | 4 | router only |
| sky130_fd_sc_hd__a22oi_1 | A2 | 0 | 12 | router only |
| sky130_fd_sc_hd__a2bb2o_2 | A1_N | 0 | 4 | router only |
| sky130_fd_sc_hd__a2bb2o_2 | A2_N | 0 | 10 | router only |
| sky130_fd_sc_hd__a2bb2o_2 | B1 | 0 | 3 | router only |
| sky130_fd_sc_hd__a2bb2o_2 | B2 | 0 | 3 | router only |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N | 0 | 4 | router only |
| sky130_fd_sc_hd__a2bb2oi_1 | B1 | 0 | 8 | router only |
| sky130_fd_sc_hd__a2bb2oi_1 | B2 | 0 | 4 | router only |
| sky130_fd_sc_hd__a311o_4 | X | 0 | 3 | router only |
| sky130_fd_sc_hd__a31o_2 | A2 | 0 | 7 | router only |
| sky130_fd_sc_hd__a31oi_1 | A1 | 0 | 4 | router only |
| sky130_fd_sc_hd__a31oi_1 | A2 | 0 | 3 | router only |
| sky130_fd_sc_hd__a32o_1 | A1 | 0 | 8 | router only |
| sky130_fd_sc_hd__a32o_1 | A2 | 0 | 8 | router only |
| sky130_fd_sc_hd__a32o_1 | A3 | 0 | 14 | router only |
| sky130_fd_sc_hd__a32o_1 | B1 | 0 | 4 | router only |
| sky130_fd_sc_hd__a32o_1 | B2 | 0 | 3 | router only |
| sky130_fd_sc_hd__a32o_2 | B1 | 0 | 4 | router only |
| sky130_fd_sc_hd__a32o_2 | B2 | 0 | 4 | router only |
| sky130_fd_sc_hd__a41o_1 | A1 | 0 | 3 | router only |
| sky130_fd_sc_hd__a41o_2 | A4 | 0 | 4 | router only |
| sky130_fd_sc_hd__a41o_4 | X | 0 | 3 | router only |
| sky130_fd_sc_hd__and2b_2 | A_N | 0 | 3 | router only |
| sky130_fd_sc_hd__and2b_4 | B | 0 | 4 | router only |
| sky130_fd_sc_hd__and3_1 | C | 0 | 8 | router only |
| sky130_fd_sc_hd__and3b_2 | C | 0 | 4 | router only |
| sky130_fd_sc_hd__and4_2 | X | 0 | 6 | router only |
| sky130_fd_sc_hd__and4b_1 | C | 0 | 4 | router only |
| sky130_fd_sc_hd__and4b_1 | D | 0 | 3 | router only |
| sky130_fd_sc_hd__and4bb_2 | A_N | 0 | 9 | router only |
| sky130_fd_sc_hd__and4bb_2 | C | 0 | 3 | router only |
| sky130_fd_sc_hd__clkinv_16 | A | 0 | 19 | router only |
| sky130_fd_sc_hd__dfbbn_1 | SET_B | 0 | 8 | router only |
| sky130_fd_sc_hd__dfbbn_2 | SET_B | 0 | 8 | router only |
| sky130_fd_sc_hd__dfbbn_2 | Q | 0 | 10 | router only |
| sky130_fd_sc_hd__dfbbp_1 | SET_B | 0 | 8 | router only |
| sky130_fd_sc_hd__dfrbp_1 | RESET_B | 0 | 7 | router only |
| sky130_fd_sc_hd__dfrbp_1 | Q | 0 | 4 | router only |
| sky130_fd_sc_hd__dfrbp_2 | RESET_B | 0 | 7 | router only |
| sky130_fd_sc_hd__dfrbp_2 | Q | 0 | 5 | router only |
| sky130_fd_sc_hd__dfrbp_2 | Q_N | 0 | 12 | router only |
| sky130_fd_sc_hd__dfrtn_1 | RESET_B | 0 | 7 | router only |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | 0 | 7 | router only |
| sky130_fd_sc_hd__dfrtp_2 | RESET_B | 0 | 7 | router only |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | 0 | 7 | router only |
| sky130_fd_sc_hd__dfsbp_1 | SET_B | 0 | 7 | router only |
| sky130_fd_sc_hd__dfsbp_1 | Q | 0 | 3 | router only |
| sky130_fd_sc_hd__dfsbp_2 | SET_B | 0 | 7 | router only |
| sky130_fd_sc_hd__dfstp_1 | SET_B | 0 | 6 | router only |
| sky130_fd_sc_hd__dfstp_1 | Q | 0 | 6 | router only |
| sky130_fd_sc_hd__dfstp_2 | SET_B | 0 | 7 | router only |
| sky130_fd_sc_hd__dfstp_4 | SET_B | 0 | 7 | router only |
| sky130_fd_sc_hd__dfxbp_1 | D | 0 | 5 | router only |
| sky130_fd_sc_hd__dfxbp_2 | D | 0 | 5 | router only |
| sky130_fd_sc_hd__dfxtp_1 | D | 0 | 5 | router only |
| sky130_fd_sc_hd__dfxtp_2 | D | 0 | 5 | router only |
| sky130_fd_sc_hd__dlclkp_1 | CLK | 0 | 12 | router only |
| sky130_fd_sc_hd__dlclkp_2 | CLK | 0 | 12 | router only |
| sky130_fd_sc_hd__dlclkp_4 | CLK | 0 | 12 | router only |
| sky130_fd_sc_hd__dlclkp_4 | GATE | 0 | 3 | router only |
| sky130_fd_sc_hd__dlxbp_1 | D | 0 | 7 | router only |
| sky130_fd_sc_hd__edfxbp_1 | D | 0 | 7 | router only |
| sky130_fd_sc_hd__edfxbp_1 | DE | 0 | 4 | router only |
| sky130_fd_sc_hd__edfxbp_1 | Q | 0 | 7 | router only |
| sky130_fd_sc_hd__edfxbp_1 | Q_N | 0 | 3 | router only |
| sky130_fd_sc_hd__edfxtp_1 | D | 0 | 7 | router only |
| sky130_fd_sc_hd__edfxtp_1 | DE | 0 | 4 | router only |
| sky130_fd_sc_hd__edfxtp_1 | Q | 0 | 6 | router only |
| sky130_fd_sc_hd__fa_1 | A | 0 | 8 | router only |
| sky130_fd_sc_hd__fa_1 | B | 0 | 10 | router only |
| sky130_fd_sc_hd__fa_2 | A | 0 | 7 | router only |
| sky130_fd_sc_hd__fa_2 | B | 0 | 11 | router only |
| sky130_fd_sc_hd__fa_2 | CIN | 0 | 3 | router only |
| sky130_fd_sc_hd__fa_4 | A | 0 | 7 | router only |
| sky130_fd_sc_hd__fa_4 | B | 0 | 11 | router only |
| sky130_fd_sc_hd__fa_4 | CIN | 0 | 3 | router only |
| sky130_fd_sc_hd__fah_1 | B | 0 | 6 | router only |
| sky130_fd_sc_hd__fahcin_1 | B | 0 | 6 | router only |
| sky130_fd_sc_hd__fahcin_1 | COUT | 0 | 8 | router only |
| sky130_fd_sc_hd__fahcon_1 | B | 0 | 6 | router only |
| sky130_fd_sc_hd__fahcon_1 | COUT_N | 0 | 8 | router only |
| sky130_fd_sc_hd__inv_1 | A | 0 | 16 | router only |
| sky130_fd_sc_hd__inv_1 | Y | 0 | 6 | router only |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | A | 0 | 19 | router only |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0 | 4 | router only |
| sky130_fd_sc_hd__macro_sparecell | LO | 0 | 8 | router only |
| sky130_fd_sc_hd__maj3_1 | A | 0 | 4 | router only |
| sky130_fd_sc_hd__mux2_1 | A0 | 0 | 3 | router only |
| sky130_fd_sc_hd__mux2_8 | A1 | 0 | 7 | router only |
| sky130_fd_sc_hd__mux2_8 | S | 0 | 9 | router only |
| sky130_fd_sc_hd__mux2i_2 | A1 | 0 | 4 | router only |
| sky130_fd_sc_hd__mux2i_2 | Y | 0 | 3 | router only |
| sky130_fd_sc_hd__mux4_1 | A1 | 0 | 4 | router only |
| sky130_fd_sc_hd__mux4_1 | A2 | 0 | 4 | router only |
| sky130_fd_sc_hd__mux4_1 | A3 | 0 | 4 | router only |
| sky130_fd_sc_hd__mux4_2 | S0 | 0 | 14 | router only |
| sky130_fd_sc_hd__mux4_4 | A1 | 0 | 4 | router only |
| sky130_fd_sc_hd__mux4_4 | S0 | 0 | 14 | router only |
| sky130_fd_sc_hd__nand2b_1 | B | 0 | 4 | router only |
| sky130_fd_sc_hd__nand4bb_1 | A_N | 0 | 3 | router only |
| sky130_fd_sc_hd__nand4bb_2 | A_N | 0 | 6 | router only |
| sky130_fd_sc_hd__o2111a_2 | C1 | 0 | 6 | router only |
| sky130_fd_sc_hd__o211a_2 | A1 | 0 | 12 | router only |
| sky130_fd_sc_hd__o211a_2 | A2 | 0 | 14 | router only |
| sky130_fd_sc_hd__o211a_4 | A1 | 0 | 6 | router only |
| sky130_fd_sc_hd__o21a_2 | A2 | 0 | 3 | router only |
| sky130_fd_sc_hd__o21ai_1 | A1 | 0 | 14 | router only |
| sky130_fd_sc_hd__o221a_1 | A2 | 0 | 3 | router only |
| sky130_fd_sc_hd__o221a_2 | B1 | 0 | 9 | router only |
| sky130_fd_sc_hd__o22a_1 | B2 | 0 | 5 | router only |
| sky130_fd_sc_hd__o2bb2a_1 | A1_N | 0 | 4 | router only |
| sky130_fd_sc_hd__o2bb2a_1 | A2_N | 0 | 7 | router only |
| sky130_fd_sc_hd__o2bb2a_2 | A1_N | 0 | 4 | router only |
| sky130_fd_sc_hd__o2bb2a_2 | B2 | 0 | 3 | router only |
| sky130_fd_sc_hd__o31ai_1 | A2 | 0 | 4 | router only |
| sky130_fd_sc_hd__o32a_2 | B2 | 0 | 9 | router only |
| sky130_fd_sc_hd__o32a_4 | B1 | 0 | 3 | router only |
| sky130_fd_sc_hd__o32a_4 | B2 | 0 | 4 | router only |
| sky130_fd_sc_hd__o41ai_1 | A2 | 0 | 9 | router only |
| sky130_fd_sc_hd__or2_2 | B | 0 | 9 | router only |
| sky130_fd_sc_hd__or4_4 | C | 0 | 8 | router only |
| sky130_fd_sc_hd__probe_p_8 | X | 0 | 14 | router only |
| sky130_fd_sc_hd__probec_p_8 | X | 0 | 22 | router only |
| sky130_fd_sc_hd__sdfbbn_1 | SET_B | 0 | 8 | router only |
| sky130_fd_sc_hd__sdfbbn_2 | SET_B | 0 | 8 | router only |
| sky130_fd_sc_hd__sdfbbn_2 | Q | 0 | 10 | router only |
| sky130_fd_sc_hd__sdfbbn_2 | Q_N | 0 | 9 | router only |
| sky130_fd_sc_hd__sdfbbp_1 | SET_B | 0 | 8 | router only |
| sky130_fd_sc_hd__sdfrbp_1 | RESET_B | 0 | 7 | router only |
| sky130_fd_sc_hd__sdfrbp_1 | SCD | 0 | 3 | router only |
| sky130_fd_sc_hd__sdfrbp_2 | RESET_B | 0 | 7 | router only |
| sky130_fd_sc_hd__sdfrbp_2 | SCD | 0 | 3 | router only |
| sky130_fd_sc_hd__sdfrtn_1 | RESET_B | 0 | 7 | router only |
| sky130_fd_sc_hd__sdfrtn_1 | SCD | 0 | 3 | router only |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B | 0 | 7 | router only |
| sky130_fd_sc_hd__sdfrtp_1 | SCD | 0 | 3 | router only |
| sky130_fd_sc_hd__sdfrtp_2 | RESET_B | 0 | 7 | router only |
| sky130_fd_sc_hd__sdfrtp_2 | SCD | 0 | 3 | router only |
| sky130_fd_sc_hd__sdfrtp_4 | RESET_B | 0 | 7 | router only |
| sky130_fd_sc_hd__sdfrtp_4 | SCD | 0 | 3 | router only |
| sky130_fd_sc_hd__sdfsbp_1 | SCE | 0 | 5 | router only |
| sky130_fd_sc_hd__sdfsbp_1 | SET_B | 0 | 4 | router only |
| sky130_fd_sc_hd__sdfsbp_2 | SCE | 0 | 5 | router only |
| sky130_fd_sc_hd__sdfsbp_2 | SET_B | 0 | 4 | router only |
| sky130_fd_sc_hd__sdfstp_1 | SCE | 0 | 5 | router only |
| sky130_fd_sc_hd__sdfstp_1 | SET_B | 0 | 4 | router only |
| sky130_fd_sc_hd__sdfstp_2 | SCE | 0 | 5 | router only |
| sky130_fd_sc_hd__sdfstp_2 | SET_B | 0 | 4 | router only |
| sky130_fd_sc_hd__sdfstp_4 | SCE | 0 | 5 | router only |
| sky130_fd_sc_hd__sdfstp_4 | SET_B | 0 | 4 | router only |
| sky130_fd_sc_hd__sdfxbp_1 | SCE | 0 | 3 | router only |
| sky130_fd_sc_hd__sdfxbp_2 | D | 0 | 5 | router only |
| sky130_fd_sc_hd__sdfxbp_2 | SCE | 0 | 3 | router only |
| sky130_fd_sc_hd__sdfxbp_2 | Q_N | 0 | 10 | router only |
| sky130_fd_sc_hd__sdfxtp_1 | D | 0 | 11 | router only |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | 0 | 4 | router only |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | 0 | 3 | router only |
| sky130_fd_sc_hd__sdfxtp_2 | D | 0 | 5 | router only |
| sky130_fd_sc_hd__sdfxtp_2 | SCE | 0 | 3 | router only |
| sky130_fd_sc_hd__sdfxtp_4 | D | 0 | 5 | router only |
| sky130_fd_sc_hd__sdfxtp_4 | SCE | 0 | 3 | router only |
| sky130_fd_sc_hd__sdlclkp_4 | CLK | 0 | 3 | router only |
| sky130_fd_sc_hd__sedfxbp_1 | D | 0 | 7 | router only |
| sky130_fd_sc_hd__sedfxbp_1 | DE | 0 | 4 | router only |
| sky130_fd_sc_hd__sedfxbp_1 | SCD | 0 | 4 | router only |
| sky130_fd_sc_hd__sedfxbp_1 | SCE | 0 | 3 | router only |
| sky130_fd_sc_hd__sedfxbp_1 | Q | 0 | 7 | router only |
| sky130_fd_sc_hd__sedfxbp_1 | Q_N | 0 | 3 | router only |
| sky130_fd_sc_hd__sedfxbp_2 | D | 0 | 7 | router only |
| sky130_fd_sc_hd__sedfxbp_2 | DE | 0 | 4 | router only |
| sky130_fd_sc_hd__sedfxbp_2 | SCD | 0 | 4 | router only |
| sky130_fd_sc_hd__sedfxbp_2 | SCE | 0 | 3 | router only |
| sky130_fd_sc_hd__sedfxbp_2 | Q_N | 0 | 3 | router only |
| sky130_fd_sc_hd__sedfxtp_1 | D | 0 | 7 | router only |
| sky130_fd_sc_hd__sedfxtp_1 | DE | 0 | 4 | router only |
| sky130_fd_sc_hd__sedfxtp_1 | SCD | 0 | 4 | router only |
| sky130_fd_sc_hd__sedfxtp_1 | SCE | 0 | 3 | router only |
| sky130_fd_sc_hd__sedfxtp_1 | Q | 0 | 6 | router only |
| sky130_fd_sc_hd__sedfxtp_2 | D | 0 | 7 | router only |
| sky130_fd_sc_hd__sedfxtp_2 | DE | 0 | 4 | router only |
| sky130_fd_sc_hd__sedfxtp_2 | SCD | 0 | 4 | router only |
| sky130_fd_sc_hd__sedfxtp_2 | SCE | 0 | 3 | router only |
| sky130_fd_sc_hd__sedfxtp_2 | Q | 0 | 6 | router only |
| sky130_fd_sc_hd__sedfxtp_4 | D | 0 | 7 | router only |
| sky130_fd_sc_hd__sedfxtp_4 | DE | 0 | 4 | router only |
| sky130_fd_sc_hd__sedfxtp_4 | SCD | 0 | 4 | router only |
| sky130_fd_sc_hd__sedfxtp_4 | SCE | 0 | 3 | router only |
| sky130_fd_sc_hd__xor2_2 | B | 0 | 7 | router only |
| sky130_fd_sc_hd__xor2_4 | X | 0 | 7 | router only |
| sky130_fd_sc_hd__xor3_4 | A | 0 | 4 | router only |

## Macros that only the on-track check reads

These macros have counted pins but are not 2.72 um high, so the placed block holds none of them.

sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1, sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2, sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4, sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4, sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1, sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2, sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4

## Clock pins with no on-track point

sky130_fd_sc_hd__dlclkp_1 CLK, sky130_fd_sc_hd__dlclkp_2 CLK, sky130_fd_sc_hd__dlclkp_4 CLK, sky130_fd_sc_hd__sdlclkp_4 CLK

## Pins with no on-track point

sky130_fd_sc_hd__a211o_2 B1, sky130_fd_sc_hd__a211oi_4 B1, sky130_fd_sc_hd__a21bo_2 B1_N, sky130_fd_sc_hd__a21bo_4 A2, sky130_fd_sc_hd__a21boi_2 A2, sky130_fd_sc_hd__a221o_1 A2, sky130_fd_sc_hd__a221o_1 B2, sky130_fd_sc_hd__a221o_2 A2, sky130_fd_sc_hd__a221o_2 B2, sky130_fd_sc_hd__a221oi_1 A2, sky130_fd_sc_hd__a221oi_1 B2, sky130_fd_sc_hd__a222oi_1 A1, sky130_fd_sc_hd__a222oi_1 A2, sky130_fd_sc_hd__a222oi_1 B1, sky130_fd_sc_hd__a222oi_1 B2, sky130_fd_sc_hd__a222oi_1 C2, sky130_fd_sc_hd__a22o_2 A2, sky130_fd_sc_hd__a22oi_1 A2, sky130_fd_sc_hd__a2bb2o_2 A1_N, sky130_fd_sc_hd__a2bb2o_2 A2_N, sky130_fd_sc_hd__a2bb2o_2 B1, sky130_fd_sc_hd__a2bb2o_2 B2, sky130_fd_sc_hd__a2bb2oi_1 A1_N, sky130_fd_sc_hd__a2bb2oi_1 B1, sky130_fd_sc_hd__a2bb2oi_1 B2, sky130_fd_sc_hd__a311o_4 X, sky130_fd_sc_hd__a31o_2 A2, sky130_fd_sc_hd__a31oi_1 A1, sky130_fd_sc_hd__a31oi_1 A2, sky130_fd_sc_hd__a32o_1 A1, sky130_fd_sc_hd__a32o_1 A2, sky130_fd_sc_hd__a32o_1 A3, sky130_fd_sc_hd__a32o_1 B1, sky130_fd_sc_hd__a32o_1 B2, sky130_fd_sc_hd__a32o_2 B1, sky130_fd_sc_hd__a32o_2 B2, sky130_fd_sc_hd__a41o_1 A1, sky130_fd_sc_hd__a41o_2 A4, sky130_fd_sc_hd__a41o_4 X, sky130_fd_sc_hd__and2b_2 A_N, sky130_fd_sc_hd__and2b_4 B, sky130_fd_sc_hd__and3_1 C, sky130_fd_sc_hd__and3b_2 C, sky130_fd_sc_hd__and4_2 X, sky130_fd_sc_hd__and4b_1 C, sky130_fd_sc_hd__and4b_1 D, sky130_fd_sc_hd__and4bb_2 A_N, sky130_fd_sc_hd__and4bb_2 C, sky130_fd_sc_hd__clkinv_16 A, sky130_fd_sc_hd__dfbbn_1 SET_B, sky130_fd_sc_hd__dfbbn_2 SET_B, sky130_fd_sc_hd__dfbbn_2 Q, sky130_fd_sc_hd__dfbbp_1 SET_B, sky130_fd_sc_hd__dfrbp_1 RESET_B, sky130_fd_sc_hd__dfrbp_1 Q, sky130_fd_sc_hd__dfrbp_2 RESET_B, sky130_fd_sc_hd__dfrbp_2 Q, sky130_fd_sc_hd__dfrbp_2 Q_N, sky130_fd_sc_hd__dfrtn_1 RESET_B, sky130_fd_sc_hd__dfrtp_1 RESET_B, sky130_fd_sc_hd__dfrtp_2 RESET_B, sky130_fd_sc_hd__dfrtp_4 RESET_B, sky130_fd_sc_hd__dfsbp_1 SET_B, sky130_fd_sc_hd__dfsbp_1 Q, sky130_fd_sc_hd__dfsbp_2 SET_B, sky130_fd_sc_hd__dfstp_1 SET_B, sky130_fd_sc_hd__dfstp_1 Q, sky130_fd_sc_hd__dfstp_2 SET_B, sky130_fd_sc_hd__dfstp_4 SET_B, sky130_fd_sc_hd__dfxbp_1 D, sky130_fd_sc_hd__dfxbp_2 D, sky130_fd_sc_hd__dfxtp_1 D, sky130_fd_sc_hd__dfxtp_2 D, sky130_fd_sc_hd__dlclkp_1 CLK, sky130_fd_sc_hd__dlclkp_2 CLK, sky130_fd_sc_hd__dlclkp_4 CLK, sky130_fd_sc_hd__dlclkp_4 GATE, sky130_fd_sc_hd__dlxbp_1 D, sky130_fd_sc_hd__edfxbp_1 D, sky130_fd_sc_hd__edfxbp_1 DE, sky130_fd_sc_hd__edfxbp_1 Q, sky130_fd_sc_hd__edfxbp_1 Q_N, sky130_fd_sc_hd__edfxtp_1 D, sky130_fd_sc_hd__edfxtp_1 DE, sky130_fd_sc_hd__edfxtp_1 Q, sky130_fd_sc_hd__fa_1 A, sky130_fd_sc_hd__fa_1 B, sky130_fd_sc_hd__fa_2 A, sky130_fd_sc_hd__fa_2 B, sky130_fd_sc_hd__fa_2 CIN, sky130_fd_sc_hd__fa_4 A, sky130_fd_sc_hd__fa_4 B, sky130_fd_sc_hd__fa_4 CIN, sky130_fd_sc_hd__fah_1 B, sky130_fd_sc_hd__fahcin_1 B, sky130_fd_sc_hd__fahcin_1 COUT, sky130_fd_sc_hd__fahcon_1 B, sky130_fd_sc_hd__fahcon_1 COUT_N, sky130_fd_sc_hd__inv_1 A, sky130_fd_sc_hd__inv_1 Y, sky130_fd_sc_hd__lpflow_clkinvkapwr_16 A, sky130_fd_sc_hd__lpflow_inputisolatch_1 D, sky130_fd_sc_hd__macro_sparecell LO, sky130_fd_sc_hd__maj3_1 A, sky130_fd_sc_hd__mux2_1 A0, sky130_fd_sc_hd__mux2_8 A1, sky130_fd_sc_hd__mux2_8 S, sky130_fd_sc_hd__mux2i_2 A1, sky130_fd_sc_hd__mux2i_2 Y, sky130_fd_sc_hd__mux4_1 A1, sky130_fd_sc_hd__mux4_1 A2, sky130_fd_sc_hd__mux4_1 A3, sky130_fd_sc_hd__mux4_2 S0, sky130_fd_sc_hd__mux4_4 A1, sky130_fd_sc_hd__mux4_4 S0, sky130_fd_sc_hd__nand2b_1 B, sky130_fd_sc_hd__nand4bb_1 A_N, sky130_fd_sc_hd__nand4bb_2 A_N, sky130_fd_sc_hd__o2111a_2 C1, sky130_fd_sc_hd__o211a_2 A1, sky130_fd_sc_hd__o211a_2 A2, sky130_fd_sc_hd__o211a_4 A1, sky130_fd_sc_hd__o21a_2 A2, sky130_fd_sc_hd__o21ai_1 A1, sky130_fd_sc_hd__o221a_1 A2, sky130_fd_sc_hd__o221a_2 B1, sky130_fd_sc_hd__o22a_1 B2, sky130_fd_sc_hd__o2bb2a_1 A1_N, sky130_fd_sc_hd__o2bb2a_1 A2_N, sky130_fd_sc_hd__o2bb2a_2 A1_N, sky130_fd_sc_hd__o2bb2a_2 B2, sky130_fd_sc_hd__o31ai_1 A2, sky130_fd_sc_hd__o32a_2 B2, sky130_fd_sc_hd__o32a_4 B1, sky130_fd_sc_hd__o32a_4 B2, sky130_fd_sc_hd__o41ai_1 A2, sky130_fd_sc_hd__or2_2 B, sky130_fd_sc_hd__or4_4 C, sky130_fd_sc_hd__probe_p_8 X, sky130_fd_sc_hd__probec_p_8 X, sky130_fd_sc_hd__sdfbbn_1 SET_B, sky130_fd_sc_hd__sdfbbn_2 SET_B, sky130_fd_sc_hd__sdfbbn_2 Q, sky130_fd_sc_hd__sdfbbn_2 Q_N, sky130_fd_sc_hd__sdfbbp_1 SET_B, sky130_fd_sc_hd__sdfrbp_1 RESET_B, sky130_fd_sc_hd__sdfrbp_1 SCD, sky130_fd_sc_hd__sdfrbp_2 RESET_B, sky130_fd_sc_hd__sdfrbp_2 SCD, sky130_fd_sc_hd__sdfrtn_1 RESET_B, sky130_fd_sc_hd__sdfrtn_1 SCD, sky130_fd_sc_hd__sdfrtp_1 RESET_B, sky130_fd_sc_hd__sdfrtp_1 SCD, sky130_fd_sc_hd__sdfrtp_2 RESET_B, sky130_fd_sc_hd__sdfrtp_2 SCD, sky130_fd_sc_hd__sdfrtp_4 RESET_B, sky130_fd_sc_hd__sdfrtp_4 SCD, sky130_fd_sc_hd__sdfsbp_1 SCE, sky130_fd_sc_hd__sdfsbp_1 SET_B, sky130_fd_sc_hd__sdfsbp_2 SCE, sky130_fd_sc_hd__sdfsbp_2 SET_B, sky130_fd_sc_hd__sdfstp_1 SCE, sky130_fd_sc_hd__sdfstp_1 SET_B, sky130_fd_sc_hd__sdfstp_2 SCE, sky130_fd_sc_hd__sdfstp_2 SET_B, sky130_fd_sc_hd__sdfstp_4 SCE, sky130_fd_sc_hd__sdfstp_4 SET_B, sky130_fd_sc_hd__sdfxbp_1 SCE, sky130_fd_sc_hd__sdfxbp_2 D, sky130_fd_sc_hd__sdfxbp_2 SCE, sky130_fd_sc_hd__sdfxbp_2 Q_N, sky130_fd_sc_hd__sdfxtp_1 D, sky130_fd_sc_hd__sdfxtp_1 SCD, sky130_fd_sc_hd__sdfxtp_1 SCE, sky130_fd_sc_hd__sdfxtp_2 D, sky130_fd_sc_hd__sdfxtp_2 SCE, sky130_fd_sc_hd__sdfxtp_4 D, sky130_fd_sc_hd__sdfxtp_4 SCE, sky130_fd_sc_hd__sdlclkp_4 CLK, sky130_fd_sc_hd__sedfxbp_1 D, sky130_fd_sc_hd__sedfxbp_1 DE, sky130_fd_sc_hd__sedfxbp_1 SCD, sky130_fd_sc_hd__sedfxbp_1 SCE, sky130_fd_sc_hd__sedfxbp_1 Q, sky130_fd_sc_hd__sedfxbp_1 Q_N, sky130_fd_sc_hd__sedfxbp_2 D, sky130_fd_sc_hd__sedfxbp_2 DE, sky130_fd_sc_hd__sedfxbp_2 SCD, sky130_fd_sc_hd__sedfxbp_2 SCE, sky130_fd_sc_hd__sedfxbp_2 Q_N, sky130_fd_sc_hd__sedfxtp_1 D, sky130_fd_sc_hd__sedfxtp_1 DE, sky130_fd_sc_hd__sedfxtp_1 SCD, sky130_fd_sc_hd__sedfxtp_1 SCE, sky130_fd_sc_hd__sedfxtp_1 Q, sky130_fd_sc_hd__sedfxtp_2 D, sky130_fd_sc_hd__sedfxtp_2 DE, sky130_fd_sc_hd__sedfxtp_2 SCD, sky130_fd_sc_hd__sedfxtp_2 SCE, sky130_fd_sc_hd__sedfxtp_2 Q, sky130_fd_sc_hd__sedfxtp_4 D, sky130_fd_sc_hd__sedfxtp_4 DE, sky130_fd_sc_hd__sedfxtp_4 SCD, sky130_fd_sc_hd__sedfxtp_4 SCE, sky130_fd_sc_hd__xor2_2 B, sky130_fd_sc_hd__xor2_4 X, sky130_fd_sc_hd__xor3_4 A

## Pins with no OpenROAD access point

None.

## Pins whose li1 overlaps li1 OBS

Every pin of the 437 macros that the on-track check reads is compared, supply and well pins among them.
A pin's li1 rectangle that shares area with an li1 OBS rectangle of its macro is a short as the LEF
describes it. 0 pins of 0 macros overlap.

| cell | pin | overlap (um) |
|---|---|---|
| none | | |

# Seam continuity of sky130_fd_sc_hd

Written by qa/seam.tcl (make kit-report) on 430 kit cells in 11 batches, with the
same rows, rules and decks as the burnish cells. Kit findings carry no pass mark.

| arrangements | side seams and rail crossings | findings |
|---|---|---|
| 16374 | 92886 | 9479 |

| rule | findings |
|---|---|
| own nsdm | 610 |
| own psdm | 7760 |
| sky130A.lydrc m1.6 | 2 |
| sky130A.lydrc m2.5 | 4 |
| sky130A.lydrc m3.2 | 9 |
| sky130A.lydrc m4.1 | 6 |
| sky130A.lydrc m4.2 | 6 |
| sky130A.lydrc m5.1 | 44 |
| sky130A.lydrc m5.2 | 396 |
| sky130A.lydrc via.1a | 8 |
| sky130A.lydrc via2.1a | 8 |
| sky130A.lydrc via2.5 | 4 |
| sky130A.lydrc via3.1a | 8 |
| sky130A.lydrc via3.2 | 5 |
| sky130A.lydrc via3.5 | 4 |
| sky130A.lydrc via4.1a | 50 |
| sky130A.lydrc via4.2 | 52 |
| sky130A_mr.drc m1.6 | 2 |
| sky130A_mr.drc m3.2 | 3 |
| sky130A_mr.drc m4.1 | 6 |
| sky130A_mr.drc m4.2 | 6 |
| sky130A_mr.drc m5.1 | 44 |
| sky130A_mr.drc m5.2 | 312 |
| sky130A_mr.drc m5.7 | 3 |
| sky130A_mr.drc via.1a_b | 8 |
| sky130A_mr.drc via2.1a_b | 8 |
| sky130A_mr.drc via3.1_b | 8 |
| sky130A_mr.drc via3.2 | 5 |
| sky130A_mr.drc via4.1 | 4 |
| sky130A_mr.drc via4.1_a | 8 |
| sky130A_mr.drc via4.1_b | 34 |
| sky130A_mr.drc via4.2 | 52 |

## One example of each own rule

Each example is the first kit cell by name with a finding of that rule.

| rule | example cell | finding | what it means in a placed row |
|---|---|---|---|
| own nsdm | sky130_fd_sc_hd__tap_1 | N right x=13147.31, y 0.19 to 1.015, nsdm does not reach the right boundary | the implant steps at every side seam beside a cell whose nsdm reaches the boundary, leaving an unimplanted notch between the two cells' implants |
| own psdm | sky130_fd_sc_hd__a2111oi_0 | N right x=1916.27, y 1.355 to 1.715, psdm does not reach the right boundary | the implant steps at every side seam beside a cell whose psdm reaches the boundary, leaving an unimplanted notch between the two cells' implants |

| cell | arrangements | own findings | deck findings |
|---|---|---|---|
| sky130_fd_sc_hd__a2111oi_0 | 37 | 138 | 0 |
| sky130_fd_sc_hd__a21bo_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__a21boi_0 | 37 | 138 | 0 |
| sky130_fd_sc_hd__a21boi_1 | 37 | 69 | 0 |
| sky130_fd_sc_hd__a21boi_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__a222oi_1 | 39 | 146 | 0 |
| sky130_fd_sc_hd__a22o_1 | 37 | 69 | 0 |
| sky130_fd_sc_hd__a2bb2o_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__a2bb2o_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__a311oi_1 | 37 | 138 | 0 |
| sky130_fd_sc_hd__a32oi_1 | 37 | 138 | 0 |
| sky130_fd_sc_hd__and2_0 | 37 | 138 | 0 |
| sky130_fd_sc_hd__and3b_1 | 37 | 69 | 0 |
| sky130_fd_sc_hd__buf_1 | 33 | 122 | 0 |
| sky130_fd_sc_hd__clkbuf_1 | 33 | 122 | 0 |
| sky130_fd_sc_hd__conb_1 | 33 | 122 | 0 |
| sky130_fd_sc_hd__decap_12 | 39 | 146 | 0 |
| sky130_fd_sc_hd__decap_3 | 33 | 122 | 0 |
| sky130_fd_sc_hd__decap_4 | 33 | 122 | 0 |
| sky130_fd_sc_hd__decap_6 | 37 | 138 | 0 |
| sky130_fd_sc_hd__decap_8 | 39 | 146 | 0 |
| sky130_fd_sc_hd__dfbbn_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dfbbn_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dfbbp_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dfrbp_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dfrbp_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dfrtn_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dfrtp_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dfrtp_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dfrtp_4 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dfsbp_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dfsbp_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dfstp_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dfstp_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dfstp_4 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dfxbp_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dfxbp_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dfxtp_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dfxtp_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dfxtp_4 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dlclkp_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dlclkp_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dlclkp_4 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dlrbn_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dlrbn_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dlrbp_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dlrbp_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dlrtn_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dlrtn_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dlrtn_4 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dlrtp_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dlrtp_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dlrtp_4 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dlxbn_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dlxbn_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dlxbp_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dlxtn_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dlxtn_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dlxtn_4 | 39 | 73 | 0 |
| sky130_fd_sc_hd__dlxtp_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 33 | 122 | 0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_12 | 39 | 146 | 0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_3 | 33 | 122 | 0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_4 | 33 | 122 | 0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_6 | 37 | 138 | 0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_8 | 39 | 146 | 0 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__mux4_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__mux4_4 | 39 | 73 | 0 |
| sky130_fd_sc_hd__nand4bb_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__o21ai_0 | 33 | 122 | 0 |
| sky130_fd_sc_hd__o21ai_1 | 33 | 61 | 0 |
| sky130_fd_sc_hd__probe_p_8 | 39 | 0 | 106 |
| sky130_fd_sc_hd__probec_p_8 | 39 | 0 | 999 |
| sky130_fd_sc_hd__sdfbbn_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__sdfbbn_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__sdfbbp_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__sdfrbp_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__sdfxbp_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__sdfxbp_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__sdfxtp_1 | 39 | 73 | 0 |
| sky130_fd_sc_hd__sdfxtp_2 | 39 | 73 | 0 |
| sky130_fd_sc_hd__sdfxtp_4 | 39 | 73 | 0 |
| sky130_fd_sc_hd__tap_1 | 33 | 244 | 0 |
| sky130_fd_sc_hd__tap_2 | 33 | 244 | 0 |
| sky130_fd_sc_hd__tapvgnd2_1 | 33 | 244 | 2 |
| sky130_fd_sc_hd__tapvgnd_1 | 33 | 244 | 2 |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 33 | 244 | 0 |

342 cells have no finding:

sky130_fd_sc_hd__a2111o_1, sky130_fd_sc_hd__a2111o_2, sky130_fd_sc_hd__a2111o_4, sky130_fd_sc_hd__a2111oi_1, sky130_fd_sc_hd__a2111oi_2, sky130_fd_sc_hd__a2111oi_4, sky130_fd_sc_hd__a211o_1, sky130_fd_sc_hd__a211o_2, sky130_fd_sc_hd__a211o_4, sky130_fd_sc_hd__a211oi_1, sky130_fd_sc_hd__a211oi_2, sky130_fd_sc_hd__a211oi_4, sky130_fd_sc_hd__a21bo_2, sky130_fd_sc_hd__a21bo_4, sky130_fd_sc_hd__a21boi_4, sky130_fd_sc_hd__a21o_1, sky130_fd_sc_hd__a21o_2, sky130_fd_sc_hd__a21o_4, sky130_fd_sc_hd__a21oi_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__a21oi_4, sky130_fd_sc_hd__a221o_1, sky130_fd_sc_hd__a221o_2, sky130_fd_sc_hd__a221o_4, sky130_fd_sc_hd__a221oi_1, sky130_fd_sc_hd__a221oi_2, sky130_fd_sc_hd__a221oi_4, sky130_fd_sc_hd__a22o_2, sky130_fd_sc_hd__a22o_4, sky130_fd_sc_hd__a22oi_1, sky130_fd_sc_hd__a22oi_2, sky130_fd_sc_hd__a22oi_4, sky130_fd_sc_hd__a2bb2o_4, sky130_fd_sc_hd__a2bb2oi_1, sky130_fd_sc_hd__a2bb2oi_2, sky130_fd_sc_hd__a2bb2oi_4, sky130_fd_sc_hd__a311o_1, sky130_fd_sc_hd__a311o_2, sky130_fd_sc_hd__a311o_4, sky130_fd_sc_hd__a311oi_2, sky130_fd_sc_hd__a311oi_4, sky130_fd_sc_hd__a31o_1, sky130_fd_sc_hd__a31o_2, sky130_fd_sc_hd__a31o_4, sky130_fd_sc_hd__a31oi_1, sky130_fd_sc_hd__a31oi_2, sky130_fd_sc_hd__a31oi_4, sky130_fd_sc_hd__a32o_1, sky130_fd_sc_hd__a32o_2, sky130_fd_sc_hd__a32o_4, sky130_fd_sc_hd__a32oi_2, sky130_fd_sc_hd__a32oi_4, sky130_fd_sc_hd__a41o_1, sky130_fd_sc_hd__a41o_2, sky130_fd_sc_hd__a41o_4, sky130_fd_sc_hd__a41oi_1, sky130_fd_sc_hd__a41oi_2, sky130_fd_sc_hd__a41oi_4, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__and2_2, sky130_fd_sc_hd__and2_4, sky130_fd_sc_hd__and2b_1, sky130_fd_sc_hd__and2b_2, sky130_fd_sc_hd__and2b_4, sky130_fd_sc_hd__and3_1, sky130_fd_sc_hd__and3_2, sky130_fd_sc_hd__and3_4, sky130_fd_sc_hd__and3b_2, sky130_fd_sc_hd__and3b_4, sky130_fd_sc_hd__and4_1, sky130_fd_sc_hd__and4_2, sky130_fd_sc_hd__and4_4, sky130_fd_sc_hd__and4b_1, sky130_fd_sc_hd__and4b_2, sky130_fd_sc_hd__and4b_4, sky130_fd_sc_hd__and4bb_1, sky130_fd_sc_hd__and4bb_2, sky130_fd_sc_hd__and4bb_4, sky130_fd_sc_hd__buf_12, sky130_fd_sc_hd__buf_16, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__buf_6, sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__bufbuf_16, sky130_fd_sc_hd__bufbuf_8, sky130_fd_sc_hd__bufinv_16, sky130_fd_sc_hd__bufinv_8, sky130_fd_sc_hd__clkbuf_16, sky130_fd_sc_hd__clkbuf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__clkbuf_8, sky130_fd_sc_hd__clkdlybuf4s15_1, sky130_fd_sc_hd__clkdlybuf4s15_2, sky130_fd_sc_hd__clkdlybuf4s18_1, sky130_fd_sc_hd__clkdlybuf4s18_2, sky130_fd_sc_hd__clkdlybuf4s25_1, sky130_fd_sc_hd__clkdlybuf4s25_2, sky130_fd_sc_hd__clkdlybuf4s50_1, sky130_fd_sc_hd__clkdlybuf4s50_2, sky130_fd_sc_hd__clkinv_1, sky130_fd_sc_hd__clkinv_16, sky130_fd_sc_hd__clkinv_2, sky130_fd_sc_hd__clkinv_4, sky130_fd_sc_hd__clkinv_8, sky130_fd_sc_hd__clkinvlp_2, sky130_fd_sc_hd__clkinvlp_4, sky130_fd_sc_hd__diode_2, sky130_fd_sc_hd__dlygate4sd1_1, sky130_fd_sc_hd__dlygate4sd2_1, sky130_fd_sc_hd__dlygate4sd3_1, sky130_fd_sc_hd__dlymetal6s2s_1, sky130_fd_sc_hd__dlymetal6s4s_1, sky130_fd_sc_hd__dlymetal6s6s_1, sky130_fd_sc_hd__ebufn_1, sky130_fd_sc_hd__ebufn_2, sky130_fd_sc_hd__ebufn_4, sky130_fd_sc_hd__ebufn_8, sky130_fd_sc_hd__edfxbp_1, sky130_fd_sc_hd__edfxtp_1, sky130_fd_sc_hd__einvn_0, sky130_fd_sc_hd__einvn_1, sky130_fd_sc_hd__einvn_2, sky130_fd_sc_hd__einvn_4, sky130_fd_sc_hd__einvn_8, sky130_fd_sc_hd__einvp_1, sky130_fd_sc_hd__einvp_2, sky130_fd_sc_hd__einvp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__fa_1, sky130_fd_sc_hd__fa_2, sky130_fd_sc_hd__fa_4, sky130_fd_sc_hd__fah_1, sky130_fd_sc_hd__fahcin_1, sky130_fd_sc_hd__fahcon_1, sky130_fd_sc_hd__fill_1, sky130_fd_sc_hd__fill_2, sky130_fd_sc_hd__fill_4, sky130_fd_sc_hd__fill_8, sky130_fd_sc_hd__ha_1, sky130_fd_sc_hd__ha_2, sky130_fd_sc_hd__ha_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__inv_12, sky130_fd_sc_hd__inv_16, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__inv_6, sky130_fd_sc_hd__inv_8, sky130_fd_sc_hd__lpflow_bleeder_1, sky130_fd_sc_hd__lpflow_clkbufkapwr_16, sky130_fd_sc_hd__lpflow_clkbufkapwr_2, sky130_fd_sc_hd__lpflow_clkbufkapwr_4, sky130_fd_sc_hd__lpflow_clkbufkapwr_8, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_16, sky130_fd_sc_hd__lpflow_clkinvkapwr_2, sky130_fd_sc_hd__lpflow_clkinvkapwr_4, sky130_fd_sc_hd__lpflow_clkinvkapwr_8, sky130_fd_sc_hd__lpflow_inputiso0n_1, sky130_fd_sc_hd__lpflow_inputiso0p_1, sky130_fd_sc_hd__lpflow_inputiso1n_1, sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_isobufsrc_1, sky130_fd_sc_hd__lpflow_isobufsrc_16, sky130_fd_sc_hd__lpflow_isobufsrc_2, sky130_fd_sc_hd__lpflow_isobufsrc_4, sky130_fd_sc_hd__lpflow_isobufsrc_8, sky130_fd_sc_hd__lpflow_isobufsrckapwr_16, sky130_fd_sc_hd__macro_sparecell, sky130_fd_sc_hd__maj3_1, sky130_fd_sc_hd__maj3_2, sky130_fd_sc_hd__maj3_4, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__mux2_2, sky130_fd_sc_hd__mux2_4, sky130_fd_sc_hd__mux2_8, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__mux2i_2, sky130_fd_sc_hd__mux2i_4, sky130_fd_sc_hd__mux4_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nand2_2, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand2b_1, sky130_fd_sc_hd__nand2b_2, sky130_fd_sc_hd__nand2b_4, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_2, sky130_fd_sc_hd__nand3_4, sky130_fd_sc_hd__nand3b_1, sky130_fd_sc_hd__nand3b_2, sky130_fd_sc_hd__nand3b_4, sky130_fd_sc_hd__nand4_1, sky130_fd_sc_hd__nand4_2, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__nand4b_1, sky130_fd_sc_hd__nand4b_2, sky130_fd_sc_hd__nand4b_4, sky130_fd_sc_hd__nand4bb_1, sky130_fd_sc_hd__nand4bb_4, sky130_fd_sc_hd__nor2_1, sky130_fd_sc_hd__nor2_2, sky130_fd_sc_hd__nor2_4, sky130_fd_sc_hd__nor2_8, sky130_fd_sc_hd__nor2b_1, sky130_fd_sc_hd__nor2b_2, sky130_fd_sc_hd__nor2b_4, sky130_fd_sc_hd__nor3_1, sky130_fd_sc_hd__nor3_2, sky130_fd_sc_hd__nor3_4, sky130_fd_sc_hd__nor3b_1, sky130_fd_sc_hd__nor3b_2, sky130_fd_sc_hd__nor3b_4, sky130_fd_sc_hd__nor4_1, sky130_fd_sc_hd__nor4_2, sky130_fd_sc_hd__nor4_4, sky130_fd_sc_hd__nor4b_1, sky130_fd_sc_hd__nor4b_2, sky130_fd_sc_hd__nor4b_4, sky130_fd_sc_hd__nor4bb_1, sky130_fd_sc_hd__nor4bb_2, sky130_fd_sc_hd__nor4bb_4, sky130_fd_sc_hd__o2111a_1, sky130_fd_sc_hd__o2111a_2, sky130_fd_sc_hd__o2111a_4, sky130_fd_sc_hd__o2111ai_1, sky130_fd_sc_hd__o2111ai_2, sky130_fd_sc_hd__o2111ai_4, sky130_fd_sc_hd__o211a_1, sky130_fd_sc_hd__o211a_2, sky130_fd_sc_hd__o211a_4, sky130_fd_sc_hd__o211ai_1, sky130_fd_sc_hd__o211ai_2, sky130_fd_sc_hd__o211ai_4, sky130_fd_sc_hd__o21a_1, sky130_fd_sc_hd__o21a_2, sky130_fd_sc_hd__o21a_4, sky130_fd_sc_hd__o21ai_2, sky130_fd_sc_hd__o21ai_4, sky130_fd_sc_hd__o21ba_1, sky130_fd_sc_hd__o21ba_2, sky130_fd_sc_hd__o21ba_4, sky130_fd_sc_hd__o21bai_1, sky130_fd_sc_hd__o21bai_2, sky130_fd_sc_hd__o21bai_4, sky130_fd_sc_hd__o221a_1, sky130_fd_sc_hd__o221a_2, sky130_fd_sc_hd__o221a_4, sky130_fd_sc_hd__o221ai_1, sky130_fd_sc_hd__o221ai_2, sky130_fd_sc_hd__o221ai_4, sky130_fd_sc_hd__o22a_1, sky130_fd_sc_hd__o22a_2, sky130_fd_sc_hd__o22a_4, sky130_fd_sc_hd__o22ai_1, sky130_fd_sc_hd__o22ai_2, sky130_fd_sc_hd__o22ai_4, sky130_fd_sc_hd__o2bb2a_1, sky130_fd_sc_hd__o2bb2a_2, sky130_fd_sc_hd__o2bb2a_4, sky130_fd_sc_hd__o2bb2ai_1, sky130_fd_sc_hd__o2bb2ai_2, sky130_fd_sc_hd__o2bb2ai_4, sky130_fd_sc_hd__o311a_1, sky130_fd_sc_hd__o311a_2, sky130_fd_sc_hd__o311a_4, sky130_fd_sc_hd__o311ai_0, sky130_fd_sc_hd__o311ai_1, sky130_fd_sc_hd__o311ai_2, sky130_fd_sc_hd__o311ai_4, sky130_fd_sc_hd__o31a_1, sky130_fd_sc_hd__o31a_2, sky130_fd_sc_hd__o31a_4, sky130_fd_sc_hd__o31ai_1, sky130_fd_sc_hd__o31ai_2, sky130_fd_sc_hd__o31ai_4, sky130_fd_sc_hd__o32a_1, sky130_fd_sc_hd__o32a_2, sky130_fd_sc_hd__o32a_4, sky130_fd_sc_hd__o32ai_1, sky130_fd_sc_hd__o32ai_2, sky130_fd_sc_hd__o32ai_4, sky130_fd_sc_hd__o41a_1, sky130_fd_sc_hd__o41a_2, sky130_fd_sc_hd__o41a_4, sky130_fd_sc_hd__o41ai_1, sky130_fd_sc_hd__o41ai_2, sky130_fd_sc_hd__o41ai_4, sky130_fd_sc_hd__or2_0, sky130_fd_sc_hd__or2_1, sky130_fd_sc_hd__or2_2, sky130_fd_sc_hd__or2_4, sky130_fd_sc_hd__or2b_1, sky130_fd_sc_hd__or2b_2, sky130_fd_sc_hd__or2b_4, sky130_fd_sc_hd__or3_1, sky130_fd_sc_hd__or3_2, sky130_fd_sc_hd__or3_4, sky130_fd_sc_hd__or3b_1, sky130_fd_sc_hd__or3b_2, sky130_fd_sc_hd__or3b_4, sky130_fd_sc_hd__or4_1, sky130_fd_sc_hd__or4_2, sky130_fd_sc_hd__or4_4, sky130_fd_sc_hd__or4b_1, sky130_fd_sc_hd__or4b_2, sky130_fd_sc_hd__or4b_4, sky130_fd_sc_hd__or4bb_1, sky130_fd_sc_hd__or4bb_2, sky130_fd_sc_hd__or4bb_4, sky130_fd_sc_hd__sdfrbp_2, sky130_fd_sc_hd__sdfrtn_1, sky130_fd_sc_hd__sdfrtp_1, sky130_fd_sc_hd__sdfrtp_2, sky130_fd_sc_hd__sdfrtp_4, sky130_fd_sc_hd__sdfsbp_1, sky130_fd_sc_hd__sdfsbp_2, sky130_fd_sc_hd__sdfstp_1, sky130_fd_sc_hd__sdfstp_2, sky130_fd_sc_hd__sdfstp_4, sky130_fd_sc_hd__sdlclkp_1, sky130_fd_sc_hd__sdlclkp_2, sky130_fd_sc_hd__sdlclkp_4, sky130_fd_sc_hd__sedfxbp_1, sky130_fd_sc_hd__sedfxbp_2, sky130_fd_sc_hd__sedfxtp_1, sky130_fd_sc_hd__sedfxtp_2, sky130_fd_sc_hd__sedfxtp_4, sky130_fd_sc_hd__xnor2_1, sky130_fd_sc_hd__xnor2_2, sky130_fd_sc_hd__xnor2_4, sky130_fd_sc_hd__xnor3_1, sky130_fd_sc_hd__xnor3_2, sky130_fd_sc_hd__xnor3_4, sky130_fd_sc_hd__xor2_1, sky130_fd_sc_hd__xor2_2, sky130_fd_sc_hd__xor2_4, sky130_fd_sc_hd__xor3_1, sky130_fd_sc_hd__xor3_2, sky130_fd_sc_hd__xor3_4

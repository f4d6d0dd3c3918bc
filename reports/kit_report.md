# Kit report of sky130_fd_sc_hd

Written by qa/kit_report.tcl (make kit-report). The checks of this library run on kit cells here,
without a pass mark. `original` is not run, because every kit cell equals itself.

A seam finding is one rule broken at one seam or rail crossing of one arrangement, and an access
finding is one pin without access or one pin whose li1 overlaps li1 OBS of its macro. A signoff
finding is one item of its report.json that failed, or that signoff could not judge as given
(not judged), with signoff's text.

| use case | check | cells checked | cells with findings | findings | full list | made by |
|---|---|---|---|---|---|---|
| 1 | seam continuity | 430 | 88 | 9479 | [reports/seam_kit.md](seam_kit.md) | qa/seam.tcl (make kit-report) |
| 3 | on-track access | 418 | 119 | 207 | [reports/access_kit.md](access_kit.md) | qa/access.tcl, qa/access_report.tcl (make kit-report) |
| 3 | pin li1 over li1 OBS | 437 | 0 | 0 | [reports/access_kit.md](access_kit.md) | qa/access.tcl, qa/access_report.tcl (make kit-report) |
| 3 | OpenROAD pin access | 411 | 0 | 0 | [reports/access_kit.md](access_kit.md) | qa/pinaccess.tcl, qa/access_report.tcl (make kit-report) |
| 2 | LEF against layout | 430 | 0 | 0 | below | signoff 1.6c, `signoff run signoff/kit.toml --only drc,lef,lvs` (make kit-report) |
| 3 | DRC with the manufacturing grid | 430 | 2 | 4 | below | signoff 1.6c, `signoff run signoff/kit.toml --only drc,lef,lvs` (make kit-report) |
| - | LVS | 430 | 2 | 2 | below | signoff 1.6c, `signoff run signoff/kit.toml --only drc,lef,lvs` (make kit-report) |

## Seam continuity

| kind | rules | findings |
|---|---|---|
| own nsdm | 1 | 610 |
| own psdm | 1 | 7760 |
| sky130A.lydrc | 15 | 606 |
| sky130A_mr.drc | 15 | 503 |

## Pin access

Every pin but the supply and well pins is counted, clock pins among them.

| check | kind of finding | pins checked | clock pins checked | clock pins with the finding |
|---|---|---|---|---|
| on-track access | no mcon square on the li1 track grid fits inside the pin | 1751 | 69 | 4 |
| OpenROAD pin access | no access point in some orientation | 1751 | 69 | 0 |

Of the pins with no on-track point, OpenROAD reaches 207 in every orientation.

## LEF against layout

signoff's lef check on 430 cells.

No finding.

## DRC with the manufacturing grid

signoff's drc check on 430 cells.

| kind | cells | findings |
|---|---|---|
| m1.6 (KLayout) | 2 | 2 |
| met1.6 (Magic) | 2 | 2 |

| cell with the most findings | findings |
|---|---|
| sky130_fd_sc_hd__tapvgnd2_1 | 2 |
| sky130_fd_sc_hd__tapvgnd_1 | 2 |

| cell | item | status | signoff's text |
|---|---|---|---|
| sky130_fd_sc_hd__tapvgnd2_1 | m1.6 | fail | KLayout: 1 of 'm1.6 : min. m1 area : 0.083um²' at (0.23, 1.87) |
| sky130_fd_sc_hd__tapvgnd2_1 | met1.6 | fail | Magic: 3 of 'Metal1 minimum area < 0.083um^2 (met1.6)' at (0.23, 1.969), (0.115, 1.87), (0.23, 1.769) |
| sky130_fd_sc_hd__tapvgnd_1 | m1.6 | fail | KLayout: 1 of 'm1.6 : min. m1 area : 0.083um²' at (0.23, 2.21) |
| sky130_fd_sc_hd__tapvgnd_1 | met1.6 | fail | Magic: 3 of 'Metal1 minimum area < 0.083um^2 (met1.6)' at (0.23, 2.309), (0.115, 2.21), (0.23, 2.109) |

## LVS

signoff's lvs check on 430 cells.

| kind | cells | findings |
|---|---|---|
| layout against schematic | 1 | 1 |
| not judged | 1 | 1 |

| cell with the most findings | findings |
|---|---|
| sky130_fd_sc_hd__probe_p_8 | 1 |
| sky130_fd_sc_hd__probec_p_8 | 1 |

| cell | item | status | signoff's text |
|---|---|---|---|
| sky130_fd_sc_hd__probe_p_8 | - | fail | res_generic_m5: 1 in the layout, 0 in the schematic (parallel ones as one); 8 nets in the layout, 7 in the schematic; in the layout, port X lacks 1 nfet_01v8 source/drain, 1 pfet_01v8_hvt source/drain and also has 1 res_generic_m5 end; unmatched nets of the layout: net@(1.805,0.235) (1 nfet_01v8 source/drain, 1 pfet_01v8_hvt source/drain, 1 res_generic_m5 end) |
| sky130_fd_sc_hd__probec_p_8 | - | not judged | R0 (res_generic_m5) needs 2 nodes and sizes above zero |

## Cells

sky130_fd_sc_hd__a2111o_1, sky130_fd_sc_hd__a2111o_2, sky130_fd_sc_hd__a2111o_4, sky130_fd_sc_hd__a2111oi_0, sky130_fd_sc_hd__a2111oi_1, sky130_fd_sc_hd__a2111oi_2, sky130_fd_sc_hd__a2111oi_4, sky130_fd_sc_hd__a211o_1, sky130_fd_sc_hd__a211o_2, sky130_fd_sc_hd__a211o_4, sky130_fd_sc_hd__a211oi_1, sky130_fd_sc_hd__a211oi_2, sky130_fd_sc_hd__a211oi_4, sky130_fd_sc_hd__a21bo_1, sky130_fd_sc_hd__a21bo_2, sky130_fd_sc_hd__a21bo_4, sky130_fd_sc_hd__a21boi_0, sky130_fd_sc_hd__a21boi_1, sky130_fd_sc_hd__a21boi_2, sky130_fd_sc_hd__a21boi_4, sky130_fd_sc_hd__a21o_1, sky130_fd_sc_hd__a21o_2, sky130_fd_sc_hd__a21o_4, sky130_fd_sc_hd__a21oi_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__a21oi_4, sky130_fd_sc_hd__a221o_1, sky130_fd_sc_hd__a221o_2, sky130_fd_sc_hd__a221o_4, sky130_fd_sc_hd__a221oi_1, sky130_fd_sc_hd__a221oi_2, sky130_fd_sc_hd__a221oi_4, sky130_fd_sc_hd__a222oi_1, sky130_fd_sc_hd__a22o_1, sky130_fd_sc_hd__a22o_2, sky130_fd_sc_hd__a22o_4, sky130_fd_sc_hd__a22oi_1, sky130_fd_sc_hd__a22oi_2, sky130_fd_sc_hd__a22oi_4, sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__a2bb2o_2, sky130_fd_sc_hd__a2bb2o_4, sky130_fd_sc_hd__a2bb2oi_1, sky130_fd_sc_hd__a2bb2oi_2, sky130_fd_sc_hd__a2bb2oi_4, sky130_fd_sc_hd__a311o_1, sky130_fd_sc_hd__a311o_2, sky130_fd_sc_hd__a311o_4, sky130_fd_sc_hd__a311oi_1, sky130_fd_sc_hd__a311oi_2, sky130_fd_sc_hd__a311oi_4, sky130_fd_sc_hd__a31o_1, sky130_fd_sc_hd__a31o_2, sky130_fd_sc_hd__a31o_4, sky130_fd_sc_hd__a31oi_1, sky130_fd_sc_hd__a31oi_2, sky130_fd_sc_hd__a31oi_4, sky130_fd_sc_hd__a32o_1, sky130_fd_sc_hd__a32o_2, sky130_fd_sc_hd__a32o_4, sky130_fd_sc_hd__a32oi_1, sky130_fd_sc_hd__a32oi_2, sky130_fd_sc_hd__a32oi_4, sky130_fd_sc_hd__a41o_1, sky130_fd_sc_hd__a41o_2, sky130_fd_sc_hd__a41o_4, sky130_fd_sc_hd__a41oi_1, sky130_fd_sc_hd__a41oi_2, sky130_fd_sc_hd__a41oi_4, sky130_fd_sc_hd__and2_0, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__and2_2, sky130_fd_sc_hd__and2_4, sky130_fd_sc_hd__and2b_1, sky130_fd_sc_hd__and2b_2, sky130_fd_sc_hd__and2b_4, sky130_fd_sc_hd__and3_1, sky130_fd_sc_hd__and3_2, sky130_fd_sc_hd__and3_4, sky130_fd_sc_hd__and3b_1, sky130_fd_sc_hd__and3b_2, sky130_fd_sc_hd__and3b_4, sky130_fd_sc_hd__and4_1, sky130_fd_sc_hd__and4_2, sky130_fd_sc_hd__and4_4, sky130_fd_sc_hd__and4b_1, sky130_fd_sc_hd__and4b_2, sky130_fd_sc_hd__and4b_4, sky130_fd_sc_hd__and4bb_1, sky130_fd_sc_hd__and4bb_2, sky130_fd_sc_hd__and4bb_4, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__buf_12, sky130_fd_sc_hd__buf_16, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__buf_6, sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__bufbuf_16, sky130_fd_sc_hd__bufbuf_8, sky130_fd_sc_hd__bufinv_16, sky130_fd_sc_hd__bufinv_8, sky130_fd_sc_hd__clkbuf_1, sky130_fd_sc_hd__clkbuf_16, sky130_fd_sc_hd__clkbuf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__clkbuf_8, sky130_fd_sc_hd__clkdlybuf4s15_1, sky130_fd_sc_hd__clkdlybuf4s15_2, sky130_fd_sc_hd__clkdlybuf4s18_1, sky130_fd_sc_hd__clkdlybuf4s18_2, sky130_fd_sc_hd__clkdlybuf4s25_1, sky130_fd_sc_hd__clkdlybuf4s25_2, sky130_fd_sc_hd__clkdlybuf4s50_1, sky130_fd_sc_hd__clkdlybuf4s50_2, sky130_fd_sc_hd__clkinv_1, sky130_fd_sc_hd__clkinv_16, sky130_fd_sc_hd__clkinv_2, sky130_fd_sc_hd__clkinv_4, sky130_fd_sc_hd__clkinv_8, sky130_fd_sc_hd__clkinvlp_2, sky130_fd_sc_hd__clkinvlp_4, sky130_fd_sc_hd__conb_1, sky130_fd_sc_hd__decap_12, sky130_fd_sc_hd__decap_3, sky130_fd_sc_hd__decap_4, sky130_fd_sc_hd__decap_6, sky130_fd_sc_hd__decap_8, sky130_fd_sc_hd__dfbbn_1, sky130_fd_sc_hd__dfbbn_2, sky130_fd_sc_hd__dfbbp_1, sky130_fd_sc_hd__dfrbp_1, sky130_fd_sc_hd__dfrbp_2, sky130_fd_sc_hd__dfrtn_1, sky130_fd_sc_hd__dfrtp_1, sky130_fd_sc_hd__dfrtp_2, sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__dfsbp_1, sky130_fd_sc_hd__dfsbp_2, sky130_fd_sc_hd__dfstp_1, sky130_fd_sc_hd__dfstp_2, sky130_fd_sc_hd__dfstp_4, sky130_fd_sc_hd__dfxbp_1, sky130_fd_sc_hd__dfxbp_2, sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dfxtp_2, sky130_fd_sc_hd__dfxtp_4, sky130_fd_sc_hd__diode_2, sky130_fd_sc_hd__dlclkp_1, sky130_fd_sc_hd__dlclkp_2, sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__dlrbn_1, sky130_fd_sc_hd__dlrbn_2, sky130_fd_sc_hd__dlrbp_1, sky130_fd_sc_hd__dlrbp_2, sky130_fd_sc_hd__dlrtn_1, sky130_fd_sc_hd__dlrtn_2, sky130_fd_sc_hd__dlrtn_4, sky130_fd_sc_hd__dlrtp_1, sky130_fd_sc_hd__dlrtp_2, sky130_fd_sc_hd__dlrtp_4, sky130_fd_sc_hd__dlxbn_1, sky130_fd_sc_hd__dlxbn_2, sky130_fd_sc_hd__dlxbp_1, sky130_fd_sc_hd__dlxtn_1, sky130_fd_sc_hd__dlxtn_2, sky130_fd_sc_hd__dlxtn_4, sky130_fd_sc_hd__dlxtp_1, sky130_fd_sc_hd__dlygate4sd1_1, sky130_fd_sc_hd__dlygate4sd2_1, sky130_fd_sc_hd__dlygate4sd3_1, sky130_fd_sc_hd__dlymetal6s2s_1, sky130_fd_sc_hd__dlymetal6s4s_1, sky130_fd_sc_hd__dlymetal6s6s_1, sky130_fd_sc_hd__ebufn_1, sky130_fd_sc_hd__ebufn_2, sky130_fd_sc_hd__ebufn_4, sky130_fd_sc_hd__ebufn_8, sky130_fd_sc_hd__edfxbp_1, sky130_fd_sc_hd__edfxtp_1, sky130_fd_sc_hd__einvn_0, sky130_fd_sc_hd__einvn_1, sky130_fd_sc_hd__einvn_2, sky130_fd_sc_hd__einvn_4, sky130_fd_sc_hd__einvn_8, sky130_fd_sc_hd__einvp_1, sky130_fd_sc_hd__einvp_2, sky130_fd_sc_hd__einvp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__fa_1, sky130_fd_sc_hd__fa_2, sky130_fd_sc_hd__fa_4, sky130_fd_sc_hd__fah_1, sky130_fd_sc_hd__fahcin_1, sky130_fd_sc_hd__fahcon_1, sky130_fd_sc_hd__fill_1, sky130_fd_sc_hd__fill_2, sky130_fd_sc_hd__fill_4, sky130_fd_sc_hd__fill_8, sky130_fd_sc_hd__ha_1, sky130_fd_sc_hd__ha_2, sky130_fd_sc_hd__ha_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__inv_12, sky130_fd_sc_hd__inv_16, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__inv_6, sky130_fd_sc_hd__inv_8, sky130_fd_sc_hd__lpflow_bleeder_1, sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkbufkapwr_16, sky130_fd_sc_hd__lpflow_clkbufkapwr_2, sky130_fd_sc_hd__lpflow_clkbufkapwr_4, sky130_fd_sc_hd__lpflow_clkbufkapwr_8, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_16, sky130_fd_sc_hd__lpflow_clkinvkapwr_2, sky130_fd_sc_hd__lpflow_clkinvkapwr_4, sky130_fd_sc_hd__lpflow_clkinvkapwr_8, sky130_fd_sc_hd__lpflow_decapkapwr_12, sky130_fd_sc_hd__lpflow_decapkapwr_3, sky130_fd_sc_hd__lpflow_decapkapwr_4, sky130_fd_sc_hd__lpflow_decapkapwr_6, sky130_fd_sc_hd__lpflow_decapkapwr_8, sky130_fd_sc_hd__lpflow_inputiso0n_1, sky130_fd_sc_hd__lpflow_inputiso0p_1, sky130_fd_sc_hd__lpflow_inputiso1n_1, sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_inputisolatch_1, sky130_fd_sc_hd__lpflow_isobufsrc_1, sky130_fd_sc_hd__lpflow_isobufsrc_16, sky130_fd_sc_hd__lpflow_isobufsrc_2, sky130_fd_sc_hd__lpflow_isobufsrc_4, sky130_fd_sc_hd__lpflow_isobufsrc_8, sky130_fd_sc_hd__lpflow_isobufsrckapwr_16, sky130_fd_sc_hd__macro_sparecell, sky130_fd_sc_hd__maj3_1, sky130_fd_sc_hd__maj3_2, sky130_fd_sc_hd__maj3_4, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__mux2_2, sky130_fd_sc_hd__mux2_4, sky130_fd_sc_hd__mux2_8, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__mux2i_2, sky130_fd_sc_hd__mux2i_4, sky130_fd_sc_hd__mux4_1, sky130_fd_sc_hd__mux4_2, sky130_fd_sc_hd__mux4_4, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nand2_2, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand2b_1, sky130_fd_sc_hd__nand2b_2, sky130_fd_sc_hd__nand2b_4, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_2, sky130_fd_sc_hd__nand3_4, sky130_fd_sc_hd__nand3b_1, sky130_fd_sc_hd__nand3b_2, sky130_fd_sc_hd__nand3b_4, sky130_fd_sc_hd__nand4_1, sky130_fd_sc_hd__nand4_2, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__nand4b_1, sky130_fd_sc_hd__nand4b_2, sky130_fd_sc_hd__nand4b_4, sky130_fd_sc_hd__nand4bb_1, sky130_fd_sc_hd__nand4bb_2, sky130_fd_sc_hd__nand4bb_4, sky130_fd_sc_hd__nor2_1, sky130_fd_sc_hd__nor2_2, sky130_fd_sc_hd__nor2_4, sky130_fd_sc_hd__nor2_8, sky130_fd_sc_hd__nor2b_1, sky130_fd_sc_hd__nor2b_2, sky130_fd_sc_hd__nor2b_4, sky130_fd_sc_hd__nor3_1, sky130_fd_sc_hd__nor3_2, sky130_fd_sc_hd__nor3_4, sky130_fd_sc_hd__nor3b_1, sky130_fd_sc_hd__nor3b_2, sky130_fd_sc_hd__nor3b_4, sky130_fd_sc_hd__nor4_1, sky130_fd_sc_hd__nor4_2, sky130_fd_sc_hd__nor4_4, sky130_fd_sc_hd__nor4b_1, sky130_fd_sc_hd__nor4b_2, sky130_fd_sc_hd__nor4b_4, sky130_fd_sc_hd__nor4bb_1, sky130_fd_sc_hd__nor4bb_2, sky130_fd_sc_hd__nor4bb_4, sky130_fd_sc_hd__o2111a_1, sky130_fd_sc_hd__o2111a_2, sky130_fd_sc_hd__o2111a_4, sky130_fd_sc_hd__o2111ai_1, sky130_fd_sc_hd__o2111ai_2, sky130_fd_sc_hd__o2111ai_4, sky130_fd_sc_hd__o211a_1, sky130_fd_sc_hd__o211a_2, sky130_fd_sc_hd__o211a_4, sky130_fd_sc_hd__o211ai_1, sky130_fd_sc_hd__o211ai_2, sky130_fd_sc_hd__o211ai_4, sky130_fd_sc_hd__o21a_1, sky130_fd_sc_hd__o21a_2, sky130_fd_sc_hd__o21a_4, sky130_fd_sc_hd__o21ai_0, sky130_fd_sc_hd__o21ai_1, sky130_fd_sc_hd__o21ai_2, sky130_fd_sc_hd__o21ai_4, sky130_fd_sc_hd__o21ba_1, sky130_fd_sc_hd__o21ba_2, sky130_fd_sc_hd__o21ba_4, sky130_fd_sc_hd__o21bai_1, sky130_fd_sc_hd__o21bai_2, sky130_fd_sc_hd__o21bai_4, sky130_fd_sc_hd__o221a_1, sky130_fd_sc_hd__o221a_2, sky130_fd_sc_hd__o221a_4, sky130_fd_sc_hd__o221ai_1, sky130_fd_sc_hd__o221ai_2, sky130_fd_sc_hd__o221ai_4, sky130_fd_sc_hd__o22a_1, sky130_fd_sc_hd__o22a_2, sky130_fd_sc_hd__o22a_4, sky130_fd_sc_hd__o22ai_1, sky130_fd_sc_hd__o22ai_2, sky130_fd_sc_hd__o22ai_4, sky130_fd_sc_hd__o2bb2a_1, sky130_fd_sc_hd__o2bb2a_2, sky130_fd_sc_hd__o2bb2a_4, sky130_fd_sc_hd__o2bb2ai_1, sky130_fd_sc_hd__o2bb2ai_2, sky130_fd_sc_hd__o2bb2ai_4, sky130_fd_sc_hd__o311a_1, sky130_fd_sc_hd__o311a_2, sky130_fd_sc_hd__o311a_4, sky130_fd_sc_hd__o311ai_0, sky130_fd_sc_hd__o311ai_1, sky130_fd_sc_hd__o311ai_2, sky130_fd_sc_hd__o311ai_4, sky130_fd_sc_hd__o31a_1, sky130_fd_sc_hd__o31a_2, sky130_fd_sc_hd__o31a_4, sky130_fd_sc_hd__o31ai_1, sky130_fd_sc_hd__o31ai_2, sky130_fd_sc_hd__o31ai_4, sky130_fd_sc_hd__o32a_1, sky130_fd_sc_hd__o32a_2, sky130_fd_sc_hd__o32a_4, sky130_fd_sc_hd__o32ai_1, sky130_fd_sc_hd__o32ai_2, sky130_fd_sc_hd__o32ai_4, sky130_fd_sc_hd__o41a_1, sky130_fd_sc_hd__o41a_2, sky130_fd_sc_hd__o41a_4, sky130_fd_sc_hd__o41ai_1, sky130_fd_sc_hd__o41ai_2, sky130_fd_sc_hd__o41ai_4, sky130_fd_sc_hd__or2_0, sky130_fd_sc_hd__or2_1, sky130_fd_sc_hd__or2_2, sky130_fd_sc_hd__or2_4, sky130_fd_sc_hd__or2b_1, sky130_fd_sc_hd__or2b_2, sky130_fd_sc_hd__or2b_4, sky130_fd_sc_hd__or3_1, sky130_fd_sc_hd__or3_2, sky130_fd_sc_hd__or3_4, sky130_fd_sc_hd__or3b_1, sky130_fd_sc_hd__or3b_2, sky130_fd_sc_hd__or3b_4, sky130_fd_sc_hd__or4_1, sky130_fd_sc_hd__or4_2, sky130_fd_sc_hd__or4_4, sky130_fd_sc_hd__or4b_1, sky130_fd_sc_hd__or4b_2, sky130_fd_sc_hd__or4b_4, sky130_fd_sc_hd__or4bb_1, sky130_fd_sc_hd__or4bb_2, sky130_fd_sc_hd__or4bb_4, sky130_fd_sc_hd__probe_p_8, sky130_fd_sc_hd__probec_p_8, sky130_fd_sc_hd__sdfbbn_1, sky130_fd_sc_hd__sdfbbn_2, sky130_fd_sc_hd__sdfbbp_1, sky130_fd_sc_hd__sdfrbp_1, sky130_fd_sc_hd__sdfrbp_2, sky130_fd_sc_hd__sdfrtn_1, sky130_fd_sc_hd__sdfrtp_1, sky130_fd_sc_hd__sdfrtp_2, sky130_fd_sc_hd__sdfrtp_4, sky130_fd_sc_hd__sdfsbp_1, sky130_fd_sc_hd__sdfsbp_2, sky130_fd_sc_hd__sdfstp_1, sky130_fd_sc_hd__sdfstp_2, sky130_fd_sc_hd__sdfstp_4, sky130_fd_sc_hd__sdfxbp_1, sky130_fd_sc_hd__sdfxbp_2, sky130_fd_sc_hd__sdfxtp_1, sky130_fd_sc_hd__sdfxtp_2, sky130_fd_sc_hd__sdfxtp_4, sky130_fd_sc_hd__sdlclkp_1, sky130_fd_sc_hd__sdlclkp_2, sky130_fd_sc_hd__sdlclkp_4, sky130_fd_sc_hd__sedfxbp_1, sky130_fd_sc_hd__sedfxbp_2, sky130_fd_sc_hd__sedfxtp_1, sky130_fd_sc_hd__sedfxtp_2, sky130_fd_sc_hd__sedfxtp_4, sky130_fd_sc_hd__tap_1, sky130_fd_sc_hd__tap_2, sky130_fd_sc_hd__tapvgnd2_1, sky130_fd_sc_hd__tapvgnd_1, sky130_fd_sc_hd__tapvpwrvgnd_1, sky130_fd_sc_hd__xnor2_1, sky130_fd_sc_hd__xnor2_2, sky130_fd_sc_hd__xnor2_4, sky130_fd_sc_hd__xnor3_1, sky130_fd_sc_hd__xnor3_2, sky130_fd_sc_hd__xnor3_4, sky130_fd_sc_hd__xor2_1, sky130_fd_sc_hd__xor2_2, sky130_fd_sc_hd__xor2_4, sky130_fd_sc_hd__xor3_1, sky130_fd_sc_hd__xor3_2, sky130_fd_sc_hd__xor3_4

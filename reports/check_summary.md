# pavelint check summary

Cells: `cells`. Each entry is PASS or the number of violations.

| cell | site_width | abutment | pin_access | lef_match | well_implant | tap_distance |
|---|---|---|---|---|---|---|
| pv_and2_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_and2_2 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_and3_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_aoi21_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_aoi22_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_buf_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_buf_2 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_buf_4 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_buf_8 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_cmp42 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_decap_4 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_eta_csgc | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_eta_xor | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_fa_9t | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_fa_ama1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_fa_ama2 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_fa_ama3 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_fa_ama4 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_fa_ama5 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_fa_mirror | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_fill_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_fill_2 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_fill_4 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_ha | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_inv_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_inv_2 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_inv_4 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_inv_8 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_maj3_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_mux2_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_mux2i_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_nand2_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_nand2_2 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_nand2_4 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_nand3_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_nor2_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_nor2_2 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_nor2_4 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_nor3_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_oai21_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_oai22_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_or2_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_or2_2 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_or3_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_tap_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_tiehi_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_tielo_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_xnor2 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_xor2 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_xor3_1 | PASS | PASS | PASS | PASS | PASS | PASS |

50 cells, 50 clean, 0 failing.
Wall time: 6.56 s.

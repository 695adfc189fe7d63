# pavelint check summary

Cells: `cells`. Each entry is PASS or the number of violations.

| cell | site_width | abutment | pin_access | lef_match | well_implant | tap_distance |
|---|---|---|---|---|---|---|
| pv_buf_2 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_buf_4 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_decap_4 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_fill_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_fill_2 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_fill_4 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_inv_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_inv_2 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_inv_4 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_tap_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_tiehi_1 | PASS | PASS | PASS | PASS | PASS | PASS |
| pv_tielo_1 | PASS | PASS | PASS | PASS | PASS | PASS |

12 cells, 12 clean, 0 failing.
Wall time: 0.75 s.

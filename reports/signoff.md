# Sign-off of the pv_ library

Magic DRC `drc(full)` and the kit's `sky130A_mr.drc` (feol, beol, offgrid, floating_met on)
on each cell between two `pv_tap_1`, and on the abutment array; netgen LVS of the
Magic-extracted cell against its hand-written CDL (kit setup; property errors fail).

| cell | Magic DRC | KLayout DRC | LVS |
|---|---|---|---|
| pv_buf_2 | 0 | 0 | match |
| pv_buf_4 | 0 | 0 | match |
| pv_decap_4 | 0 | 0 | match |
| pv_fill_1 | 0 | 0 | match (no devices) |
| pv_fill_2 | 0 | 0 | match (no devices) |
| pv_fill_4 | 0 | 0 | match (no devices) |
| pv_inv_1 | 0 | 0 | match |
| pv_inv_2 | 0 | 0 | match |
| pv_inv_4 | 0 | 0 | match |
| pv_tap_1 | 0 | 0 | match (no devices) |
| pv_tiehi_1 | 0 | 0 | match |
| pv_tielo_1 | 0 | 0 | match |

Abutment array (885 placements, every ordered pair in N/N, N/FN, FN/N, rows alternating N/FS): Magic 0 errors, KLayout 0 errors.
Sign-off wall time 6.4 s.

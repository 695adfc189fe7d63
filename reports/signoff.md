# Sign-off of the pv_ library

Magic DRC `drc(full)` and the kit's `sky130A_mr.drc` (feol, beol, offgrid, floating_met on)
on each cell between two `pv_tap_1`, and on the abutment array; netgen LVS of the
Magic-extracted cell against its hand-written CDL (kit setup; property errors fail).

| cell | Magic DRC | KLayout DRC | LVS |
|---|---|---|---|
| pv_and2_1 | 0 | 0 | match |
| pv_and2_2 | 0 | 0 | match |
| pv_and3_1 | 0 | 0 | match |
| pv_aoi21_1 | 0 | 0 | match |
| pv_aoi22_1 | 0 | 0 | match |
| pv_buf_1 | 0 | 0 | match |
| pv_buf_2 | 0 | 0 | match |
| pv_buf_4 | 0 | 0 | match |
| pv_buf_8 | 0 | 0 | match |
| pv_cmp42 | 0 | 0 | match |
| pv_decap_4 | 0 | 0 | match |
| pv_eta_csgc | 0 | 0 | match |
| pv_eta_xor | 0 | 0 | match |
| pv_fa_9t | 0 | 0 | match |
| pv_fa_ama1 | 0 | 0 | match |
| pv_fa_ama2 | 0 | 0 | match |
| pv_fa_ama3 | 0 | 0 | match |
| pv_fa_ama4 | 0 | 0 | match |
| pv_fa_ama5 | 0 | 0 | match |
| pv_fa_mirror | 0 | 0 | match |
| pv_fill_1 | 0 | 0 | match (no devices) |
| pv_fill_2 | 0 | 0 | match (no devices) |
| pv_fill_4 | 0 | 0 | match (no devices) |
| pv_ha | 0 | 0 | match |
| pv_inv_1 | 0 | 0 | match |
| pv_inv_2 | 0 | 0 | match |
| pv_inv_4 | 0 | 0 | match |
| pv_inv_8 | 0 | 0 | match |
| pv_maj3_1 | 0 | 0 | match |
| pv_mux2_1 | 0 | 0 | match |
| pv_mux2i_1 | 0 | 0 | match |
| pv_nand2_1 | 0 | 0 | match |
| pv_nand2_2 | 0 | 0 | match |
| pv_nand2_4 | 0 | 0 | match |
| pv_nand3_1 | 0 | 0 | match |
| pv_nor2_1 | 0 | 0 | match |
| pv_nor2_2 | 0 | 0 | match |
| pv_nor2_4 | 0 | 0 | match |
| pv_nor3_1 | 0 | 0 | match |
| pv_oai21_1 | 0 | 0 | match |
| pv_oai22_1 | 0 | 0 | match |
| pv_or2_1 | 0 | 0 | match |
| pv_or2_2 | 0 | 0 | match |
| pv_or3_1 | 0 | 0 | match |
| pv_tap_1 | 0 | 0 | match (no devices) |
| pv_tiehi_1 | 0 | 0 | match |
| pv_tielo_1 | 0 | 0 | match |
| pv_xnor2 | 0 | 0 | match |
| pv_xor2 | 0 | 0 | match |
| pv_xor3_1 | 0 | 0 | match |

Abutment array (17733 placements, every ordered pair in N/N, N/FN, FN/N, rows alternating N/FS, a tap wherever the logic since the last tap would exceed the template's tap pitch of 28.98 um; 1 ordered pairs too wide to fit together between two taps at that pitch, which no legal placement can abut, are placed A | tap | B: not a waiver, every other meeting and orientation is still placed): Magic 0 errors, KLayout 0 errors.
Sign-off wall time 145.9 s.

Pairs placed A | tap | B (widths together exceed the room between two taps): pv_cmp42/pv_cmp42.

## Originality: our cells XOR the kit's cells

50 pv_ cells against 771 kit cells (sky130_fd_sc_hd, sky130_fd_sc_hdll) in the kit cell's 8 orientations, on diff, tap, poly, li1 and met1.
- (ours, kit, orientation) triples compared by device-layer box: 308400
- of those with equal box size, XORed layer by layer: 0
- equal (empty XOR on all five layers): 0

# Extracted functional check

Magic R+C extraction of every cell, simulated in ngspice at tt (25 C, 1.80 V) and ss
(100 C, 1.60 V); every input vector held 2 ns, 5 fF on each output, settled outputs
compared with the Verilog model (lib/pv_cells.v via Icarus). Full-swing cells must settle
within 10% of the rail; reduced-swing cells within their stated swing pv_fa_9t 45%.
Ties: output level with 5 uA load within 10% of the rail. Decap, tap, fill: leakage < 1e-09 A, capacitance reported.

| cell | tt | ss |
|---|---|---|
| pv_and2_1 | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_and2_2 | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_and3_1 | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_aoi21_1 | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_aoi22_1 | PASS: 16 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 16 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_buf_1 | PASS: 2 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 2 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_buf_2 | PASS: 2 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 2 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_buf_4 | PASS: 2 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 2 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_buf_8 | PASS: 2 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 2 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_cmp42 | PASS: 32 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 32 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_decap_4 | PASS: VPWR->VGND leakage 2.112e-16 A, capacitance 6.90 fF | PASS: VPWR->VGND leakage 2.309e-16 A, capacitance 6.80 fF |
| pv_eta_csgc | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_eta_xor | PASS: 8 vectors, worst level 0.1 % of VDD off the rail (limit 10 %) | PASS: 8 vectors, worst level 0.2 % of VDD off the rail (limit 10 %) |
| pv_fa_9t | FAIL: 8 vectors, worst level 49.8 % of VDD off the rail (limit 45 %) (011: S=0.896 V, model 0; 100: CO=0.884 V, model 0; 111: S=0.980 V, model 1) | FAIL: 8 vectors, worst level 85.5 % of VDD off the rail (limit 45 %) (011: S=0.944 V, model 0; 011: CO=0.233 V, model 1; 101: CO=0.826 V, model 1) |
| pv_fa_ama1 | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_fa_ama2 | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_fa_ama3 | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_fa_ama4 | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_fa_ama5 | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_fa_mirror | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_fill_1 | PASS: VPWR->VGND leakage 0.000e+00 A, capacitance 0.34 fF | PASS: VPWR->VGND leakage 0.000e+00 A, capacitance 0.34 fF |
| pv_fill_2 | PASS: VPWR->VGND leakage 0.000e+00 A, capacitance 0.56 fF | PASS: VPWR->VGND leakage 0.000e+00 A, capacitance 0.56 fF |
| pv_fill_4 | PASS: VPWR->VGND leakage 0.000e+00 A, capacitance 1.00 fF | PASS: VPWR->VGND leakage 0.000e+00 A, capacitance 1.00 fF |
| pv_ha | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_inv_1 | PASS: 2 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 2 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_inv_2 | PASS: 2 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 2 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_inv_4 | PASS: 2 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 2 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_inv_8 | PASS: 2 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 2 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_maj3_1 | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_mux2_1 | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_mux2i_1 | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_nand2_1 | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_nand2_2 | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_nand2_4 | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_nand3_1 | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_nor2_1 | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_nor2_2 | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_nor2_4 | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_nor3_1 | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_oai21_1 | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_oai22_1 | PASS: 16 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 16 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_or2_1 | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_or2_2 | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_or3_1 | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_tap_1 | PASS: VPWR->VGND leakage 0.000e+00 A, capacitance 0.34 fF | PASS: VPWR->VGND leakage 0.000e+00 A, capacitance 0.34 fF |
| pv_tiehi_1 | PASS: output 1.760 V at 5 uA load | PASS: output 1.546 V at 5 uA load |
| pv_tielo_1 | PASS: output 0.014 V at 5 uA load | PASS: output 0.022 V at 5 uA load |
| pv_xnor2 | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |
| pv_xor2 | PASS: 4 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 4 vectors, worst level 0.1 % of VDD off the rail (limit 10 %) |
| pv_xor3_1 | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) | PASS: 8 vectors, worst level 0.0 % of VDD off the rail (limit 10 %) |

Wall time 135.7 s.

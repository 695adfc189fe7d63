# Characterisation of the pv_ library

NLDM 5x5 (input slew 20-80 % x output load), delays 50-50 %, extracted R+C netlists. libngspice, one process per (corner, deck of a few cells), models loaded once per process.

Mid point: input slew 0.12247 ns, load = index_2[2] of each output.

| cell | tt worst delay (ns) @ load (pF) | ss worst delay (ns) @ load (pF) |
|---|---|---|
| pv_and2_1 | 0.1978 @ 0.00638 | 0.2827 @ 0.005367 |
| pv_aoi21_1 | 0.264 @ 0.004455 | 0.3406 @ 0.003667 |
| pv_buf_2 | 0.1403 @ 0.008944 | 0.1855 @ 0.007583 |
| pv_buf_4 | 0.213 @ 0.01257 | 0.293 @ 0.01065 |
| pv_decap_4 | no arcs | no arcs |
| pv_eta_csgc | 0.2837 @ 0.006348 | 0.4105 @ 0.005353 |
| pv_eta_xor | 0.4117 @ 0.003413 | 0.552 @ 0.002766 |
| pv_fa_9t | no arcs | no arcs |
| pv_fa_ama1 | 0.4903 @ 0.00634 | 0.7263 @ 0.005339 |
| pv_fa_ama2 | 0.4667 @ 0.006269 | 0.6618 @ 0.005277 |
| pv_fa_ama3 | 0.4479 @ 0.006317 | 0.6353 @ 0.005301 |
| pv_fa_ama4 | 0.3106 @ 0.006352 | 0.4371 @ 0.005353 |
| pv_fa_ama5 | 0.1694 @ 0.006395 | 0.2286 @ 0.005385 |
| pv_fa_mirror | 0.5211 @ 0.006348 | 0.7737 @ 0.005343 |
| pv_fill_1 | no arcs | no arcs |
| pv_fill_2 | no arcs | no arcs |
| pv_fill_4 | no arcs | no arcs |
| pv_ha | 0.4147 @ 0.004539 | 0.5688 @ 0.003728 |
| pv_inv_1 | 0.159 @ 0.00636 | 0.1891 @ 0.005367 |
| pv_inv_2 | 0.131 @ 0.008944 | 0.1539 @ 0.007583 |
| pv_inv_4 | 0.1162 @ 0.01251 | 0.1357 @ 0.01061 |
| pv_mux2_1 | 0.3173 @ 0.006403 | 0.4635 @ 0.00538 |
| pv_nand2_1 | 0.1751 @ 0.006332 | 0.2111 @ 0.005325 |
| pv_nand3_1 | 0.1935 @ 0.006321 | 0.2548 @ 0.004728 |
| pv_nor2_1 | 0.2292 @ 0.004561 | 0.2929 @ 0.003755 |
| pv_nor3_1 | 0.3277 @ 0.003647 | 0.4388 @ 0.002933 |
| pv_oai21_1 | 0.2696 @ 0.004489 | 0.3497 @ 0.003681 |
| pv_or2_1 | 0.2322 @ 0.00638 | 0.3361 @ 0.005367 |
| pv_tap_1 | no arcs | no arcs |
| pv_tiehi_1 | no arcs | no arcs |
| pv_tielo_1 | no arcs | no arcs |
| pv_xnor2 | 0.2798 @ 0.004494 | 0.3653 @ 0.003667 |
| pv_xor2 | 0.2866 @ 0.004353 | 0.3722 @ 0.003585 |

| corner | decks | model loads (s) | sims | sim time (s) | sims/s | arc-edge points | points/s | CPU (s) | corner wall (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 17 | 234.0 | 563 | 1348.5 | 0.42 | 6940 | 5.1 | 1585.3 | 581.3 |
| ss_100C_1v60 | 17 | 232.0 | 564 | 1203.5 | 0.47 | 6929 | 5.8 | 1438.3 | 489.8 |

Wall time: build+extract 5.4 s, corners (parallel) 582.1 s, tt corner 581.3 s, ss corner 489.8 s, total 587.6 s (8 processes; a corner's wall runs from its first deck's start to its last deck's end)

## Warnings

- pv_tap_1: R+C extraction failed (magic did not finish script build/char/ext/pv_tap_1.magic_ext_pex.tcl (rc -11), log build/char/ext/pv_tap_1.magic_ext_pex.log); its leakage uses the LVS extraction (no R, no C)
- pv_fa_9t: reduced swing, listed as dont_use without timing (tt_025C_1v80: static output S = 0.436 V for inputs {'A': 0, 'B': 0, 'CI': 0}, the CDL function says 0 V reached through a degraded ('0w') path: not a full-swing output, its edges cannot be measured with the 20-80 % thresholds; ss_100C_1v60: static output S = 0.328 V for inputs {'A': 0, 'B': 0, 'CI': 0}, the CDL function says 0 V reached through a degraded ('0w') path: not a full-swing output, its edges cannot be measured with the 20-80 % thresholds)

# Characterisation of the pv_ library

NLDM 5x5 (input slew 20-80 % x output load), delays 50-50 %, extracted R+C netlists. libngspice, one process per (corner, deck of a few cells), models loaded once per process.

Mid point: input slew 0.12247 ns, load = index_2[2] of each output.

| cell | tt worst delay (ns) @ load (pF) | ss worst delay (ns) @ load (pF) |
|---|---|---|
| pv_and2_1 | 0.1977 @ 0.00638 | 0.2827 @ 0.005367 |
| pv_and3_1 | 0.2395 @ 0.006395 | 0.3686 @ 0.005376 |
| pv_aoi21_1 | 0.264 @ 0.004455 | 0.3406 @ 0.003667 |
| pv_aoi22_1 | 0.3052 @ 0.004376 | 0.3996 @ 0.003592 |
| pv_buf_2 | 0.1403 @ 0.008972 | 0.1853 @ 0.007583 |
| pv_buf_4 | 0.2128 @ 0.01259 | 0.2929 @ 0.01068 |
| pv_decap_4 | no arcs | no arcs |
| pv_eta_csgc | 0.2836 @ 0.006348 | 0.4107 @ 0.005357 |
| pv_eta_xor | 0.4116 @ 0.003413 | 0.5519 @ 0.002766 |
| pv_fa_9t | no arcs | no arcs |
| pv_fa_ama1 | 0.4904 @ 0.00634 | 0.7269 @ 0.005339 |
| pv_fa_ama2 | 0.4666 @ 0.006273 | 0.6617 @ 0.005277 |
| pv_fa_ama3 | 0.4477 @ 0.006317 | 0.6352 @ 0.005301 |
| pv_fa_ama4 | 0.3105 @ 0.006352 | 0.437 @ 0.005353 |
| pv_fa_ama5 | 0.1694 @ 0.006399 | 0.2285 @ 0.005385 |
| pv_fa_mirror | 0.5209 @ 0.006352 | 0.7738 @ 0.005343 |
| pv_fill_1 | no arcs | no arcs |
| pv_fill_2 | no arcs | no arcs |
| pv_fill_4 | no arcs | no arcs |
| pv_ha | 0.4146 @ 0.004539 | 0.5686 @ 0.003728 |
| pv_inv_1 | 0.1591 @ 0.006364 | 0.189 @ 0.005367 |
| pv_inv_2 | 0.1311 @ 0.008972 | 0.1539 @ 0.007583 |
| pv_inv_4 | 0.1161 @ 0.01251 | 0.1356 @ 0.01061 |
| pv_maj3_1 | 0.3001 @ 0.00634 | 0.4395 @ 0.005343 |
| pv_mux2_1 | 0.3172 @ 0.006403 | 0.4637 @ 0.00538 |
| pv_mux2i_1 | 0.299 @ 0.004324 | 0.3915 @ 0.003557 |
| pv_nand2_1 | 0.1751 @ 0.006332 | 0.2112 @ 0.005329 |
| pv_nand2_2 | 0.1498 @ 0.008746 | 0.1813 @ 0.007416 |
| pv_nand3_1 | 0.1935 @ 0.006325 | 0.2548 @ 0.004728 |
| pv_nor2_1 | 0.2289 @ 0.004561 | 0.2924 @ 0.003755 |
| pv_nor2_2 | 0.1941 @ 0.006407 | 0.2501 @ 0.005292 |
| pv_nor3_1 | 0.3277 @ 0.003647 | 0.4388 @ 0.002933 |
| pv_oai21_1 | 0.2695 @ 0.004489 | 0.3496 @ 0.003681 |
| pv_oai22_1 | 0.301 @ 0.004393 | 0.3968 @ 0.003564 |
| pv_or2_1 | 0.2319 @ 0.00638 | 0.3355 @ 0.005367 |
| pv_or3_1 | 0.3405 @ 0.006387 | 0.5153 @ 0.005371 |
| pv_tap_1 | no arcs | no arcs |
| pv_tiehi_1 | no arcs | no arcs |
| pv_tielo_1 | no arcs | no arcs |
| pv_xnor2 | 0.2798 @ 0.004494 | 0.3653 @ 0.003667 |
| pv_xor2 | 0.2866 @ 0.004353 | 0.3722 @ 0.003585 |

| corner | decks | model loads (s) | sims | sim time (s) | sims/s | arc-edge points | points/s | CPU (s) | corner wall (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 24 | 365.3 | 813 | 1972.8 | 0.41 | 9396 | 4.8 | 2342.2 | 605.7 |
| ss_100C_1v60 | 24 | 358.6 | 813 | 1738.6 | 0.47 | 9396 | 5.4 | 2101.1 | 559.4 |

Wall time: build+extract 5.9 s, corners (parallel) 606.8 s, tt corner 605.7 s, ss corner 559.4 s, total 613.0 s (8 processes; a corner's wall runs from its first deck's start to its last deck's end)

## Warnings

- pv_tap_1: R+C extraction failed (magic did not finish script build/char/ext/pv_tap_1.magic_ext_pex.tcl (rc -11), log build/char/ext/pv_tap_1.magic_ext_pex.log); its leakage uses the LVS extraction (no R, no C)
- pv_fa_9t: reduced swing, listed as dont_use without timing (tt_025C_1v80: static output S = 0.436 V for inputs {'A': 0, 'B': 0, 'CI': 0}, the CDL function says 0 V reached through a degraded ('0w') path: not a full-swing output, its edges cannot be measured with the 20-80 % thresholds; ss_100C_1v60: static output S = 0.328 V for inputs {'A': 0, 'B': 0, 'CI': 0}, the CDL function says 0 V reached through a degraded ('0w') path: not a full-swing output, its edges cannot be measured with the 20-80 % thresholds)

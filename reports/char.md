# Characterisation of the pv_ library

NLDM 5x5 (input slew 20-80 % x output load), delays 50-50 %, extracted R+C netlists. libngspice, one process per (corner, deck of a few cells), models loaded once per process.

Mid point: input slew 0.12247 ns, load = index_2[2] of each output.

| cell | tt worst delay (ns) @ load (pF) | ss worst delay (ns) @ load (pF) |
|---|---|---|
| pv_and2_1 | 0.1978 @ 0.00638 | 0.2829 @ 0.005367 |
| pv_and3_1 | 0.2396 @ 0.006395 | 0.3687 @ 0.005376 |
| pv_aoi21_1 | 0.264 @ 0.004455 | 0.3405 @ 0.003667 |
| pv_aoi22_1 | 0.3051 @ 0.004376 | 0.3992 @ 0.003592 |
| pv_buf_2 | 0.1403 @ 0.008972 | 0.1853 @ 0.007583 |
| pv_buf_4 | 0.2128 @ 0.01259 | 0.2928 @ 0.01068 |
| pv_cmp42 | 1.015 @ 0.006348 | 1.562 @ 0.005334 |
| pv_decap_4 | no arcs | no arcs |
| pv_eta_csgc | 0.2836 @ 0.006348 | 0.4105 @ 0.005357 |
| pv_eta_xor | 0.4115 @ 0.003413 | 0.5516 @ 0.002766 |
| pv_fa_9t | no arcs | no arcs |
| pv_fa_ama1 | 0.4906 @ 0.006344 | 0.7269 @ 0.005339 |
| pv_fa_ama2 | 0.4667 @ 0.006273 | 0.6617 @ 0.005277 |
| pv_fa_ama3 | 0.4479 @ 0.006317 | 0.6352 @ 0.005301 |
| pv_fa_ama4 | 0.3106 @ 0.006352 | 0.437 @ 0.005353 |
| pv_fa_ama5 | 0.1695 @ 0.006399 | 0.2283 @ 0.005385 |
| pv_fa_mirror | 0.5211 @ 0.006352 | 0.7739 @ 0.005343 |
| pv_fill_1 | no arcs | no arcs |
| pv_fill_2 | no arcs | no arcs |
| pv_fill_4 | no arcs | no arcs |
| pv_ha | 0.4148 @ 0.004539 | 0.5686 @ 0.003728 |
| pv_inv_1 | 0.159 @ 0.006364 | 0.1888 @ 0.005367 |
| pv_inv_2 | 0.1311 @ 0.008972 | 0.1538 @ 0.007583 |
| pv_inv_4 | 0.1161 @ 0.01251 | 0.1355 @ 0.01061 |
| pv_maj3_1 | 0.3001 @ 0.00634 | 0.4393 @ 0.005343 |
| pv_mux2_1 | 0.3171 @ 0.006403 | 0.4634 @ 0.00538 |
| pv_mux2i_1 | 0.299 @ 0.004324 | 0.3911 @ 0.003557 |
| pv_nand2_1 | 0.1748 @ 0.006332 | 0.2102 @ 0.005325 |
| pv_nand2_2 | 0.1497 @ 0.008746 | 0.1809 @ 0.007416 |
| pv_nand3_1 | 0.1926 @ 0.006321 | 0.2548 @ 0.004728 |
| pv_nor2_1 | 0.2289 @ 0.004561 | 0.2924 @ 0.003755 |
| pv_nor2_2 | 0.1937 @ 0.006407 | 0.2493 @ 0.005292 |
| pv_nor3_1 | 0.3277 @ 0.003647 | 0.4388 @ 0.002933 |
| pv_oai21_1 | 0.2695 @ 0.004489 | 0.3495 @ 0.003681 |
| pv_oai22_1 | 0.3009 @ 0.004393 | 0.3967 @ 0.003564 |
| pv_or2_1 | 0.2319 @ 0.00638 | 0.3353 @ 0.005367 |
| pv_or3_1 | 0.3405 @ 0.006387 | 0.515 @ 0.005371 |
| pv_tap_1 | no arcs | no arcs |
| pv_tiehi_1 | no arcs | no arcs |
| pv_tielo_1 | no arcs | no arcs |
| pv_xnor2 | 0.2797 @ 0.004494 | 0.365 @ 0.003667 |
| pv_xor2 | 0.2865 @ 0.004353 | 0.372 @ 0.003585 |

| corner | decks | model loads (s) | sims | sim time (s) | sims/s | arc-edge points | points/s | CPU (s) | corner wall (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 25 | 32.4 | 3980 | 707.7 | 5.62 | 11610 | 16.4 | 774.7 | 445.5 |
| ss_100C_1v60 | 25 | 37.0 | 4034 | 639.2 | 6.31 | 11556 | 18.1 | 707.9 | 434.6 |

Wall time: build+extract 8.9 s, corners (parallel) 446.5 s, tt corner 445.5 s, ss corner 434.6 s, total 455.5 s (8 processes; a corner's wall runs from its first deck's start to its last deck's end)

## Warnings

- pv_fa_9t: reduced swing, listed as dont_use without timing (tt_025C_1v80: static output S = 0.436 V for inputs {'A': 0, 'B': 0, 'CI': 0}, the CDL function says 0 V reached through a degraded ('0w') path: not a full-swing output, its edges cannot be measured with the 20-80 % thresholds; ss_100C_1v60: static output S = 0.328 V for inputs {'A': 0, 'B': 0, 'CI': 0}, the CDL function says 0 V reached through a degraded ('0w') path: not a full-swing output, its edges cannot be measured with the 20-80 % thresholds)

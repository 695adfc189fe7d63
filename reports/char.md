# Characterisation of the pv_ library

NLDM 5x5 (input slew 20-80 % x output load), delays 50-50 %, extracted R+C netlists. libngspice, one process per (corner, deck of a few cells), models loaded once per process.

Mid point: input slew 0.12247 ns, load = index_2[2] of each output.

| cell | tt worst delay (ns) @ load (pF) | ss worst delay (ns) @ load (pF) | ff worst delay (ns) @ load (pF) |
|---|---|---|---|
| pv_and2_1 | 0.1978 @ 0.00638 | 0.2829 @ 0.005367 | 0.151 @ 0.007176 |
| pv_and3_1 | 0.2396 @ 0.006395 | 0.3687 @ 0.005376 | 0.1788 @ 0.007211 |
| pv_aoi21_1 | 0.264 @ 0.004455 | 0.3405 @ 0.003667 | 0.2161 @ 0.005123 |
| pv_aoi22_1 | 0.3051 @ 0.004376 | 0.3992 @ 0.003592 | 0.2465 @ 0.00504 |
| pv_buf_2 | 0.1403 @ 0.008972 | 0.1853 @ 0.007583 | 0.1131 @ 0.01005 |
| pv_buf_4 | 0.2128 @ 0.01259 | 0.2928 @ 0.01068 | 0.1686 @ 0.01411 |
| pv_cmp42 | 1.015 @ 0.006348 | 1.562 @ 0.005334 | 0.7288 @ 0.007141 |
| pv_decap_4 | no arcs | no arcs | no arcs |
| pv_eta_csgc | 0.2836 @ 0.006348 | 0.4105 @ 0.005357 | 0.2132 @ 0.007141 |
| pv_eta_xor | 0.4115 @ 0.003413 | 0.5516 @ 0.002766 | 0.3249 @ 0.003969 |
| pv_fa_9t | no arcs | no arcs | no arcs |
| pv_fa_ama1 | 0.4906 @ 0.006344 | 0.7269 @ 0.005339 | 0.3656 @ 0.007141 |
| pv_fa_ama2 | 0.4667 @ 0.006273 | 0.6617 @ 0.005277 | 0.3586 @ 0.007064 |
| pv_fa_ama3 | 0.4479 @ 0.006317 | 0.6352 @ 0.005301 | 0.3442 @ 0.007141 |
| pv_fa_ama4 | 0.3106 @ 0.006352 | 0.437 @ 0.005353 | 0.2441 @ 0.007141 |
| pv_fa_ama5 | 0.1695 @ 0.006399 | 0.2283 @ 0.005385 | 0.1312 @ 0.007211 |
| pv_fa_mirror | 0.5206 @ 0.006364 | 0.7753 @ 0.005357 | 0.388 @ 0.007176 |
| pv_fill_1 | no arcs | no arcs | no arcs |
| pv_fill_2 | no arcs | no arcs | no arcs |
| pv_fill_4 | no arcs | no arcs | no arcs |
| pv_ha | 0.3281 @ 0.01002 | 0.4714 @ 0.008602 | 0.2578 @ 0.01093 |
| pv_inv_1 | 0.159 @ 0.006364 | 0.1888 @ 0.005367 | 0.1394 @ 0.007176 |
| pv_inv_2 | 0.1311 @ 0.008972 | 0.1538 @ 0.007583 | 0.1156 @ 0.01005 |
| pv_inv_4 | 0.1161 @ 0.01251 | 0.1355 @ 0.01061 | 0.1028 @ 0.01405 |
| pv_maj3_1 | 0.3001 @ 0.00634 | 0.4393 @ 0.005343 | 0.2239 @ 0.007141 |
| pv_mux2_1 | 0.3171 @ 0.006403 | 0.4634 @ 0.00538 | 0.2368 @ 0.007211 |
| pv_mux2i_1 | 0.299 @ 0.004324 | 0.3911 @ 0.003557 | 0.2421 @ 0.00497 |
| pv_nand2_1 | 0.1748 @ 0.006332 | 0.2102 @ 0.005325 | 0.1514 @ 0.007141 |
| pv_nand2_2 | 0.1497 @ 0.008746 | 0.1809 @ 0.007416 | 0.1293 @ 0.009823 |
| pv_nand3_1 | 0.1926 @ 0.006321 | 0.2548 @ 0.004728 | 0.1652 @ 0.007141 |
| pv_nor2_1 | 0.2289 @ 0.004561 | 0.2924 @ 0.003755 | 0.1898 @ 0.005249 |
| pv_nor2_2 | 0.1937 @ 0.006407 | 0.2493 @ 0.005292 | 0.1599 @ 0.007348 |
| pv_nor3_1 | 0.3277 @ 0.003647 | 0.4388 @ 0.002933 | 0.261 @ 0.004266 |
| pv_oai21_1 | 0.2695 @ 0.004489 | 0.3495 @ 0.003681 | 0.2198 @ 0.005182 |
| pv_oai22_1 | 0.3009 @ 0.004393 | 0.3967 @ 0.003564 | 0.2419 @ 0.005104 |
| pv_or2_1 | 0.2319 @ 0.00638 | 0.3353 @ 0.005367 | 0.1758 @ 0.007176 |
| pv_or3_1 | 0.3405 @ 0.006387 | 0.515 @ 0.005371 | 0.2475 @ 0.007211 |
| pv_tap_1 | no arcs | no arcs | no arcs |
| pv_tiehi_1 | no arcs | no arcs | no arcs |
| pv_tielo_1 | no arcs | no arcs | no arcs |
| pv_xnor2 | 0.2797 @ 0.004494 | 0.365 @ 0.003667 | 0.227 @ 0.005201 |
| pv_xor2 | 0.2475 @ 0.005604 | 0.3568 @ 0.004674 | 0.2083 @ 0.006285 |

| corner | decks | model loads (s) | sims | sim time (s) | sims/s | arc-edge points | points/s | CPU (s) | corner wall (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 25 | 36.9 | 4034 | 683.6 | 5.90 | 11610 | 17.0 | 755.2 | 498.5 |
| ss_100C_1v60 | 25 | 35.1 | 4088 | 630.1 | 6.49 | 11556 | 18.3 | 697.4 | 484.1 |
| ff_n40C_1v95 | 25 | 36.0 | 4034 | 702.9 | 5.74 | 11664 | 16.6 | 775.3 | 493.7 |

Wall time: build+extract 8.7 s, corners (parallel) 499.6 s, tt corner 498.5 s, ss corner 484.1 s, ff corner 493.7 s, total 508.6 s (8 processes; a corner's wall runs from its first deck's start to its last deck's end)

## Warnings

- pv_fa_9t: reduced swing, listed as dont_use without timing (tt_025C_1v80: static output S = 0.436 V for inputs {'A': 0, 'B': 0, 'CI': 0}, the CDL function says 0 V reached through a degraded ('0w') path: not a full-swing output, its edges cannot be measured with the 20-80 % thresholds; ss_100C_1v60: static output S = 0.328 V for inputs {'A': 0, 'B': 0, 'CI': 0}, the CDL function says 0 V reached through a degraded ('0w') path: not a full-swing output, its edges cannot be measured with the 20-80 % thresholds; ff_n40C_1v95: static output S = 0.516 V for inputs {'A': 0, 'B': 0, 'CI': 0}, the CDL function says 0 V reached through a degraded ('0w') path: not a full-swing output, its edges cannot be measured with the 20-80 % thresholds)

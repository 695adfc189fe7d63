# Characterisation of the pv_ library

NLDM 5x5 (input slew 20-80 % x output load), delays 50-50 %, extracted R+C netlists. libngspice, one process per (corner, deck of a few cells), models loaded once per process.

Mid point: input slew 0.12247 ns, load = index_2[2] of each output.

| cell | tt worst delay (ns) @ load (pF) | ss worst delay (ns) @ load (pF) | ff worst delay (ns) @ load (pF) |
|---|---|---|---|
| pv_and2_1 | 0.1926 @ 0.007039 | 0.2767 @ 0.006012 | 0.1494 @ 0.007681 |
| pv_and2_2 | 0.1928 @ 0.009975 | 0.2877 @ 0.008573 | 0.153 @ 0.01084 |
| pv_and3_1 | 0.2376 @ 0.00706 | 0.3694 @ 0.006029 | 0.1784 @ 0.007714 |
| pv_aoi21_1 | 0.2417 @ 0.004945 | 0.3064 @ 0.004129 | 0.2039 @ 0.00555 |
| pv_aoi22_1 | 0.2767 @ 0.004863 | 0.355 @ 0.00405 | 0.231 @ 0.005459 |
| pv_buf_1 | 0.1622 @ 0.007057 | 0.2179 @ 0.006033 | 0.1278 @ 0.007714 |
| pv_buf_2 | 0.1406 @ 0.0099 | 0.1845 @ 0.008515 | 0.1136 @ 0.01079 |
| pv_buf_4 | 0.2106 @ 0.01395 | 0.2863 @ 0.012 | 0.1704 @ 0.01518 |
| pv_buf_8 | 0.1991 @ 0.01946 | 0.2692 @ 0.01679 | 0.162 @ 0.02115 |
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
| pv_inv_1 | 0.1487 @ 0.007057 | 0.1743 @ 0.006037 | 0.1327 @ 0.007714 |
| pv_inv_2 | 0.1238 @ 0.009925 | 0.1436 @ 0.008515 | 0.1107 @ 0.01079 |
| pv_inv_4 | 0.1108 @ 0.01377 | 0.1278 @ 0.01185 | 0.09883 @ 0.015 |
| pv_inv_8 | 0.1024 @ 0.01904 | 0.1177 @ 0.01646 | 0.09046 @ 0.0207 |
| pv_maj3_1 | 0.3001 @ 0.00634 | 0.4393 @ 0.005343 | 0.2239 @ 0.007141 |
| pv_mux2_1 | 0.3009 @ 0.007071 | 0.4322 @ 0.006037 | 0.2307 @ 0.007714 |
| pv_mux2i_1 | 0.272 @ 0.004817 | 0.3494 @ 0.004019 | 0.2268 @ 0.005399 |
| pv_nand2_1 | 0.1618 @ 0.007025 | 0.1906 @ 0.005801 | 0.1434 @ 0.007681 |
| pv_nand2_2 | 0.1385 @ 0.009566 | 0.1641 @ 0.008185 | 0.1223 @ 0.01044 |
| pv_nand2_4 | 0.1291 @ 0.01355 | 0.1528 @ 0.01153 | 0.1139 @ 0.01477 |
| pv_nand3_1 | 0.1926 @ 0.006321 | 0.2548 @ 0.004728 | 0.1652 @ 0.007141 |
| pv_nor2_1 | 0.2111 @ 0.005084 | 0.2654 @ 0.004237 | 0.1799 @ 0.005714 |
| pv_nor2_2 | 0.1794 @ 0.007141 | 0.2266 @ 0.005967 | 0.152 @ 0.007969 |
| pv_nor2_4 | 0.1615 @ 0.009925 | 0.2051 @ 0.008337 | 0.1366 @ 0.01111 |
| pv_nor3_1 | 0.2978 @ 0.004093 | 0.3923 @ 0.003339 | 0.244 @ 0.004669 |
| pv_oai21_1 | 0.2443 @ 0.005015 | 0.311 @ 0.004165 | 0.2056 @ 0.005639 |
| pv_oai22_1 | 0.2697 @ 0.004919 | 0.3485 @ 0.00405 | 0.2245 @ 0.005559 |
| pv_or2_1 | 0.2258 @ 0.007036 | 0.3217 @ 0.006012 | 0.1749 @ 0.007681 |
| pv_or2_2 | 0.2575 @ 0.009925 | 0.3702 @ 0.008515 | 0.1986 @ 0.01082 |
| pv_or3_1 | 0.3236 @ 0.007046 | 0.4808 @ 0.006021 | 0.2417 @ 0.007714 |
| pv_tap_1 | no arcs | no arcs | no arcs |
| pv_tiehi_1 | no arcs | no arcs | no arcs |
| pv_tielo_1 | no arcs | no arcs | no arcs |
| pv_xnor2 | 0.2544 @ 0.00501 | 0.3258 @ 0.004147 | 0.2134 @ 0.005648 |
| pv_xor2 | 0.2475 @ 0.005604 | 0.3568 @ 0.004674 | 0.2083 @ 0.006285 |
| pv_xor3_1 | 0.4778 @ 0.006364 | 0.7115 @ 0.005357 | 0.358 @ 0.007176 |

| corner | decks | model loads (s) | sims | sim time (s) | sims/s | arc-edge points | points/s | CPU (s) | corner wall (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 28 | 30.5 | 4631 | 652.4 | 7.10 | 12852 | 19.7 | 712.0 | 504.3 |
| ss_100C_1v60 | 28 | 30.9 | 4685 | 609.7 | 7.68 | 12798 | 21.0 | 667.9 | 508.2 |
| ff_n40C_1v95 | 28 | 30.4 | 4631 | 689.0 | 6.72 | 12906 | 18.7 | 749.8 | 515.3 |

Wall time: build+extract 10.7 s, corners (parallel) 516.4 s, tt corner 504.3 s, ss corner 508.2 s, ff corner 515.3 s, total 527.4 s (6 processes; a corner's wall runs from its first deck's start to its last deck's end)

## Warnings

- pv_fa_9t: reduced swing, listed as dont_use without timing (tt_025C_1v80: static output S = 0.436 V for inputs {'A': 0, 'B': 0, 'CI': 0}, the CDL function says 0 V reached through a degraded ('0w') path: not a full-swing output, its edges cannot be measured with the 20-80 % thresholds; ss_100C_1v60: static output S = 0.328 V for inputs {'A': 0, 'B': 0, 'CI': 0}, the CDL function says 0 V reached through a degraded ('0w') path: not a full-swing output, its edges cannot be measured with the 20-80 % thresholds; ff_n40C_1v95: static output S = 0.516 V for inputs {'A': 0, 'B': 0, 'CI': 0}, the CDL function says 0 V reached through a degraded ('0w') path: not a full-swing output, its edges cannot be measured with the 20-80 % thresholds)

# pv_eta_csgc

Class `CORE`. 3 input(s), 1 output(s).

![pv_eta_csgc layout](pv_eta_csgc.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| CTLO | `(A&B)\|(CTLI)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | CTLI | CTLO |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Physical

| quantity | value |
|---|---|
| width | 2.760 um (6 sites of 0.46 um) |
| height | 2.38 um |
| area | 6.5688 um2 |
| transistors | 8 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 1.799 | 1.758 |
| B | input | signal | li1 | 1.861 | 1.822 |
| CTLI | input | signal | li1 | 1.731 | 1.692 |
| CTLO | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01603 nW.

Worst delay at the mid table point: 0.2836 ns (CTLI -> CTLO).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> CTLO | - | 0.1225 | 0.006348 | 0.2023 | 0.2586 |
| B -> CTLO | - | 0.1225 | 0.006348 | 0.2021 | 0.2241 |
| CTLI -> CTLO | - | 0.1225 | 0.006348 | 0.1954 | 0.2836 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> CTLO | - | 0.004653 | 0.01258 |
| B -> CTLO | - | 0.004582 | 0.0108 |
| CTLI -> CTLO | - | 0.006336 | 0.01345 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.01673 nW.

Worst delay at the mid table point: 0.4105 ns (CTLI -> CTLO).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> CTLO | - | 0.1225 | 0.005357 | 0.2908 | 0.3707 |
| B -> CTLO | - | 0.1225 | 0.005357 | 0.2834 | 0.324 |
| CTLI -> CTLO | - | 0.1225 | 0.005357 | 0.265 | 0.4105 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> CTLO | - | 0.003903 | 0.01011 |
| B -> CTLO | - | 0.003854 | 0.008766 |
| CTLI -> CTLO | - | 0.005408 | 0.01075 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

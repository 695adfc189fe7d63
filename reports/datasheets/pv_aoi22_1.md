# pv_aoi22_1

Class `CORE`. 4 input(s), 1 output(s).

![pv_aoi22_1 layout](pv_aoi22_1.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| Y | `(!A1&!B1)\|(!A1&!B2)\|(!A2&!B1)\|(!A2&!B2)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A1 | A2 | B1 | B2 | Y |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 1 |
| 0 | 0 | 0 | 1 | 1 |
| 0 | 0 | 1 | 0 | 1 |
| 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 0 | 1 | 1 |
| 0 | 1 | 1 | 0 | 1 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 0 | 0 |
| 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 1 | 0 |

## Physical

| quantity | value |
|---|---|
| width | 2.300 um (5 sites of 0.46 um) |
| height | 2.38 um |
| area | 5.4740 um2 |
| transistors | 8 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A1 | input | signal | li1 | 1.821 | 1.776 |
| A2 | input | signal | li1 | 2.049 | 2.005 |
| B2 | input | signal | li1 | 2.059 | 2.015 |
| B1 | input | signal | li1 | 1.869 | 1.824 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.0118 nW.

Worst delay at the mid table point: 0.3052 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A1 -> Y | - | 0.1225 | 0.004376 | 0.3052 | 0.1313 |
| A2 -> Y | - | 0.1225 | 0.004376 | 0.2835 | 0.1326 |
| B1 -> Y | - | 0.1225 | 0.004376 | 0.2711 | 0.1089 |
| B2 -> Y | - | 0.1225 | 0.004376 | 0.2485 | 0.1095 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A1 -> Y | - | 0.01251 | 0.002378 |
| A2 -> Y | - | 0.01083 | 0.00237 |
| B1 -> Y | - | 0.009836 | 0.0001218 |
| B2 -> Y | - | 0.008084 | 0.000113 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.01161 nW.

Worst delay at the mid table point: 0.3996 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A1 -> Y | - | 0.1225 | 0.003592 | 0.3996 | 0.2018 |
| A2 -> Y | - | 0.1225 | 0.003592 | 0.37 | 0.1966 |
| B1 -> Y | - | 0.1225 | 0.003592 | 0.3479 | 0.1611 |
| B2 -> Y | - | 0.1225 | 0.003592 | 0.3167 | 0.1544 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A1 -> Y | - | 0.009858 | 0.002158 |
| A2 -> Y | - | 0.008609 | 0.002157 |
| B1 -> Y | - | 0.007851 | 0.0002306 |
| B2 -> Y | - | 0.006532 | 0.0002212 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

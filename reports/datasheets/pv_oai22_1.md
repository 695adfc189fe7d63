# pv_oai22_1

Class `CORE`. 4 input(s), 1 output(s).

![pv_oai22_1 layout](pv_oai22_1.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| Y | `(!A1&!A2)\|(!B1&!B2)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A1 | A2 | B1 | B2 | Y |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 1 |
| 0 | 0 | 0 | 1 | 1 |
| 0 | 0 | 1 | 0 | 1 |
| 0 | 0 | 1 | 1 | 1 |
| 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 0 |
| 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 1 | 0 |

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
| A1 | input | signal | li1 | 1.800 | 1.756 |
| A2 | input | signal | li1 | 1.912 | 1.867 |
| B2 | input | signal | li1 | 1.943 | 1.900 |
| B1 | input | signal | li1 | 1.834 | 1.791 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01211 nW.

Worst delay at the mid table point: 0.3009 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A1 -> Y | - | 0.1225 | 0.004393 | 0.3009 | 0.1424 |
| A2 -> Y | - | 0.1225 | 0.004393 | 0.2864 | 0.1336 |
| B1 -> Y | - | 0.1225 | 0.004393 | 0.244 | 0.1316 |
| B2 -> Y | - | 0.1225 | 0.004393 | 0.2246 | 0.1211 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A1 -> Y | - | 0.01361 | 0.001628 |
| A2 -> Y | - | 0.0122 | 0.0008197 |
| B1 -> Y | - | 0.009139 | 0.001889 |
| B2 -> Y | - | 0.007645 | 0.0006229 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.01267 nW.

Worst delay at the mid table point: 0.3967 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A1 -> Y | - | 0.1225 | 0.003564 | 0.3967 | 0.2193 |
| A2 -> Y | - | 0.1225 | 0.003564 | 0.3727 | 0.2035 |
| B1 -> Y | - | 0.1225 | 0.003564 | 0.3154 | 0.1918 |
| B2 -> Y | - | 0.1225 | 0.003564 | 0.2839 | 0.1724 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A1 -> Y | - | 0.01082 | 0.001532 |
| A2 -> Y | - | 0.009774 | 0.0008268 |
| B1 -> Y | - | 0.007398 | 0.001772 |
| B2 -> Y | - | 0.006287 | 0.0006515 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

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
| A1 | input | signal | li1 | 1.801 | 1.756 |
| A2 | input | signal | li1 | 1.913 | 1.867 |
| B2 | input | signal | li1 | 1.944 | 1.901 |
| B1 | input | signal | li1 | 1.835 | 1.791 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01211 nW.

Worst delay at the mid table point: 0.301 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A1 -> Y | - | 0.1225 | 0.004393 | 0.301 | 0.1424 |
| A2 -> Y | - | 0.1225 | 0.004393 | 0.2866 | 0.1336 |
| B1 -> Y | - | 0.1225 | 0.004393 | 0.244 | 0.1317 |
| B2 -> Y | - | 0.1225 | 0.004393 | 0.2247 | 0.1211 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A1 -> Y | - | 0.01361 | 0.001626 |
| A2 -> Y | - | 0.0122 | 0.0008192 |
| B1 -> Y | - | 0.009137 | 0.001885 |
| B2 -> Y | - | 0.007644 | 0.0006207 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.01267 nW.

Worst delay at the mid table point: 0.3968 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A1 -> Y | - | 0.1225 | 0.003564 | 0.3968 | 0.2194 |
| A2 -> Y | - | 0.1225 | 0.003564 | 0.3729 | 0.2035 |
| B1 -> Y | - | 0.1225 | 0.003564 | 0.3155 | 0.1921 |
| B2 -> Y | - | 0.1225 | 0.003564 | 0.2841 | 0.1727 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A1 -> Y | - | 0.01082 | 0.00153 |
| A2 -> Y | - | 0.009773 | 0.0008263 |
| B1 -> Y | - | 0.007395 | 0.001769 |
| B2 -> Y | - | 0.006285 | 0.0006496 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

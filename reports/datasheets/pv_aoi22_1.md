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
| A1 | input | signal | li1 | 1.980 | 1.935 |
| A2 | input | signal | li1 | 2.207 | 2.164 |
| B2 | input | signal | li1 | 2.223 | 2.180 |
| B1 | input | signal | li1 | 2.033 | 1.988 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01182 nW.

Worst delay at the mid table point: 0.2767 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A1 -> Y | - | 0.1225 | 0.004863 | 0.2767 | 0.1426 |
| A2 -> Y | - | 0.1225 | 0.004863 | 0.2593 | 0.1437 |
| B1 -> Y | - | 0.1225 | 0.004863 | 0.2438 | 0.1153 |
| B2 -> Y | - | 0.1225 | 0.004863 | 0.2255 | 0.1157 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A1 -> Y | - | 0.01347 | 0.002777 |
| A2 -> Y | - | 0.01181 | 0.002769 |
| B1 -> Y | - | 0.0104 | 4.996e-05 |
| B2 -> Y | - | 0.008661 | 3.5e-05 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.01171 nW.

Worst delay at the mid table point: 0.355 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A1 -> Y | - | 0.1225 | 0.00405 | 0.355 | 0.2221 |
| A2 -> Y | - | 0.1225 | 0.00405 | 0.3317 | 0.2165 |
| B1 -> Y | - | 0.1225 | 0.00405 | 0.3065 | 0.1721 |
| B2 -> Y | - | 0.1225 | 0.00405 | 0.2819 | 0.165 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A1 -> Y | - | 0.0106 | 0.002532 |
| A2 -> Y | - | 0.009371 | 0.002533 |
| B1 -> Y | - | 0.008295 | 0.0001998 |
| B2 -> Y | - | 0.006991 | 0.0001856 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

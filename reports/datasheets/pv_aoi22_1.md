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
| A1 | input | signal | li1 | 1.825 | 1.774 |
| A2 | input | signal | li1 | 2.052 | 2.002 |
| B2 | input | signal | li1 | 2.062 | 2.013 |
| B1 | input | signal | li1 | 1.872 | 1.821 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.0118 nW.

Worst delay at the mid table point: 0.3051 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A1 -> Y | - | 0.1225 | 0.004376 | 0.3051 | 0.1313 |
| A2 -> Y | - | 0.1225 | 0.004376 | 0.2835 | 0.1325 |
| B1 -> Y | - | 0.1225 | 0.004376 | 0.271 | 0.1089 |
| B2 -> Y | - | 0.1225 | 0.004376 | 0.2484 | 0.1094 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A1 -> Y | - | 0.01252 | 0.002378 |
| A2 -> Y | - | 0.01084 | 0.002372 |
| B1 -> Y | - | 0.00984 | 0.0001215 |
| B2 -> Y | - | 0.008088 | 0.0001144 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.01161 nW.

Worst delay at the mid table point: 0.3992 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A1 -> Y | - | 0.1225 | 0.003592 | 0.3992 | 0.2017 |
| A2 -> Y | - | 0.1225 | 0.003592 | 0.3696 | 0.1962 |
| B1 -> Y | - | 0.1225 | 0.003592 | 0.3474 | 0.161 |
| B2 -> Y | - | 0.1225 | 0.003592 | 0.3163 | 0.154 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A1 -> Y | - | 0.00986 | 0.002161 |
| A2 -> Y | - | 0.008612 | 0.002162 |
| B1 -> Y | - | 0.007852 | 0.0002319 |
| B2 -> Y | - | 0.006534 | 0.0002242 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

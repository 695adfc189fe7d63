# pv_oai21_1

Class `CORE`. 3 input(s), 1 output(s).

![pv_oai21_1 layout](pv_oai21_1.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| Y | `(!A1&!A2)\|(!B1)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A1 | A2 | B1 | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 |

## Physical

| quantity | value |
|---|---|
| width | 1.840 um (4 sites of 0.46 um) |
| height | 2.38 um |
| area | 4.3792 um2 |
| transistors | 6 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A1 | input | signal | li1 | 1.823 | 1.777 |
| A2 | input | signal | li1 | 2.011 | 1.964 |
| B1 | input | signal | li1 | 1.960 | 1.915 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.007628 nW.

Worst delay at the mid table point: 0.2695 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A1 -> Y | - | 0.1225 | 0.004489 | 0.2695 | 0.1236 |
| A2 -> Y | - | 0.1225 | 0.004489 | 0.2564 | 0.1132 |
| B1 -> Y | - | 0.1225 | 0.004489 | 0.1439 | 0.1193 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A1 -> Y | - | 0.01084 | 0.001081 |
| A2 -> Y | - | 0.009458 | 0.0003003 |
| B1 -> Y | - | 0.006892 | 0.0003215 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.007362 nW.

Worst delay at the mid table point: 0.3495 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A1 -> Y | - | 0.1225 | 0.003681 | 0.3495 | 0.186 |
| A2 -> Y | - | 0.1225 | 0.003681 | 0.3278 | 0.1684 |
| B1 -> Y | - | 0.1225 | 0.003681 | 0.1706 | 0.1693 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A1 -> Y | - | 0.008531 | 0.001061 |
| A2 -> Y | - | 0.007518 | 0.000381 |
| B1 -> Y | - | 0.005548 | 0.000425 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

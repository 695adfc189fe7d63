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
| A1 | input | signal | li1 | 1.960 | 1.914 |
| A2 | input | signal | li1 | 2.076 | 2.029 |
| B2 | input | signal | li1 | 2.113 | 2.067 |
| B1 | input | signal | li1 | 1.995 | 1.951 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01214 nW.

Worst delay at the mid table point: 0.2697 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A1 -> Y | - | 0.1225 | 0.004919 | 0.2697 | 0.1547 |
| A2 -> Y | - | 0.1225 | 0.004919 | 0.2551 | 0.1437 |
| B1 -> Y | - | 0.1225 | 0.004919 | 0.2249 | 0.1438 |
| B2 -> Y | - | 0.1225 | 0.004919 | 0.2056 | 0.1306 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A1 -> Y | - | 0.01456 | 0.001874 |
| A2 -> Y | - | 0.01286 | 0.0008724 |
| B1 -> Y | - | 0.01013 | 0.002181 |
| B2 -> Y | - | 0.008333 | 0.0006425 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.01268 nW.

Worst delay at the mid table point: 0.3485 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A1 -> Y | - | 0.1225 | 0.00405 | 0.3485 | 0.2408 |
| A2 -> Y | - | 0.1225 | 0.00405 | 0.3254 | 0.2209 |
| B1 -> Y | - | 0.1225 | 0.00405 | 0.286 | 0.2132 |
| B2 -> Y | - | 0.1225 | 0.00405 | 0.2558 | 0.189 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A1 -> Y | - | 0.01156 | 0.00178 |
| A2 -> Y | - | 0.01029 | 0.0009066 |
| B1 -> Y | - | 0.008169 | 0.002063 |
| B2 -> Y | - | 0.00683 | 0.000702 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

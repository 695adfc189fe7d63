# pv_nor3_1

Class `CORE`. 3 input(s), 1 output(s).

![pv_nor3_1 layout](pv_nor3_1.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| Y | `(!A&!B&!C)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | C | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 |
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
| A | input | signal | li1 | 1.935 | 1.891 |
| B | input | signal | li1 | 2.043 | 2.000 |
| C | input | signal | li1 | 1.918 | 1.875 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.007758 nW.

Worst delay at the mid table point: 0.3277 ns (C -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | - | 0.1225 | 0.003647 | 0.2814 | 0.08253 |
| B -> Y | - | 0.1225 | 0.003647 | 0.3154 | 0.08894 |
| C -> Y | - | 0.1225 | 0.003647 | 0.3277 | 0.09139 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | - | 0.00873 | -5.698e-05 |
| B -> Y | - | 0.01012 | 0.0009233 |
| C -> Y | - | 0.01139 | 0.001683 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.008516 nW.

Worst delay at the mid table point: 0.4388 ns (C -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | - | 0.1225 | 0.002933 | 0.3678 | 0.1097 |
| B -> Y | - | 0.1225 | 0.002933 | 0.4199 | 0.1181 |
| C -> Y | - | 0.1225 | 0.002933 | 0.4388 | 0.1209 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | - | 0.007132 | 4.863e-05 |
| B -> Y | - | 0.008167 | 0.0009067 |
| C -> Y | - | 0.009104 | 0.001559 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

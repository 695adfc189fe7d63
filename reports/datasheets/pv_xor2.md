# pv_xor2

Class `CORE`. 2 input(s), 1 output(s).

![pv_xor2 layout](pv_xor2.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| X | `(!A&B)\|(A&!B)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

## Physical

| quantity | value |
|---|---|
| width | 3.680 um (8 sites of 0.46 um) |
| height | 2.38 um |
| area | 8.7584 um2 |
| transistors | 12 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 3.521 | 3.442 |
| B | input | signal | li1 | 3.383 | 3.329 |
| X | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01975 nW.

Worst delay at the mid table point: 0.2475 ns (A -> X, when B).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | !B | 0.1225 | 0.005604 | 0.2375 | 0.2457 |
| A -> X | B | 0.1225 | 0.005604 | 0.2475 | 0.1589 |
| B -> X | !A | 0.1225 | 0.005604 | 0.2434 | 0.2313 |
| B -> X | A | 0.1225 | 0.005604 | 0.2287 | 0.1598 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | !B | 0.01075 | 0.02066 |
| A -> X | B | 0.01962 | 0.0004103 |
| B -> X | !A | 0.01069 | 0.01943 |
| B -> X | A | 0.01665 | 0.00176 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.02196 nW.

Worst delay at the mid table point: 0.3568 ns (A -> X, when !B).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | !B | 0.1225 | 0.004674 | 0.3261 | 0.3568 |
| A -> X | B | 0.1225 | 0.004674 | 0.3164 | 0.2499 |
| B -> X | !A | 0.1225 | 0.004674 | 0.3351 | 0.3337 |
| B -> X | A | 0.1225 | 0.004674 | 0.2933 | 0.2445 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | !B | 0.008982 | 0.01634 |
| A -> X | B | 0.01548 | 0.0007263 |
| B -> X | !A | 0.009008 | 0.01546 |
| B -> X | A | 0.01328 | 0.001743 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

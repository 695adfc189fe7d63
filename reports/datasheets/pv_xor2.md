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
| width | 3.220 um (7 sites of 0.46 um) |
| height | 2.38 um |
| area | 7.6636 um2 |
| transistors | 10 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 3.215 | 3.133 |
| B | input | signal | li1 | 3.124 | 3.058 |
| X | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01519 nW.

Worst delay at the mid table point: 0.2866 ns (A -> X, when B).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | !B | 0.1225 | 0.004353 | 0.2526 | 0.2375 |
| A -> X | B | 0.1225 | 0.004353 | 0.2866 | 0.1225 |
| B -> X | !A | 0.1225 | 0.004353 | 0.2639 | 0.2221 |
| B -> X | A | 0.1225 | 0.004353 | 0.2548 | 0.1235 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | !B | 0.006108 | 0.01513 |
| A -> X | B | 0.0146 | -0.000918 |
| B -> X | !A | 0.00594 | 0.0141 |
| B -> X | A | 0.01183 | 0.0001753 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.0179 nW.

Worst delay at the mid table point: 0.3722 ns (A -> X, when B).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | !B | 0.1225 | 0.003585 | 0.3461 | 0.3481 |
| A -> X | B | 0.1225 | 0.003585 | 0.3722 | 0.1864 |
| B -> X | !A | 0.1225 | 0.003585 | 0.363 | 0.3226 |
| B -> X | A | 0.1225 | 0.003585 | 0.3323 | 0.1809 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | !B | 0.00523 | 0.01205 |
| A -> X | B | 0.01154 | -0.0004682 |
| B -> X | !A | 0.005132 | 0.01131 |
| B -> X | A | 0.009486 | 0.0003495 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

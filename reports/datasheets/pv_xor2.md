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
| A | input | signal | li1 | 3.214 | 3.131 |
| B | input | signal | li1 | 3.122 | 3.056 |
| X | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01519 nW.

Worst delay at the mid table point: 0.2865 ns (A -> X, when B).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | !B | 0.1225 | 0.004353 | 0.2526 | 0.2375 |
| A -> X | B | 0.1225 | 0.004353 | 0.2865 | 0.1225 |
| B -> X | !A | 0.1225 | 0.004353 | 0.264 | 0.222 |
| B -> X | A | 0.1225 | 0.004353 | 0.2547 | 0.1234 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | !B | 0.006115 | 0.01513 |
| A -> X | B | 0.0146 | -0.0009137 |
| B -> X | !A | 0.005948 | 0.0141 |
| B -> X | A | 0.01183 | 0.0001785 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.0179 nW.

Worst delay at the mid table point: 0.372 ns (A -> X, when B).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | !B | 0.1225 | 0.003585 | 0.3463 | 0.348 |
| A -> X | B | 0.1225 | 0.003585 | 0.372 | 0.1863 |
| B -> X | !A | 0.1225 | 0.003585 | 0.3627 | 0.3224 |
| B -> X | A | 0.1225 | 0.003585 | 0.3321 | 0.1806 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | !B | 0.005242 | 0.01205 |
| A -> X | B | 0.01155 | -0.0004623 |
| B -> X | !A | 0.005139 | 0.01131 |
| B -> X | A | 0.009489 | 0.0003532 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

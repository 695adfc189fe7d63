# pv_nor2_4

Class `CORE`. 2 input(s), 1 output(s).

![pv_nor2_4 layout](pv_nor2_4.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| Y | `(!A&!B)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 0 |
| 1 | 0 | 0 |
| 1 | 1 | 0 |

## Physical

| quantity | value |
|---|---|
| width | 4.140 um (9 sites of 0.46 um) |
| height | 2.38 um |
| area | 9.8532 um2 |
| transistors | 16 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 9.531 | 9.357 |
| B | input | signal | li1 | 8.434 | 8.259 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.02641 nW.

Worst delay at the mid table point: 0.1615 ns (A -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | - | 0.1225 | 0.009925 | 0.1615 | 0.07791 |
| B -> Y | - | 0.1225 | 0.009925 | 0.1446 | 0.06997 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | - | 0.03606 | -0.0007408 |
| B -> Y | - | 0.02823 | -0.004448 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.02337 nW.

Worst delay at the mid table point: 0.2051 ns (A -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | - | 0.1225 | 0.008337 | 0.2051 | 0.1058 |
| B -> Y | - | 0.1225 | 0.008337 | 0.1788 | 0.09623 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | - | 0.02879 | 0.0001892 |
| B -> Y | - | 0.02285 | -0.003087 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

# pv_or3_1

Class `CORE`. 3 input(s), 1 output(s).

![pv_or3_1 layout](pv_or3_1.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| X | `(A)\|(B)\|(C)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | C | X |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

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
| A | input | signal | li1 | 1.843 | 1.799 |
| B | input | signal | li1 | 1.952 | 1.909 |
| C | input | signal | li1 | 1.800 | 1.757 |
| X | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01137 nW.

Worst delay at the mid table point: 0.3405 ns (C -> X).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | - | 0.1225 | 0.006387 | 0.1857 | 0.2936 |
| B -> X | - | 0.1225 | 0.006387 | 0.1941 | 0.3292 |
| C -> X | - | 0.1225 | 0.006387 | 0.1978 | 0.3405 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | - | 0.004687 | 0.01257 |
| B -> X | - | 0.005864 | 0.01388 |
| C -> X | - | 0.006449 | 0.01504 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.01389 nW.

Worst delay at the mid table point: 0.515 ns (C -> X).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | - | 0.1225 | 0.005371 | 0.2504 | 0.4428 |
| B -> X | - | 0.1225 | 0.005371 | 0.2624 | 0.4976 |
| C -> X | - | 0.1225 | 0.005371 | 0.2683 | 0.515 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | - | 0.003948 | 0.01017 |
| B -> X | - | 0.004962 | 0.01116 |
| C -> X | - | 0.005513 | 0.01203 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

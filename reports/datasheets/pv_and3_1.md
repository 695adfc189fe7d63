# pv_and3_1

Class `CORE`. 3 input(s), 1 output(s).

![pv_and3_1 layout](pv_and3_1.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| X | `(A&B&C)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | C | X |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 |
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
| A | input | signal | li1 | 1.807 | 1.763 |
| B | input | signal | li1 | 1.878 | 1.832 |
| C | input | signal | li1 | 1.784 | 1.738 |
| X | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.013 nW.

Worst delay at the mid table point: 0.2396 ns (B -> X).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | - | 0.1225 | 0.006395 | 0.2324 | 0.1805 |
| B -> X | - | 0.1225 | 0.006395 | 0.2396 | 0.1934 |
| C -> X | - | 0.1225 | 0.006395 | 0.2395 | 0.2024 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | - | 0.005408 | 0.01141 |
| B -> X | - | 0.005467 | 0.01335 |
| C -> X | - | 0.005442 | 0.01472 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.0144 nW.

Worst delay at the mid table point: 0.3687 ns (C -> X).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | - | 0.1225 | 0.005376 | 0.3413 | 0.2459 |
| B -> X | - | 0.1225 | 0.005376 | 0.3617 | 0.2639 |
| C -> X | - | 0.1225 | 0.005376 | 0.3687 | 0.2762 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | - | 0.004672 | 0.009173 |
| B -> X | - | 0.004724 | 0.01066 |
| C -> X | - | 0.004718 | 0.01172 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

# pv_or2_1

Class `CORE`. 2 input(s), 1 output(s).

![pv_or2_1 layout](pv_or2_1.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| X | `(A)\|(B)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 1 |

## Physical

| quantity | value |
|---|---|
| width | 2.300 um (5 sites of 0.46 um) |
| height | 2.38 um |
| area | 5.4740 um2 |
| transistors | 6 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 1.810 | 1.769 |
| B | input | signal | li1 | 1.816 | 1.775 |
| X | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01051 nW.

Worst delay at the mid table point: 0.2319 ns (B -> X).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | - | 0.1225 | 0.00638 | 0.1768 | 0.2178 |
| B -> X | - | 0.1225 | 0.00638 | 0.1849 | 0.2319 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | - | 0.004609 | 0.01058 |
| B -> X | - | 0.005378 | 0.01192 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.01281 nW.

Worst delay at the mid table point: 0.3353 ns (B -> X).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | - | 0.1225 | 0.005367 | 0.2389 | 0.3113 |
| B -> X | - | 0.1225 | 0.005367 | 0.2491 | 0.3353 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | - | 0.003925 | 0.008547 |
| B -> X | - | 0.004641 | 0.009564 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

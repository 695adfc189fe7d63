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
| A | input | signal | li1 | 1.974 | 1.930 |
| B | input | signal | li1 | 2.045 | 1.999 |
| C | input | signal | li1 | 1.951 | 1.906 |
| X | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01306 nW.

Worst delay at the mid table point: 0.2376 ns (B -> X).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | - | 0.1225 | 0.00706 | 0.2303 | 0.1793 |
| B -> X | - | 0.1225 | 0.00706 | 0.2376 | 0.19 |
| C -> X | - | 0.1225 | 0.00706 | 0.2374 | 0.1966 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | - | 0.005972 | 0.0125 |
| B -> X | - | 0.006024 | 0.01443 |
| C -> X | - | 0.005997 | 0.0157 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.01466 nW.

Worst delay at the mid table point: 0.3694 ns (C -> X).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | - | 0.1225 | 0.006029 | 0.3417 | 0.2422 |
| B -> X | - | 0.1225 | 0.006029 | 0.3623 | 0.2564 |
| C -> X | - | 0.1225 | 0.006029 | 0.3694 | 0.2651 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | - | 0.005163 | 0.01006 |
| B -> X | - | 0.005219 | 0.01154 |
| C -> X | - | 0.005211 | 0.01254 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

# pv_or2_2

Class `CORE`. 2 input(s), 1 output(s).

![pv_or2_2 layout](pv_or2_2.png)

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
| transistors | 8 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 1.999 | 1.957 |
| B | input | signal | li1 | 2.037 | 1.996 |
| X | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01448 nW.

Worst delay at the mid table point: 0.2575 ns (B -> X).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | - | 0.1225 | 0.009925 | 0.1622 | 0.2432 |
| B -> X | - | 0.1225 | 0.009925 | 0.17 | 0.2575 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | - | 0.008703 | 0.01551 |
| B -> X | - | 0.00956 | 0.01724 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.01453 nW.

Worst delay at the mid table point: 0.3702 ns (B -> X).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | - | 0.1225 | 0.008515 | 0.2211 | 0.3475 |
| B -> X | - | 0.1225 | 0.008515 | 0.2328 | 0.3702 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | - | 0.007167 | 0.01236 |
| B -> X | - | 0.007944 | 0.01367 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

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
| A | input | signal | li1 | 2.008 | 1.967 |
| B | input | signal | li1 | 2.113 | 2.072 |
| C | input | signal | li1 | 1.960 | 1.919 |
| X | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01139 nW.

Worst delay at the mid table point: 0.3236 ns (C -> X).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | - | 0.1225 | 0.007046 | 0.1787 | 0.277 |
| B -> X | - | 0.1225 | 0.007046 | 0.1888 | 0.3123 |
| C -> X | - | 0.1225 | 0.007046 | 0.1936 | 0.3236 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | - | 0.005057 | 0.01351 |
| B -> X | - | 0.006495 | 0.01508 |
| C -> X | - | 0.00723 | 0.0165 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.01416 nW.

Worst delay at the mid table point: 0.4808 ns (C -> X).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | - | 0.1225 | 0.006021 | 0.2404 | 0.4112 |
| B -> X | - | 0.1225 | 0.006021 | 0.2549 | 0.464 |
| C -> X | - | 0.1225 | 0.006021 | 0.2626 | 0.4808 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | - | 0.004268 | 0.01095 |
| B -> X | - | 0.005504 | 0.01215 |
| C -> X | - | 0.006182 | 0.0132 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

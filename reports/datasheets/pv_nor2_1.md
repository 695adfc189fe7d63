# pv_nor2_1

Class `CORE`. 2 input(s), 1 output(s).

![pv_nor2_1 layout](pv_nor2_1.png)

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
| width | 1.380 um (3 sites of 0.46 um) |
| height | 2.38 um |
| area | 3.2844 um2 |
| transistors | 4 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 2.042 | 2.000 |
| B | input | signal | li1 | 2.113 | 2.071 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.006604 nW.

Worst delay at the mid table point: 0.2111 ns (A -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | - | 0.1225 | 0.005084 | 0.2111 | 0.09445 |
| B -> Y | - | 0.1225 | 0.005084 | 0.197 | 0.08772 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | - | 0.008364 | 0.0006964 |
| B -> Y | - | 0.006701 | -0.0003315 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.007198 nW.

Worst delay at the mid table point: 0.2654 ns (A -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | - | 0.1225 | 0.004237 | 0.2654 | 0.1249 |
| B -> Y | - | 0.1225 | 0.004237 | 0.2432 | 0.1155 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | - | 0.006676 | 0.0007718 |
| B -> Y | - | 0.005442 | -0.0001302 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

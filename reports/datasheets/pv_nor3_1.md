# pv_nor3_1

Class `CORE`. 3 input(s), 1 output(s).

![pv_nor3_1 layout](pv_nor3_1.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| Y | `(!A&!B&!C)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | C | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 0 |

## Physical

| quantity | value |
|---|---|
| width | 1.840 um (4 sites of 0.46 um) |
| height | 2.38 um |
| area | 4.3792 um2 |
| transistors | 6 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 2.100 | 2.057 |
| B | input | signal | li1 | 2.203 | 2.160 |
| C | input | signal | li1 | 2.078 | 2.035 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.007774 nW.

Worst delay at the mid table point: 0.2978 ns (C -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | - | 0.1225 | 0.004093 | 0.252 | 0.08669 |
| B -> Y | - | 0.1225 | 0.004093 | 0.2856 | 0.0942 |
| C -> Y | - | 0.1225 | 0.004093 | 0.2978 | 0.09727 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | - | 0.009261 | -0.0001772 |
| B -> Y | - | 0.01094 | 0.001026 |
| C -> Y | - | 0.01247 | 0.001958 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.008753 nW.

Worst delay at the mid table point: 0.3923 ns (C -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | - | 0.1225 | 0.003339 | 0.3239 | 0.115 |
| B -> Y | - | 0.1225 | 0.003339 | 0.374 | 0.1255 |
| C -> Y | - | 0.1225 | 0.003339 | 0.3923 | 0.1296 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | - | 0.007557 | -2.632e-05 |
| B -> Y | - | 0.008813 | 0.001027 |
| C -> Y | - | 0.009946 | 0.001827 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

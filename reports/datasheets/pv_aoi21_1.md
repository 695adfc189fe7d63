# pv_aoi21_1

Class `CORE`. 3 input(s), 1 output(s).

![pv_aoi21_1 layout](pv_aoi21_1.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| Y | `(!A1&!B1)\|(!A2&!B1)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A1 | A2 | B1 | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 |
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
| A1 | input | signal | li1 | 1.975 | 1.932 |
| A2 | input | signal | li1 | 2.142 | 2.101 |
| B1 | input | signal | li1 | 2.114 | 2.073 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.007327 nW.

Worst delay at the mid table point: 0.2417 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A1 -> Y | - | 0.1225 | 0.004945 | 0.2417 | 0.1258 |
| A2 -> Y | - | 0.1225 | 0.004945 | 0.2181 | 0.1266 |
| B1 -> Y | - | 0.1225 | 0.004945 | 0.2186 | 0.08745 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A1 -> Y | - | 0.011 | 0.001412 |
| A2 -> Y | - | 0.009249 | 0.001413 |
| B1 -> Y | - | 0.007568 | -0.0004247 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.007973 nW.

Worst delay at the mid table point: 0.3064 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A1 -> Y | - | 0.1225 | 0.004129 | 0.3064 | 0.1918 |
| A2 -> Y | - | 0.1225 | 0.004129 | 0.276 | 0.1855 |
| B1 -> Y | - | 0.1225 | 0.004129 | 0.272 | 0.1151 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A1 -> Y | - | 0.008678 | 0.001375 |
| A2 -> Y | - | 0.007366 | 0.001378 |
| B1 -> Y | - | 0.006109 | -0.0002067 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

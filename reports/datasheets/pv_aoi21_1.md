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
| A1 | input | signal | li1 | 1.818 | 1.772 |
| A2 | input | signal | li1 | 1.985 | 1.942 |
| B1 | input | signal | li1 | 1.952 | 1.908 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.007306 nW.

Worst delay at the mid table point: 0.264 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A1 -> Y | - | 0.1225 | 0.004455 | 0.264 | 0.117 |
| A2 -> Y | - | 0.1225 | 0.004455 | 0.2363 | 0.1179 |
| B1 -> Y | - | 0.1225 | 0.004455 | 0.2404 | 0.08308 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A1 -> Y | - | 0.01018 | 0.001226 |
| A2 -> Y | - | 0.008415 | 0.001226 |
| B1 -> Y | - | 0.007046 | -0.0002887 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.007767 nW.

Worst delay at the mid table point: 0.3405 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A1 -> Y | - | 0.1225 | 0.003667 | 0.3405 | 0.176 |
| A2 -> Y | - | 0.1225 | 0.003667 | 0.3039 | 0.1698 |
| B1 -> Y | - | 0.1225 | 0.003667 | 0.3043 | 0.1094 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A1 -> Y | - | 0.00804 | 0.001186 |
| A2 -> Y | - | 0.006714 | 0.001189 |
| B1 -> Y | - | 0.005691 | -0.0001188 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

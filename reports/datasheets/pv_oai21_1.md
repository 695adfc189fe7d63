# pv_oai21_1

Class `CORE`. 3 input(s), 1 output(s).

![pv_oai21_1 layout](pv_oai21_1.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| Y | `(!A1&!A2)\|(!B1)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A1 | A2 | B1 | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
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
| A1 | input | signal | li1 | 1.980 | 1.937 |
| A2 | input | signal | li1 | 2.177 | 2.134 |
| B1 | input | signal | li1 | 2.123 | 2.081 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.007657 nW.

Worst delay at the mid table point: 0.2443 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A1 -> Y | - | 0.1225 | 0.005015 | 0.2443 | 0.1328 |
| A2 -> Y | - | 0.1225 | 0.005015 | 0.2307 | 0.1199 |
| B1 -> Y | - | 0.1225 | 0.005015 | 0.1352 | 0.1286 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A1 -> Y | - | 0.01169 | 0.001208 |
| A2 -> Y | - | 0.01002 | 0.0002226 |
| B1 -> Y | - | 0.007565 | 0.0002896 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.00736 nW.

Worst delay at the mid table point: 0.311 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A1 -> Y | - | 0.1225 | 0.004165 | 0.311 | 0.2019 |
| A2 -> Y | - | 0.1225 | 0.004165 | 0.2898 | 0.1799 |
| B1 -> Y | - | 0.1225 | 0.004165 | 0.1578 | 0.1852 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A1 -> Y | - | 0.009189 | 0.001197 |
| A2 -> Y | - | 0.007963 | 0.0003443 |
| B1 -> Y | - | 0.00608 | 0.0004271 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

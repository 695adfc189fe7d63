# pv_inv_1

Class `CORE`. 1 input(s), 1 output(s).

![pv_inv_1 layout](pv_inv_1.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| Y | `(!A)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Physical

| quantity | value |
|---|---|
| width | 1.380 um (3 sites of 0.46 um) |
| height | 2.38 um |
| area | 3.2844 um2 |
| transistors | 2 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 1.834 | 1.789 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.004559 nW.

Worst delay at the mid table point: 0.159 ns (A -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | - | 0.1225 | 0.006364 | 0.159 | 0.09138 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | - | 0.00504 | -0.0005514 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.005013 nW.

Worst delay at the mid table point: 0.1888 ns (A -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | - | 0.1225 | 0.005367 | 0.1888 | 0.1192 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | - | 0.004099 | -0.0003084 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

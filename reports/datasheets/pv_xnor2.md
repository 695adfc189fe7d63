# pv_xnor2

Class `CORE`. 2 input(s), 1 output(s).

![pv_xnor2 layout](pv_xnor2.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| Y | `(!A&!B)\|(A&B)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 0 |
| 1 | 0 | 0 |
| 1 | 1 | 1 |

## Physical

| quantity | value |
|---|---|
| width | 3.220 um (7 sites of 0.46 um) |
| height | 2.38 um |
| area | 7.6636 um2 |
| transistors | 10 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 3.532 | 3.450 |
| B | input | signal | li1 | 3.576 | 3.524 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01654 nW.

Worst delay at the mid table point: 0.2544 ns (A -> Y, when !B).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | !B | 0.1225 | 0.00501 | 0.2544 | 0.1403 |
| A -> Y | B | 0.1225 | 0.00501 | 0.1906 | 0.209 |
| B -> Y | !A | 0.1225 | 0.00501 | 0.2404 | 0.1277 |
| B -> Y | A | 0.1225 | 0.00501 | 0.1902 | 0.2016 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | !B | 0.01355 | 0.001022 |
| A -> Y | B | 0.004209 | 0.01864 |
| B -> Y | !A | 0.01238 | 0.0001592 |
| B -> Y | A | 0.005428 | 0.01631 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.01907 nW.

Worst delay at the mid table point: 0.3258 ns (A -> Y, when !B).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | !B | 0.1225 | 0.004147 | 0.3258 | 0.2147 |
| A -> Y | B | 0.1225 | 0.004147 | 0.281 | 0.2916 |
| B -> Y | !A | 0.1225 | 0.004147 | 0.3041 | 0.194 |
| B -> Y | A | 0.1225 | 0.004147 | 0.273 | 0.2814 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | !B | 0.0107 | 0.001086 |
| A -> Y | B | 0.003713 | 0.01488 |
| B -> Y | !A | 0.009853 | 0.0003733 |
| B -> Y | A | 0.004649 | 0.01322 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

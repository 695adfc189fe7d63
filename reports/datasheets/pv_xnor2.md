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
| A | input | signal | li1 | 3.218 | 3.134 |
| B | input | signal | li1 | 3.258 | 3.203 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01648 nW.

Worst delay at the mid table point: 0.2797 ns (A -> Y, when !B).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | !B | 0.1225 | 0.004494 | 0.2797 | 0.1306 |
| A -> Y | B | 0.1225 | 0.004494 | 0.1933 | 0.2106 |
| B -> Y | !A | 0.1225 | 0.004494 | 0.2662 | 0.1206 |
| B -> Y | A | 0.1225 | 0.004494 | 0.1927 | 0.2013 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | !B | 0.01225 | 0.001154 |
| A -> Y | B | 0.004102 | 0.01698 |
| B -> Y | !A | 0.01135 | 0.0004932 |
| B -> Y | A | 0.005076 | 0.01482 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.01867 nW.

Worst delay at the mid table point: 0.365 ns (A -> Y, when !B).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | !B | 0.1225 | 0.003667 | 0.365 | 0.1981 |
| A -> Y | B | 0.1225 | 0.003667 | 0.2833 | 0.2953 |
| B -> Y | !A | 0.1225 | 0.003667 | 0.3429 | 0.182 |
| B -> Y | A | 0.1225 | 0.003667 | 0.2756 | 0.2818 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | !B | 0.009674 | 0.001141 |
| A -> Y | B | 0.003586 | 0.01352 |
| B -> Y | !A | 0.00904 | 0.0006013 |
| B -> Y | A | 0.004335 | 0.01198 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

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
| A | input | signal | li1 | 3.219 | 3.132 |
| B | input | signal | li1 | 3.259 | 3.201 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01648 nW.

Worst delay at the mid table point: 0.2798 ns (A -> Y, when !B).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | !B | 0.1225 | 0.004494 | 0.2798 | 0.1306 |
| A -> Y | B | 0.1225 | 0.004494 | 0.1932 | 0.2105 |
| B -> Y | !A | 0.1225 | 0.004494 | 0.2664 | 0.1205 |
| B -> Y | A | 0.1225 | 0.004494 | 0.1927 | 0.2012 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | !B | 0.01224 | 0.001149 |
| A -> Y | B | 0.004095 | 0.01697 |
| B -> Y | !A | 0.01135 | 0.000489 |
| B -> Y | A | 0.005069 | 0.01482 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.01867 nW.

Worst delay at the mid table point: 0.3653 ns (A -> Y, when !B).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | !B | 0.1225 | 0.003667 | 0.3653 | 0.1982 |
| A -> Y | B | 0.1225 | 0.003667 | 0.2831 | 0.2956 |
| B -> Y | !A | 0.1225 | 0.003667 | 0.3434 | 0.1821 |
| B -> Y | A | 0.1225 | 0.003667 | 0.2756 | 0.2822 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | !B | 0.009667 | 0.001136 |
| A -> Y | B | 0.003588 | 0.01351 |
| B -> Y | !A | 0.009034 | 0.000597 |
| B -> Y | A | 0.004336 | 0.01197 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

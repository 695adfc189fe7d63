# pv_eta_xor

Class `CORE`. 3 input(s), 1 output(s).

![pv_eta_xor layout](pv_eta_xor.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| Y | `(!A&B)\|(A&!B)\|(CTL)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | CTL | Y |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 1 |

## Physical

| quantity | value |
|---|---|
| width | 5.980 um (13 sites of 0.46 um) |
| height | 2.38 um |
| area | 14.2324 um2 |
| transistors | 15 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 4.054 | 3.968 |
| B | input | signal | li1 | 3.417 | 3.367 |
| CTL | input | signal | li1 | 2.715 | 2.653 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01953 nW.

Worst delay at the mid table point: 0.4115 ns (A -> Y, when B&!CTL).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | !B&!CTL | 0.1225 | 0.003413 | 0.3585 | 0.256 |
| A -> Y | B&!CTL | 0.1225 | 0.003413 | 0.4115 | 0.158 |
| B -> Y | !A&!CTL | 0.1225 | 0.003413 | 0.355 | 0.2382 |
| B -> Y | A&!CTL | 0.1225 | 0.003413 | 0.3919 | 0.1576 |
| CTL -> Y | - | 0.1225 | 0.003413 | 0.1408 | 0.2035 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | !B&!CTL | 0.006161 | 0.01724 |
| A -> Y | B&!CTL | 0.01422 | 0.001801 |
| B -> Y | !A&!CTL | 0.006045 | 0.01599 |
| B -> Y | A&!CTL | 0.01147 | 0.002869 |
| CTL -> Y | - | 0.003409 | 0.014 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.02214 nW.

Worst delay at the mid table point: 0.5516 ns (A -> Y, when B&!CTL).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | !B&!CTL | 0.1225 | 0.002766 | 0.4895 | 0.3827 |
| A -> Y | B&!CTL | 0.1225 | 0.002766 | 0.5516 | 0.2599 |
| B -> Y | !A&!CTL | 0.1225 | 0.002766 | 0.4915 | 0.3523 |
| B -> Y | A&!CTL | 0.1225 | 0.002766 | 0.5217 | 0.2532 |
| CTL -> Y | - | 0.1225 | 0.002766 | 0.1936 | 0.2959 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | !B&!CTL | 0.005207 | 0.01367 |
| A -> Y | B&!CTL | 0.01114 | 0.001721 |
| B -> Y | !A&!CTL | 0.005063 | 0.01273 |
| B -> Y | A&!CTL | 0.009113 | 0.002514 |
| CTL -> Y | - | 0.002925 | 0.01126 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

# pv_mux2i_1

Class `CORE`. 3 input(s), 1 output(s).

![pv_mux2i_1 layout](pv_mux2i_1.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| Y | `(!A0&!S)\|(!A1&S)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A0 | A1 | S | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 0 |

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
| A0 | input | signal | li1 | 1.849 | 1.805 |
| A1 | input | signal | li1 | 1.948 | 1.904 |
| S | input | signal | li1 | 3.304 | 3.215 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01635 nW.

Worst delay at the mid table point: 0.299 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A0 -> Y | - | 0.1225 | 0.004324 | 0.2611 | 0.1119 |
| A1 -> Y | - | 0.1225 | 0.004324 | 0.299 | 0.1345 |
| S -> Y | !A0&A1 | 0.1225 | 0.004324 | 0.2948 | 0.1263 |
| S -> Y | A0&!A1 | 0.1225 | 0.004324 | 0.2746 | 0.1859 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A0 -> Y | - | 0.009479 | 7.581e-05 |
| A1 -> Y | - | 0.0127 | 0.002204 |
| S -> Y | !A0&A1 | 0.02011 | 0.001936 |
| S -> Y | A0&!A1 | 0.007159 | 0.01234 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.01779 nW.

Worst delay at the mid table point: 0.3911 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A0 -> Y | - | 0.1225 | 0.003557 | 0.3343 | 0.1591 |
| A1 -> Y | - | 0.1225 | 0.003557 | 0.3911 | 0.2007 |
| S -> Y | !A0&A1 | 0.1225 | 0.003557 | 0.3829 | 0.1927 |
| S -> Y | A0&!A1 | 0.1225 | 0.003557 | 0.3745 | 0.2634 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A0 -> Y | - | 0.007699 | 0.000197 |
| A1 -> Y | - | 0.01012 | 0.002033 |
| S -> Y | !A0&A1 | 0.01598 | 0.001963 |
| S -> Y | A0&!A1 | 0.005964 | 0.009802 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

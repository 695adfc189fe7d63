# pv_mux2_1

Class `CORE`. 3 input(s), 1 output(s).

![pv_mux2_1 layout](pv_mux2_1.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| X | `(A0&!S)\|(A1&S)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A0 | A1 | S | X |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Physical

| quantity | value |
|---|---|
| width | 4.140 um (9 sites of 0.46 um) |
| height | 2.38 um |
| area | 9.8532 um2 |
| transistors | 12 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A0 | input | signal | li1 | 1.776 | 1.733 |
| A1 | input | signal | li1 | 1.848 | 1.804 |
| S | input | signal | li1 | 3.514 | 3.425 |
| X | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.02091 nW.

Worst delay at the mid table point: 0.3172 ns (A1 -> X).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A0 -> X | - | 0.1225 | 0.006403 | 0.2231 | 0.2743 |
| A1 -> X | - | 0.1225 | 0.006403 | 0.2474 | 0.3172 |
| S -> X | !A0&A1 | 0.1225 | 0.006403 | 0.2353 | 0.3102 |
| S -> X | A0&!A1 | 0.1225 | 0.006403 | 0.298 | 0.2952 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A0 -> X | - | 0.004599 | 0.01378 |
| A1 -> X | - | 0.007251 | 0.01717 |
| S -> X | !A0&A1 | 0.006667 | 0.02597 |
| S -> X | A0&!A1 | 0.01848 | 0.01145 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.02314 nW.

Worst delay at the mid table point: 0.4637 ns (A1 -> X).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A0 -> X | - | 0.1225 | 0.00538 | 0.32 | 0.4 |
| A1 -> X | - | 0.1225 | 0.00538 | 0.362 | 0.4637 |
| S -> X | !A0&A1 | 0.1225 | 0.00538 | 0.35 | 0.4534 |
| S -> X | A0&!A1 | 0.1225 | 0.00538 | 0.4216 | 0.4508 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A0 -> X | - | 0.003861 | 0.01111 |
| A1 -> X | - | 0.006075 | 0.01365 |
| S -> X | !A0&A1 | 0.005816 | 0.02069 |
| S -> X | A0&!A1 | 0.0147 | 0.009363 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

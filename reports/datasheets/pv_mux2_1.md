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
| A0 | input | signal | li1 | 1.777 | 1.732 |
| A1 | input | signal | li1 | 1.848 | 1.803 |
| S | input | signal | li1 | 3.515 | 3.423 |
| X | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.02091 nW.

Worst delay at the mid table point: 0.3171 ns (A1 -> X).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A0 -> X | - | 0.1225 | 0.006403 | 0.2231 | 0.2742 |
| A1 -> X | - | 0.1225 | 0.006403 | 0.2474 | 0.3171 |
| S -> X | !A0&A1 | 0.1225 | 0.006403 | 0.2354 | 0.3102 |
| S -> X | A0&!A1 | 0.1225 | 0.006403 | 0.2983 | 0.2953 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A0 -> X | - | 0.004603 | 0.01378 |
| A1 -> X | - | 0.007255 | 0.01718 |
| S -> X | !A0&A1 | 0.006675 | 0.02599 |
| S -> X | A0&!A1 | 0.01849 | 0.01146 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.02314 nW.

Worst delay at the mid table point: 0.4634 ns (A1 -> X).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A0 -> X | - | 0.1225 | 0.00538 | 0.3199 | 0.3997 |
| A1 -> X | - | 0.1225 | 0.00538 | 0.3619 | 0.4634 |
| S -> X | !A0&A1 | 0.1225 | 0.00538 | 0.3502 | 0.4531 |
| S -> X | A0&!A1 | 0.1225 | 0.00538 | 0.4217 | 0.4507 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A0 -> X | - | 0.003862 | 0.01111 |
| A1 -> X | - | 0.006081 | 0.01366 |
| S -> X | !A0&A1 | 0.005828 | 0.0207 |
| S -> X | A0&!A1 | 0.01471 | 0.009378 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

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
| A0 | input | signal | li1 | 1.941 | 1.900 |
| A1 | input | signal | li1 | 2.008 | 1.967 |
| S | input | signal | li1 | 3.842 | 3.759 |
| X | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.02098 nW.

Worst delay at the mid table point: 0.3009 ns (A1 -> X).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A0 -> X | - | 0.1225 | 0.007071 | 0.2178 | 0.2598 |
| A1 -> X | - | 0.1225 | 0.007071 | 0.2471 | 0.3009 |
| S -> X | !A0&A1 | 0.1225 | 0.007071 | 0.2341 | 0.2939 |
| S -> X | A0&!A1 | 0.1225 | 0.007071 | 0.2864 | 0.2836 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A0 -> X | - | 0.005035 | 0.01471 |
| A1 -> X | - | 0.008223 | 0.01859 |
| S -> X | !A0&A1 | 0.007538 | 0.02766 |
| S -> X | A0&!A1 | 0.02045 | 0.01173 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.02355 nW.

Worst delay at the mid table point: 0.4322 ns (A1 -> X).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A0 -> X | - | 0.1225 | 0.006037 | 0.3139 | 0.3725 |
| A1 -> X | - | 0.1225 | 0.006037 | 0.3654 | 0.4322 |
| S -> X | !A0&A1 | 0.1225 | 0.006037 | 0.3518 | 0.422 |
| S -> X | A0&!A1 | 0.1225 | 0.006037 | 0.4042 | 0.4273 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A0 -> X | - | 0.004231 | 0.01187 |
| A1 -> X | - | 0.006907 | 0.01478 |
| S -> X | !A0&A1 | 0.006605 | 0.02206 |
| S -> X | A0&!A1 | 0.0163 | 0.009621 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

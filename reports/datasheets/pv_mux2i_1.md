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
| A0 | input | signal | li1 | 2.012 | 1.964 |
| A1 | input | signal | li1 | 2.109 | 2.061 |
| S | input | signal | li1 | 3.628 | 3.533 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01639 nW.

Worst delay at the mid table point: 0.272 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A0 -> Y | - | 0.1225 | 0.004817 | 0.2369 | 0.1183 |
| A1 -> Y | - | 0.1225 | 0.004817 | 0.272 | 0.1458 |
| S -> Y | !A0&A1 | 0.1225 | 0.004817 | 0.2701 | 0.1357 |
| S -> Y | A0&!A1 | 0.1225 | 0.004817 | 0.2527 | 0.187 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A0 -> Y | - | 0.01002 | 5.897e-05 |
| A1 -> Y | - | 0.01371 | 0.002616 |
| S -> Y | !A0&A1 | 0.02147 | 0.002294 |
| S -> Y | A0&!A1 | 0.00703 | 0.01382 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.01806 nW.

Worst delay at the mid table point: 0.3494 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A0 -> Y | - | 0.1225 | 0.004019 | 0.2976 | 0.1703 |
| A1 -> Y | - | 0.1225 | 0.004019 | 0.3494 | 0.2211 |
| S -> Y | !A0&A1 | 0.1225 | 0.004019 | 0.3442 | 0.2096 |
| S -> Y | A0&!A1 | 0.1225 | 0.004019 | 0.3413 | 0.2652 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A0 -> Y | - | 0.008123 | 0.0002099 |
| A1 -> Y | - | 0.0109 | 0.002422 |
| S -> Y | !A0&A1 | 0.01704 | 0.002329 |
| S -> Y | A0&!A1 | 0.005881 | 0.01099 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

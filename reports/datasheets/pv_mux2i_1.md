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
| A0 | input | signal | li1 | 1.850 | 1.806 |
| A1 | input | signal | li1 | 1.949 | 1.906 |
| S | input | signal | li1 | 3.305 | 3.216 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01635 nW.

Worst delay at the mid table point: 0.299 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A0 -> Y | - | 0.1225 | 0.004324 | 0.2613 | 0.112 |
| A1 -> Y | - | 0.1225 | 0.004324 | 0.299 | 0.1346 |
| S -> Y | !A0&A1 | 0.1225 | 0.004324 | 0.2949 | 0.1263 |
| S -> Y | A0&!A1 | 0.1225 | 0.004324 | 0.2746 | 0.1857 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A0 -> Y | - | 0.009477 | 7.261e-05 |
| A1 -> Y | - | 0.01269 | 0.002199 |
| S -> Y | !A0&A1 | 0.0201 | 0.001925 |
| S -> Y | A0&!A1 | 0.007148 | 0.01233 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.01779 nW.

Worst delay at the mid table point: 0.3915 ns (A1 -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A0 -> Y | - | 0.1225 | 0.003557 | 0.3348 | 0.1595 |
| A1 -> Y | - | 0.1225 | 0.003557 | 0.3915 | 0.2011 |
| S -> Y | !A0&A1 | 0.1225 | 0.003557 | 0.3833 | 0.1928 |
| S -> Y | A0&!A1 | 0.1225 | 0.003557 | 0.375 | 0.2631 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A0 -> Y | - | 0.007695 | 0.0001937 |
| A1 -> Y | - | 0.01012 | 0.002027 |
| S -> Y | !A0&A1 | 0.01597 | 0.001948 |
| S -> Y | A0&!A1 | 0.005947 | 0.009796 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

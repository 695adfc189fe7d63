# pv_xor3_1

Class `CORE`. 3 input(s), 1 output(s).

![pv_xor3_1 layout](pv_xor3_1.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| X | `(!A&!B&C)\|(!A&B&!C)\|(A&!B&!C)\|(A&B&C)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | C | X |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 1 |

## Physical

| quantity | value |
|---|---|
| width | 7.360 um (16 sites of 0.46 um) |
| height | 2.38 um |
| area | 17.5168 um2 |
| transistors | 26 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 8.489 | 8.350 |
| B | input | signal | li1 | 7.888 | 7.716 |
| C | input | signal | li1 | 6.965 | 6.837 |
| X | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.03025 nW.

Worst delay at the mid table point: 0.4778 ns (A -> X, when !B&C).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | !B&!C | 0.1225 | 0.006364 | 0.2497 | 0.4455 |
| A -> X | !B&C | 0.1225 | 0.006364 | 0.4778 | 0.3496 |
| A -> X | B&!C | 0.1225 | 0.006364 | 0.4356 | 0.4015 |
| A -> X | B&C | 0.1225 | 0.006364 | 0.2869 | 0.3301 |
| B -> X | !A&!C | 0.1225 | 0.006364 | 0.2421 | 0.4267 |
| B -> X | !A&C | 0.1225 | 0.006364 | 0.4744 | 0.3761 |
| B -> X | A&!C | 0.1225 | 0.006364 | 0.4766 | 0.3932 |
| B -> X | A&C | 0.1225 | 0.006364 | 0.2873 | 0.293 |
| C -> X | !A&!B | 0.1225 | 0.006364 | 0.2681 | 0.4587 |
| C -> X | !A&B | 0.1225 | 0.006364 | 0.42 | 0.3754 |
| C -> X | A&!B | 0.1225 | 0.006364 | 0.4534 | 0.3446 |
| C -> X | A&B | 0.1225 | 0.006364 | 0.2878 | 0.3569 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | !B&!C | -6.608e-05 | 0.02616 |
| A -> X | !B&C | 0.03226 | 0.00898 |
| A -> X | B&!C | 0.02948 | 0.01245 |
| A -> X | B&C | 0.001158 | 0.02399 |
| B -> X | !A&!C | -0.0008418 | 0.02482 |
| B -> X | !A&C | 0.03306 | 0.01041 |
| B -> X | A&!C | 0.03176 | 0.01279 |
| B -> X | A&C | 0.0009252 | 0.02368 |
| C -> X | !A&!B | 0.004985 | 0.02472 |
| C -> X | !A&B | 0.02562 | 0.01216 |
| C -> X | A&!B | 0.02731 | 0.01062 |
| C -> X | A&B | 0.003232 | 0.02376 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.0309 nW.

Worst delay at the mid table point: 0.7115 ns (A -> X, when !B&C).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | !B&!C | 0.1225 | 0.005357 | 0.3724 | 0.6694 |
| A -> X | !B&C | 0.1225 | 0.005357 | 0.7115 | 0.5599 |
| A -> X | B&!C | 0.1225 | 0.005357 | 0.652 | 0.624 |
| A -> X | B&C | 0.1225 | 0.005357 | 0.4458 | 0.4813 |
| B -> X | !A&!C | 0.1225 | 0.005357 | 0.3568 | 0.6437 |
| B -> X | !A&C | 0.1225 | 0.005357 | 0.7046 | 0.5959 |
| B -> X | A&!C | 0.1225 | 0.005357 | 0.7068 | 0.6193 |
| B -> X | A&C | 0.1225 | 0.005357 | 0.4403 | 0.4297 |
| C -> X | !A&!B | 0.1225 | 0.005357 | 0.4031 | 0.6891 |
| C -> X | !A&B | 0.1225 | 0.005357 | 0.6314 | 0.5805 |
| C -> X | A&!B | 0.1225 | 0.005357 | 0.6721 | 0.545 |
| C -> X | A&B | 0.1225 | 0.005357 | 0.4545 | 0.5165 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | !B&!C | 0.0004087 | 0.02051 |
| A -> X | !B&C | 0.02574 | 0.007421 |
| A -> X | B&!C | 0.02333 | 0.01031 |
| A -> X | B&C | 0.001223 | 0.01895 |
| B -> X | !A&!C | -0.0003712 | 0.01961 |
| B -> X | !A&C | 0.02615 | 0.00874 |
| B -> X | A&!C | 0.02521 | 0.01056 |
| B -> X | A&C | 0.001192 | 0.01859 |
| C -> X | !A&!B | 0.004271 | 0.01935 |
| C -> X | !A&B | 0.02038 | 0.01004 |
| C -> X | A&!B | 0.02183 | 0.008716 |
| C -> X | A&B | 0.002917 | 0.01861 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

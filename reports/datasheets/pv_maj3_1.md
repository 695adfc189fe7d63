# pv_maj3_1

Class `CORE`. 3 input(s), 1 output(s).

![pv_maj3_1 layout](pv_maj3_1.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| X | `(A&B)\|(A&C)\|(B&C)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | C | X |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Physical

| quantity | value |
|---|---|
| width | 3.680 um (8 sites of 0.46 um) |
| height | 2.38 um |
| area | 8.7584 um2 |
| transistors | 12 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 4.019 | 3.936 |
| B | input | signal | li1 | 4.099 | 4.012 |
| C | input | signal | li1 | 2.000 | 1.957 |
| X | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01607 nW.

Worst delay at the mid table point: 0.3001 ns (A -> X).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | - | 0.1225 | 0.00634 | 0.2322 | 0.3001 |
| B -> X | - | 0.1225 | 0.00634 | 0.2344 | 0.2954 |
| C -> X | - | 0.1225 | 0.00634 | 0.227 | 0.2707 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | - | 0.003798 | 0.01879 |
| B -> X | - | 0.003654 | 0.01778 |
| C -> X | - | 0.005557 | 0.01406 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.01696 nW.

Worst delay at the mid table point: 0.4393 ns (A -> X).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> X | - | 0.1225 | 0.005343 | 0.3414 | 0.4393 |
| B -> X | - | 0.1225 | 0.005343 | 0.3392 | 0.4321 |
| C -> X | - | 0.1225 | 0.005343 | 0.323 | 0.394 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> X | - | 0.003414 | 0.01486 |
| B -> X | - | 0.003291 | 0.01415 |
| C -> X | - | 0.004695 | 0.01124 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

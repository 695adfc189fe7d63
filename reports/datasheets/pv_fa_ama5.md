# pv_fa_ama5

Class `CORE`. 3 input(s), 2 output(s).

![pv_fa_ama5 layout](pv_fa_ama5.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| S | `(B)` | Liberty |
| CO | `(A)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | CI | S | CO |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 | 0 |
| 0 | 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 1 | 1 |
| 1 | 1 | 1 | 1 | 1 |

## Physical

| quantity | value |
|---|---|
| width | 3.680 um (8 sites of 0.46 um) |
| height | 2.38 um |
| area | 8.7584 um2 |
| transistors | 8 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 1.762 | 1.718 |
| B | input | signal | li1 | 1.785 | 1.740 |
| CI | input | signal | li1 | - | - |
| S | output | signal | li1 | - | - |
| CO | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.01824 nW.

Worst delay at the mid table point: 0.1695 ns (B -> S).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| B -> S | - | 0.1225 | 0.006399 | 0.1695 | 0.1615 |
| A -> CO | - | 0.1225 | 0.006407 | 0.1691 | 0.1617 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| B -> S | - | 0.003958 | 0.009591 |
| A -> CO | - | 0.004012 | 0.009567 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.02005 nW.

Worst delay at the mid table point: 0.2283 ns (B -> S).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| B -> S | - | 0.1225 | 0.005385 | 0.2283 | 0.2157 |
| A -> CO | - | 0.1225 | 0.005394 | 0.228 | 0.216 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| B -> S | - | 0.003335 | 0.007668 |
| A -> CO | - | 0.003378 | 0.007649 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

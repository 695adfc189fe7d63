# pv_fa_ama4

Class `CORE`. 3 input(s), 2 output(s).

![pv_fa_ama4 layout](pv_fa_ama4.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| S | `(!A&CI)\|(B&CI)` | Liberty |
| CO | `(A)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | CI | S | CO |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 0 | 0 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 |

## Physical

| quantity | value |
|---|---|
| width | 4.600 um (10 sites of 0.46 um) |
| height | 2.38 um |
| area | 10.9480 um2 |
| transistors | 13 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 2.658 | 2.588 |
| B | input | signal | li1 | 1.858 | 1.812 |
| CI | input | signal | li1 | 1.683 | 1.635 |
| CO | output | signal | li1 | - | - |
| S | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.02668 nW.

Worst delay at the mid table point: 0.3106 ns (A -> S).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | - | 0.1225 | 0.006352 | 0.3106 | 0.2657 |
| B -> S | - | 0.1225 | 0.006352 | 0.247 | 0.2486 |
| CI -> S | - | 0.1225 | 0.006352 | 0.2643 | 0.2113 |
| A -> CO | - | 0.1225 | 0.006364 | 0.1908 | 0.1977 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | - | 0.01036 | 0.007338 |
| B -> S | - | 0.005624 | 0.01263 |
| CI -> S | - | 0.005725 | 0.015 |
| A -> CO | - | 0.006236 | 0.01216 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.02831 nW.

Worst delay at the mid table point: 0.437 ns (A -> S).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | - | 0.1225 | 0.005353 | 0.437 | 0.4032 |
| B -> S | - | 0.1225 | 0.005353 | 0.3662 | 0.3637 |
| CI -> S | - | 0.1225 | 0.005353 | 0.4101 | 0.2903 |
| A -> CO | - | 0.1225 | 0.005367 | 0.2569 | 0.2692 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | - | 0.008331 | 0.006 |
| B -> S | - | 0.004788 | 0.01011 |
| CI -> S | - | 0.004795 | 0.01201 |
| A -> CO | - | 0.00518 | 0.009754 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

# pv_fa_ama2

Class `CORE`. 3 input(s), 2 output(s).

![pv_fa_ama2 layout](pv_fa_ama2.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| S | `(!A&!B)\|(!A&!CI)\|(!B&!CI)` | Liberty |
| CO | `(A&B)\|(A&CI)\|(B&CI)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | CI | S | CO |
|---|---|---|---|---|
| 0 | 0 | 0 | 1 | 0 |
| 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 0 | 1 |

## Physical

| quantity | value |
|---|---|
| width | 5.980 um (13 sites of 0.46 um) |
| height | 2.38 um |
| area | 14.2324 um2 |
| transistors | 14 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 3.445 | 3.361 |
| B | input | signal | li1 | 4.066 | 3.978 |
| CI | input | signal | li1 | 1.977 | 1.934 |
| CO | output | signal | li1 | - | - |
| S | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.02063 nW.

Worst delay at the mid table point: 0.4667 ns (A -> S).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | - | 0.1225 | 0.006273 | 0.4667 | 0.3645 |
| B -> S | - | 0.1225 | 0.006273 | 0.4532 | 0.3638 |
| CI -> S | - | 0.1225 | 0.006273 | 0.4356 | 0.3562 |
| A -> CO | - | 0.1225 | 0.006245 | 0.2546 | 0.3128 |
| B -> CO | - | 0.1225 | 0.006245 | 0.2538 | 0.3 |
| CI -> CO | - | 0.1225 | 0.006245 | 0.2464 | 0.2818 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | - | 0.01194 | 0.004825 |
| B -> S | - | 0.01133 | 0.004501 |
| CI -> S | - | 0.00928 | 0.005538 |
| A -> CO | - | 0.004825 | 0.01194 |
| B -> CO | - | 0.004501 | 0.01133 |
| CI -> CO | - | 0.005538 | 0.00928 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.02182 nW.

Worst delay at the mid table point: 0.6617 ns (A -> S).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | - | 0.1225 | 0.005277 | 0.6617 | 0.5393 |
| B -> S | - | 0.1225 | 0.005277 | 0.6427 | 0.5304 |
| CI -> S | - | 0.1225 | 0.005277 | 0.6159 | 0.5161 |
| A -> CO | - | 0.1225 | 0.005249 | 0.3705 | 0.4539 |
| B -> CO | - | 0.1225 | 0.005249 | 0.3613 | 0.4358 |
| CI -> CO | - | 0.1225 | 0.005249 | 0.3473 | 0.4081 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | - | 0.009436 | 0.003968 |
| B -> S | - | 0.008985 | 0.003698 |
| CI -> S | - | 0.007424 | 0.004497 |
| A -> CO | - | 0.003968 | 0.009436 |
| B -> CO | - | 0.003698 | 0.008985 |
| CI -> CO | - | 0.004497 | 0.007424 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

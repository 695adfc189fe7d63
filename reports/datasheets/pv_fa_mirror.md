# pv_fa_mirror

Class `CORE`. 3 input(s), 2 output(s).

![pv_fa_mirror layout](pv_fa_mirror.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| S | `(!A&!B&CI)\|(!A&B&!CI)\|(A&!B&!CI)\|(A&B&CI)` | Liberty |
| CO | `(A&B)\|(A&CI)\|(B&CI)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | CI | S | CO |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 |

## Physical

| quantity | value |
|---|---|
| width | 8.280 um (18 sites of 0.46 um) |
| height | 2.38 um |
| area | 19.7064 um2 |
| transistors | 28 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 8.546 | 8.371 |
| B | input | signal | li1 | 7.747 | 7.595 |
| CI | input | signal | li1 | 7.035 | 6.900 |
| CO | output | signal | li1 | - | - |
| S | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.0348 nW.

Worst delay at the mid table point: 0.5211 ns (A -> S, when !B&CI).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B&!CI | 0.1225 | 0.006352 | 0.2449 | 0.4312 |
| A -> S | !B&CI | 0.1225 | 0.006352 | 0.5211 | 0.363 |
| A -> S | B&!CI | 0.1225 | 0.006352 | 0.4986 | 0.4 |
| A -> S | B&CI | 0.1225 | 0.006352 | 0.2817 | 0.3213 |
| B -> S | !A&!CI | 0.1225 | 0.006352 | 0.2379 | 0.4115 |
| B -> S | !A&CI | 0.1225 | 0.006352 | 0.508 | 0.3764 |
| B -> S | A&!CI | 0.1225 | 0.006352 | 0.4793 | 0.4066 |
| B -> S | A&CI | 0.1225 | 0.006352 | 0.283 | 0.2851 |
| CI -> S | !A&!B | 0.1225 | 0.006352 | 0.2649 | 0.4437 |
| CI -> S | !A&B | 0.1225 | 0.006352 | 0.4697 | 0.3735 |
| CI -> S | A&!B | 0.1225 | 0.006352 | 0.466 | 0.3548 |
| CI -> S | A&B | 0.1225 | 0.006352 | 0.2825 | 0.3476 |
| A -> CO | - | 0.1225 | 0.00634 | 0.2647 | 0.3647 |
| B -> CO | - | 0.1225 | 0.00634 | 0.2622 | 0.3598 |
| CI -> CO | - | 0.1225 | 0.00634 | 0.2552 | 0.3349 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B&!CI | 0.0001095 | 0.02479 |
| A -> S | !B&CI | 0.0186 | 0.00712 |
| A -> S | B&!CI | 0.01739 | 0.007858 |
| A -> S | B&CI | 0.0002957 | 0.02436 |
| B -> S | !A&!CI | -0.0005972 | 0.02449 |
| B -> S | !A&CI | 0.01862 | 0.006756 |
| B -> S | A&!CI | 0.01691 | 0.009106 |
| B -> S | A&CI | 0.002106 | 0.022 |
| CI -> S | !A&!B | 0.00577 | 0.024 |
| CI -> S | !A&B | 0.01488 | 0.007572 |
| CI -> S | A&!B | 0.01517 | 0.007911 |
| CI -> S | A&B | 0.003238 | 0.02325 |
| A -> CO | - | 0.007489 | 0.01799 |
| B -> CO | - | 0.007931 | 0.01776 |
| CI -> CO | - | 0.007742 | 0.01502 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.0368 nW.

Worst delay at the mid table point: 0.7739 ns (A -> S, when !B&CI).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B&!CI | 0.1225 | 0.005343 | 0.363 | 0.6467 |
| A -> S | !B&CI | 0.1225 | 0.005343 | 0.7739 | 0.5843 |
| A -> S | B&!CI | 0.1225 | 0.005343 | 0.7375 | 0.6303 |
| A -> S | B&CI | 0.1225 | 0.005343 | 0.4364 | 0.4679 |
| B -> S | !A&!CI | 0.1225 | 0.005343 | 0.3502 | 0.6198 |
| B -> S | !A&CI | 0.1225 | 0.005343 | 0.7529 | 0.5969 |
| B -> S | A&!CI | 0.1225 | 0.005343 | 0.7133 | 0.6336 |
| B -> S | A&CI | 0.1225 | 0.005343 | 0.4318 | 0.4176 |
| CI -> S | !A&!B | 0.1225 | 0.005343 | 0.3985 | 0.6657 |
| CI -> S | !A&B | 0.1225 | 0.005343 | 0.695 | 0.5797 |
| CI -> S | A&!B | 0.1225 | 0.005343 | 0.6963 | 0.5611 |
| CI -> S | A&B | 0.1225 | 0.005343 | 0.4448 | 0.5025 |
| A -> CO | - | 0.1225 | 0.005334 | 0.3957 | 0.5362 |
| B -> CO | - | 0.1225 | 0.005334 | 0.3864 | 0.5294 |
| CI -> CO | - | 0.1225 | 0.005334 | 0.3701 | 0.4886 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B&!CI | 0.000556 | 0.01947 |
| A -> S | !B&CI | 0.01469 | 0.005859 |
| A -> S | B&!CI | 0.01371 | 0.006495 |
| A -> S | B&CI | 0.0006325 | 0.01922 |
| B -> S | !A&!CI | -9.728e-05 | 0.01938 |
| B -> S | !A&CI | 0.01474 | 0.00566 |
| B -> S | A&!CI | 0.01345 | 0.007448 |
| B -> S | A&CI | 0.00211 | 0.01733 |
| CI -> S | !A&!B | 0.004885 | 0.01882 |
| CI -> S | !A&B | 0.01181 | 0.006257 |
| CI -> S | A&!B | 0.01211 | 0.006503 |
| CI -> S | A&B | 0.002958 | 0.01824 |
| A -> CO | - | 0.006177 | 0.0142 |
| B -> CO | - | 0.006554 | 0.01409 |
| CI -> CO | - | 0.00638 | 0.01196 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

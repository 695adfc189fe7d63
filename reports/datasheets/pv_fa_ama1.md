# pv_fa_ama1

Class `CORE`. 3 input(s), 2 output(s).

![pv_fa_ama1 layout](pv_fa_ama1.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| S | `(!A&!B&CI)\|(A&B&CI)` | Liberty |
| CO | `(A&CI)\|(B)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | CI | S | CO |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 1 | 0 | 1 |
| 1 | 0 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 |

## Physical

| quantity | value |
|---|---|
| width | 6.900 um (15 sites of 0.46 um) |
| height | 2.38 um |
| area | 16.4220 um2 |
| transistors | 18 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 3.423 | 3.338 |
| B | input | signal | li1 | 4.516 | 4.432 |
| CI | input | signal | li1 | 5.231 | 5.143 |
| CO | output | signal | li1 | - | - |
| S | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.03478 nW.

Worst delay at the mid table point: 0.4904 ns (B -> S, when !A&CI).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B&CI | 0.1225 | 0.00634 | 0.4649 | 0.3193 |
| A -> S | B&CI | 0.1225 | 0.00634 | 0.2641 | 0.2944 |
| B -> S | !A&CI | 0.1225 | 0.00634 | 0.4904 | 0.3284 |
| B -> S | A&CI | 0.1225 | 0.00634 | 0.2562 | 0.2611 |
| CI -> S | - | 0.1225 | 0.00634 | 0.2775 | 0.2171 |
| A -> CO | - | 0.1225 | 0.006407 | 0.2434 | 0.3518 |
| B -> CO | - | 0.1225 | 0.006407 | 0.2197 | 0.3772 |
| CI -> CO | - | 0.1225 | 0.006407 | 0.2382 | 0.3024 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B&CI | 0.01388 | 0.006801 |
| A -> S | B&CI | 0.005537 | 0.01574 |
| B -> S | !A&CI | 0.01499 | 0.008221 |
| B -> S | A&CI | 0.00434 | 0.01514 |
| CI -> S | - | 0.003399 | 0.01927 |
| A -> CO | - | 0.006801 | 0.01388 |
| B -> CO | - | 0.007243 | 0.01808 |
| CI -> CO | - | 0.005222 | 0.02323 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.03753 nW.

Worst delay at the mid table point: 0.7269 ns (B -> S, when !A&CI).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B&CI | 0.1225 | 0.005339 | 0.6861 | 0.5094 |
| A -> S | B&CI | 0.1225 | 0.005339 | 0.4025 | 0.4275 |
| B -> S | !A&CI | 0.1225 | 0.005339 | 0.7269 | 0.4973 |
| B -> S | A&CI | 0.1225 | 0.005339 | 0.3822 | 0.3822 |
| CI -> S | - | 0.1225 | 0.005339 | 0.4335 | 0.2992 |
| A -> CO | - | 0.1225 | 0.00539 | 0.3619 | 0.5134 |
| B -> CO | - | 0.1225 | 0.00539 | 0.3032 | 0.5542 |
| CI -> CO | - | 0.1225 | 0.00539 | 0.3457 | 0.4468 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B&CI | 0.0111 | 0.005547 |
| A -> S | B&CI | 0.004792 | 0.01243 |
| B -> S | !A&CI | 0.01195 | 0.006794 |
| B -> S | A&CI | 0.003905 | 0.01196 |
| CI -> S | - | 0.003107 | 0.01531 |
| A -> CO | - | 0.005547 | 0.0111 |
| B -> CO | - | 0.00614 | 0.01437 |
| CI -> CO | - | 0.003911 | 0.0185 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

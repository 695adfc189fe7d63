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
| CI | input | signal | li1 | 5.231 | 5.142 |
| CO | output | signal | li1 | - | - |
| S | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.03477 nW.

Worst delay at the mid table point: 0.4903 ns (B -> S, when !A&CI).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B&CI | 0.1225 | 0.00634 | 0.465 | 0.3195 |
| A -> S | B&CI | 0.1225 | 0.00634 | 0.2641 | 0.2943 |
| B -> S | !A&CI | 0.1225 | 0.00634 | 0.4903 | 0.3286 |
| B -> S | A&CI | 0.1225 | 0.00634 | 0.2562 | 0.261 |
| CI -> S | - | 0.1225 | 0.00634 | 0.2775 | 0.2171 |
| A -> CO | - | 0.1225 | 0.006403 | 0.2436 | 0.352 |
| B -> CO | - | 0.1225 | 0.006403 | 0.2198 | 0.3772 |
| CI -> CO | - | 0.1225 | 0.006403 | 0.2384 | 0.3026 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B&CI | 0.01386 | 0.006801 |
| A -> S | B&CI | 0.005525 | 0.01572 |
| B -> S | !A&CI | 0.01497 | 0.008208 |
| B -> S | A&CI | 0.004329 | 0.01513 |
| CI -> S | - | 0.003389 | 0.01924 |
| A -> CO | - | 0.006801 | 0.01386 |
| B -> CO | - | 0.007224 | 0.01807 |
| CI -> CO | - | 0.005225 | 0.02318 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.03753 nW.

Worst delay at the mid table point: 0.7263 ns (B -> S, when !A&CI).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B&CI | 0.1225 | 0.005339 | 0.6862 | 0.5096 |
| A -> S | B&CI | 0.1225 | 0.005339 | 0.4025 | 0.4268 |
| B -> S | !A&CI | 0.1225 | 0.005339 | 0.7263 | 0.4975 |
| B -> S | A&CI | 0.1225 | 0.005339 | 0.3822 | 0.3817 |
| CI -> S | - | 0.1225 | 0.005339 | 0.4335 | 0.2989 |
| A -> CO | - | 0.1225 | 0.005385 | 0.362 | 0.5136 |
| B -> CO | - | 0.1225 | 0.005385 | 0.3033 | 0.5536 |
| CI -> CO | - | 0.1225 | 0.005385 | 0.3459 | 0.4469 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B&CI | 0.01107 | 0.005547 |
| A -> S | B&CI | 0.00477 | 0.0124 |
| B -> S | !A&CI | 0.0119 | 0.006774 |
| B -> S | A&CI | 0.003884 | 0.01195 |
| CI -> S | - | 0.003088 | 0.01526 |
| A -> CO | - | 0.005547 | 0.01107 |
| B -> CO | - | 0.006114 | 0.01434 |
| CI -> CO | - | 0.003911 | 0.0184 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

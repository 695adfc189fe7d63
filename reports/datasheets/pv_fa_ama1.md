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
| A | input | signal | li1 | 3.427 | 3.342 |
| B | input | signal | li1 | 4.517 | 4.433 |
| CI | input | signal | li1 | 5.233 | 5.144 |
| CO | output | signal | li1 | - | - |
| S | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.03477 nW.

Worst delay at the mid table point: 0.4907 ns (B -> S, when !A&CI).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B&CI | 0.1225 | 0.00634 | 0.4654 | 0.3197 |
| A -> S | B&CI | 0.1225 | 0.00634 | 0.2641 | 0.2943 |
| B -> S | !A&CI | 0.1225 | 0.00634 | 0.4907 | 0.3288 |
| B -> S | A&CI | 0.1225 | 0.00634 | 0.2562 | 0.2611 |
| CI -> S | - | 0.1225 | 0.00634 | 0.2775 | 0.2171 |
| A -> CO | - | 0.1225 | 0.006403 | 0.2438 | 0.3524 |
| B -> CO | - | 0.1225 | 0.006403 | 0.2199 | 0.3776 |
| CI -> CO | - | 0.1225 | 0.006403 | 0.2386 | 0.303 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B&CI | 0.01388 | 0.006802 |
| A -> S | B&CI | 0.005525 | 0.01573 |
| B -> S | !A&CI | 0.01499 | 0.008209 |
| B -> S | A&CI | 0.004329 | 0.01514 |
| CI -> S | - | 0.003389 | 0.01923 |
| A -> CO | - | 0.006802 | 0.01388 |
| B -> CO | - | 0.007225 | 0.0181 |
| CI -> CO | - | 0.005239 | 0.02321 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.03753 nW.

Worst delay at the mid table point: 0.727 ns (B -> S, when !A&CI).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B&CI | 0.1225 | 0.005339 | 0.6869 | 0.51 |
| A -> S | B&CI | 0.1225 | 0.005339 | 0.4025 | 0.4269 |
| B -> S | !A&CI | 0.1225 | 0.005339 | 0.727 | 0.4978 |
| B -> S | A&CI | 0.1225 | 0.005339 | 0.3822 | 0.3817 |
| CI -> S | - | 0.1225 | 0.005339 | 0.4335 | 0.2989 |
| A -> CO | - | 0.1225 | 0.005385 | 0.3624 | 0.5142 |
| B -> CO | - | 0.1225 | 0.005385 | 0.3035 | 0.5542 |
| CI -> CO | - | 0.1225 | 0.005385 | 0.3462 | 0.4475 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B&CI | 0.01108 | 0.005548 |
| A -> S | B&CI | 0.00477 | 0.0124 |
| B -> S | !A&CI | 0.01191 | 0.006775 |
| B -> S | A&CI | 0.003884 | 0.01195 |
| CI -> S | - | 0.003089 | 0.01526 |
| A -> CO | - | 0.005548 | 0.01108 |
| B -> CO | - | 0.006114 | 0.01436 |
| CI -> CO | - | 0.00392 | 0.01843 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

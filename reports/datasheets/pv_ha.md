# pv_ha

Class `CORE`. 2 input(s), 2 output(s).

![pv_ha layout](pv_ha.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| S | `(!A&B)\|(A&!B)` | Liberty |
| CO | `(A&B)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | S | CO |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |

## Physical

| quantity | value |
|---|---|
| width | 4.600 um (10 sites of 0.46 um) |
| height | 2.38 um |
| area | 10.9480 um2 |
| transistors | 14 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 3.276 | 3.193 |
| B | input | signal | li1 | 4.137 | 4.080 |
| CO | output | signal | li1 | - | - |
| S | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.02516 nW.

Worst delay at the mid table point: 0.4148 ns (A -> S, when B).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B | 0.1225 | 0.004539 | 0.2556 | 0.2511 |
| A -> S | B | 0.1225 | 0.004539 | 0.4148 | 0.3324 |
| B -> S | !A | 0.1225 | 0.004539 | 0.2477 | 0.2359 |
| B -> S | A | 0.1225 | 0.004539 | 0.4019 | 0.3318 |
| A -> CO | - | 0.1225 | 0.006277 | 0.2243 | 0.1955 |
| B -> CO | - | 0.1225 | 0.006277 | 0.2237 | 0.1828 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B | 0.004885 | 0.01666 |
| A -> S | B | 0.01149 | 0.004657 |
| B -> S | !A | 0.003307 | 0.01654 |
| B -> S | A | 0.01043 | 0.004754 |
| A -> CO | - | 0.004657 | 0.01149 |
| B -> CO | - | 0.004754 | 0.01043 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.02638 nW.

Worst delay at the mid table point: 0.5686 ns (A -> S, when B).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B | 0.1225 | 0.003728 | 0.347 | 0.3665 |
| A -> S | B | 0.1225 | 0.003728 | 0.5686 | 0.4884 |
| B -> S | !A | 0.1225 | 0.003728 | 0.3367 | 0.3413 |
| B -> S | A | 0.1225 | 0.003728 | 0.5513 | 0.4809 |
| A -> CO | - | 0.1225 | 0.005273 | 0.3195 | 0.2656 |
| B -> CO | - | 0.1225 | 0.005273 | 0.3119 | 0.2486 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B | 0.004212 | 0.01314 |
| A -> S | B | 0.009165 | 0.003898 |
| B -> S | !A | 0.002949 | 0.01311 |
| B -> S | A | 0.008379 | 0.003951 |
| A -> CO | - | 0.003898 | 0.009165 |
| B -> CO | - | 0.003951 | 0.008379 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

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
| B | input | signal | li1 | 4.137 | 4.081 |
| CO | output | signal | li1 | - | - |
| S | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.02516 nW.

Worst delay at the mid table point: 0.4147 ns (A -> S, when B).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B | 0.1225 | 0.004539 | 0.2558 | 0.2512 |
| A -> S | B | 0.1225 | 0.004539 | 0.4147 | 0.3326 |
| B -> S | !A | 0.1225 | 0.004539 | 0.2477 | 0.2361 |
| B -> S | A | 0.1225 | 0.004539 | 0.4018 | 0.332 |
| A -> CO | - | 0.1225 | 0.006277 | 0.2243 | 0.1956 |
| B -> CO | - | 0.1225 | 0.006277 | 0.2238 | 0.1829 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B | 0.004879 | 0.01666 |
| A -> S | B | 0.01149 | 0.004655 |
| B -> S | !A | 0.0033 | 0.01654 |
| B -> S | A | 0.01042 | 0.004752 |
| A -> CO | - | 0.004655 | 0.01149 |
| B -> CO | - | 0.004752 | 0.01042 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.02638 nW.

Worst delay at the mid table point: 0.5688 ns (A -> S, when B).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B | 0.1225 | 0.003728 | 0.3468 | 0.3667 |
| A -> S | B | 0.1225 | 0.003728 | 0.5688 | 0.4885 |
| B -> S | !A | 0.1225 | 0.003728 | 0.3368 | 0.3417 |
| B -> S | A | 0.1225 | 0.003728 | 0.5515 | 0.4811 |
| A -> CO | - | 0.1225 | 0.005273 | 0.3194 | 0.266 |
| B -> CO | - | 0.1225 | 0.005273 | 0.312 | 0.2489 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B | 0.004202 | 0.01314 |
| A -> S | B | 0.009161 | 0.003898 |
| B -> S | !A | 0.00294 | 0.0131 |
| B -> S | A | 0.008376 | 0.003949 |
| A -> CO | - | 0.003898 | 0.009161 |
| B -> CO | - | 0.003949 | 0.008376 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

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
| width | 5.060 um (11 sites of 0.46 um) |
| height | 2.38 um |
| area | 12.0428 um2 |
| transistors | 16 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 4.527 | 4.447 |
| B | input | signal | li1 | 3.639 | 3.587 |
| CO | output | signal | li1 | - | - |
| S | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.03094 nW.

Worst delay at the mid table point: 0.3281 ns (A -> S, when B).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B | 0.1225 | 0.01002 | 0.2263 | 0.3102 |
| A -> S | B | 0.1225 | 0.01002 | 0.3281 | 0.2716 |
| B -> S | !A | 0.1225 | 0.01002 | 0.2171 | 0.2954 |
| B -> S | A | 0.1225 | 0.01002 | 0.3211 | 0.2704 |
| A -> CO | - | 0.1225 | 0.007071 | 0.2323 | 0.2156 |
| B -> CO | - | 0.1225 | 0.007071 | 0.2313 | 0.2062 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B | 0.009155 | 0.02293 |
| A -> S | B | 0.01663 | 0.009381 |
| B -> S | !A | 0.008631 | 0.02143 |
| B -> S | A | 0.01575 | 0.01017 |
| A -> CO | - | 0.009381 | 0.01663 |
| B -> CO | - | 0.01017 | 0.01575 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.03105 nW.

Worst delay at the mid table point: 0.4714 ns (A -> S, when B).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B | 0.1225 | 0.008602 | 0.3478 | 0.4475 |
| A -> S | B | 0.1225 | 0.008602 | 0.4714 | 0.426 |
| B -> S | !A | 0.1225 | 0.008602 | 0.3307 | 0.4246 |
| B -> S | A | 0.1225 | 0.008602 | 0.4644 | 0.4158 |
| A -> CO | - | 0.1225 | 0.006041 | 0.3446 | 0.2922 |
| B -> CO | - | 0.1225 | 0.006041 | 0.3344 | 0.2796 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B | 0.007536 | 0.01797 |
| A -> S | B | 0.01327 | 0.007587 |
| B -> S | !A | 0.00713 | 0.01687 |
| B -> S | A | 0.01259 | 0.008202 |
| A -> CO | - | 0.007587 | 0.01327 |
| B -> CO | - | 0.008202 | 0.01259 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

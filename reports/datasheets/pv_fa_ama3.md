# pv_fa_ama3

Class `CORE`. 3 input(s), 2 output(s).

![pv_fa_ama3 layout](pv_fa_ama3.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| S | `(!A&!B)\|(!B&!CI)` | Liberty |
| CO | `(A&CI)\|(B)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | CI | S | CO |
|---|---|---|---|---|
| 0 | 0 | 0 | 1 | 0 |
| 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 1 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 0 | 1 |

## Physical

| quantity | value |
|---|---|
| width | 3.680 um (8 sites of 0.46 um) |
| height | 2.38 um |
| area | 8.7584 um2 |
| transistors | 10 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 1.797 | 1.750 |
| CI | input | signal | li1 | 1.859 | 1.814 |
| B | input | signal | li1 | 1.729 | 1.684 |
| CO | output | signal | li1 | - | - |
| S | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.02091 nW.

Worst delay at the mid table point: 0.4479 ns (B -> S).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | - | 0.1225 | 0.006317 | 0.4226 | 0.3338 |
| B -> S | - | 0.1225 | 0.006317 | 0.4479 | 0.3266 |
| CI -> S | - | 0.1225 | 0.006317 | 0.3867 | 0.3336 |
| A -> CO | - | 0.1225 | 0.006277 | 0.2239 | 0.2703 |
| B -> CO | - | 0.1225 | 0.006277 | 0.2167 | 0.2956 |
| CI -> CO | - | 0.1225 | 0.006277 | 0.2237 | 0.2355 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | - | 0.009025 | 0.005113 |
| B -> S | - | 0.009453 | 0.005953 |
| CI -> S | - | 0.008137 | 0.00508 |
| A -> CO | - | 0.005113 | 0.009025 |
| B -> CO | - | 0.005953 | 0.009453 |
| CI -> CO | - | 0.00508 | 0.008137 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.02194 nW.

Worst delay at the mid table point: 0.6352 ns (B -> S).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | - | 0.1225 | 0.005301 | 0.5949 | 0.4888 |
| B -> S | - | 0.1225 | 0.005301 | 0.6352 | 0.4625 |
| CI -> S | - | 0.1225 | 0.005301 | 0.5464 | 0.4815 |
| A -> CO | - | 0.1225 | 0.005273 | 0.3204 | 0.3893 |
| B -> CO | - | 0.1225 | 0.005273 | 0.2942 | 0.4296 |
| CI -> CO | - | 0.1225 | 0.005273 | 0.3132 | 0.3421 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | - | 0.007249 | 0.004138 |
| B -> S | - | 0.007569 | 0.004897 |
| CI -> S | - | 0.006576 | 0.004115 |
| A -> CO | - | 0.004138 | 0.007249 |
| B -> CO | - | 0.004897 | 0.007569 |
| CI -> CO | - | 0.004115 | 0.006576 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

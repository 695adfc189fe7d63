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
| A | input | signal | li1 | 1.799 | 1.754 |
| CI | input | signal | li1 | 1.861 | 1.818 |
| B | input | signal | li1 | 1.731 | 1.688 |
| CO | output | signal | li1 | - | - |
| S | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.02091 nW.

Worst delay at the mid table point: 0.4477 ns (B -> S).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | - | 0.1225 | 0.006317 | 0.4225 | 0.3337 |
| B -> S | - | 0.1225 | 0.006317 | 0.4477 | 0.3266 |
| CI -> S | - | 0.1225 | 0.006317 | 0.3866 | 0.3336 |
| A -> CO | - | 0.1225 | 0.006277 | 0.2238 | 0.2704 |
| B -> CO | - | 0.1225 | 0.006277 | 0.2167 | 0.2956 |
| CI -> CO | - | 0.1225 | 0.006277 | 0.2237 | 0.2356 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | - | 0.009024 | 0.00511 |
| B -> S | - | 0.009452 | 0.005946 |
| CI -> S | - | 0.008136 | 0.005075 |
| A -> CO | - | 0.00511 | 0.009024 |
| B -> CO | - | 0.005946 | 0.009452 |
| CI -> CO | - | 0.005075 | 0.008136 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.02194 nW.

Worst delay at the mid table point: 0.6352 ns (B -> S).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | - | 0.1225 | 0.005301 | 0.595 | 0.4886 |
| B -> S | - | 0.1225 | 0.005301 | 0.6352 | 0.4624 |
| CI -> S | - | 0.1225 | 0.005301 | 0.5464 | 0.4814 |
| A -> CO | - | 0.1225 | 0.005273 | 0.3202 | 0.3896 |
| B -> CO | - | 0.1225 | 0.005273 | 0.2941 | 0.4298 |
| CI -> CO | - | 0.1225 | 0.005273 | 0.3131 | 0.3424 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | - | 0.007249 | 0.004139 |
| B -> S | - | 0.007569 | 0.004891 |
| CI -> S | - | 0.006576 | 0.004113 |
| A -> CO | - | 0.004139 | 0.007249 |
| B -> CO | - | 0.004891 | 0.007569 |
| CI -> CO | - | 0.004113 | 0.006576 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

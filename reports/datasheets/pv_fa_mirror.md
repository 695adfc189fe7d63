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
| width | 7.820 um (17 sites of 0.46 um) |
| height | 2.38 um |
| area | 18.6116 um2 |
| transistors | 28 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 8.456 | 8.311 |
| B | input | signal | li1 | 7.837 | 7.710 |
| CI | input | signal | li1 | 6.863 | 6.754 |
| CO | output | signal | li1 | - | - |
| S | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.0348 nW.

Worst delay at the mid table point: 0.5206 ns (A -> S, when !B&CI).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B&!CI | 0.1225 | 0.006364 | 0.242 | 0.4246 |
| A -> S | !B&CI | 0.1225 | 0.006364 | 0.5206 | 0.3618 |
| A -> S | B&!CI | 0.1225 | 0.006364 | 0.4996 | 0.3982 |
| A -> S | B&CI | 0.1225 | 0.006364 | 0.2777 | 0.3173 |
| B -> S | !A&!CI | 0.1225 | 0.006364 | 0.2351 | 0.4047 |
| B -> S | !A&CI | 0.1225 | 0.006364 | 0.5074 | 0.3751 |
| B -> S | A&!CI | 0.1225 | 0.006364 | 0.4797 | 0.4046 |
| B -> S | A&CI | 0.1225 | 0.006364 | 0.2788 | 0.2811 |
| CI -> S | !A&!B | 0.1225 | 0.006364 | 0.2602 | 0.4366 |
| CI -> S | !A&B | 0.1225 | 0.006364 | 0.4703 | 0.3719 |
| CI -> S | A&!B | 0.1225 | 0.006364 | 0.4661 | 0.3532 |
| CI -> S | A&B | 0.1225 | 0.006364 | 0.2778 | 0.3425 |
| A -> CO | - | 0.1225 | 0.006356 | 0.2645 | 0.3665 |
| B -> CO | - | 0.1225 | 0.006356 | 0.2616 | 0.3612 |
| CI -> CO | - | 0.1225 | 0.006356 | 0.2545 | 0.3364 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B&!CI | 0.0002411 | 0.02404 |
| A -> S | !B&CI | 0.01853 | 0.006772 |
| A -> S | B&!CI | 0.01731 | 0.007522 |
| A -> S | B&CI | 0.0004476 | 0.02357 |
| B -> S | !A&!CI | -0.0005532 | 0.02378 |
| B -> S | !A&CI | 0.0186 | 0.006393 |
| B -> S | A&!CI | 0.01689 | 0.008742 |
| B -> S | A&CI | 0.002179 | 0.02124 |
| CI -> S | !A&!B | 0.005985 | 0.02316 |
| CI -> S | !A&B | 0.01475 | 0.007276 |
| CI -> S | A&!B | 0.01504 | 0.007609 |
| CI -> S | A&B | 0.003463 | 0.02237 |
| A -> CO | - | 0.007147 | 0.01792 |
| B -> CO | - | 0.007568 | 0.01774 |
| CI -> CO | - | 0.007443 | 0.01489 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.03659 nW.

Worst delay at the mid table point: 0.7753 ns (A -> S, when !B&CI).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B&!CI | 0.1225 | 0.005357 | 0.3589 | 0.6384 |
| A -> S | !B&CI | 0.1225 | 0.005357 | 0.7753 | 0.584 |
| A -> S | B&!CI | 0.1225 | 0.005357 | 0.7405 | 0.6296 |
| A -> S | B&CI | 0.1225 | 0.005357 | 0.4305 | 0.4632 |
| B -> S | !A&!CI | 0.1225 | 0.005357 | 0.3463 | 0.6113 |
| B -> S | !A&CI | 0.1225 | 0.005357 | 0.7545 | 0.5967 |
| B -> S | A&!CI | 0.1225 | 0.005357 | 0.7159 | 0.6327 |
| B -> S | A&CI | 0.1225 | 0.005357 | 0.4259 | 0.4125 |
| CI -> S | !A&!B | 0.1225 | 0.005357 | 0.3924 | 0.6569 |
| CI -> S | !A&B | 0.1225 | 0.005357 | 0.6976 | 0.5792 |
| CI -> S | A&!B | 0.1225 | 0.005357 | 0.6983 | 0.5605 |
| CI -> S | A&B | 0.1225 | 0.005357 | 0.4383 | 0.4962 |
| A -> CO | - | 0.1225 | 0.005353 | 0.396 | 0.5392 |
| B -> CO | - | 0.1225 | 0.005353 | 0.3863 | 0.5323 |
| CI -> CO | - | 0.1225 | 0.005353 | 0.3698 | 0.4916 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B&!CI | 0.0006387 | 0.01892 |
| A -> S | !B&CI | 0.01464 | 0.005572 |
| A -> S | B&!CI | 0.01365 | 0.006215 |
| A -> S | B&CI | 0.0007393 | 0.01863 |
| B -> S | !A&!CI | -7.86e-05 | 0.01886 |
| B -> S | !A&CI | 0.01472 | 0.005358 |
| B -> S | A&!CI | 0.01343 | 0.007144 |
| B -> S | A&CI | 0.002154 | 0.01677 |
| CI -> S | !A&!B | 0.005039 | 0.01819 |
| CI -> S | !A&B | 0.01171 | 0.006009 |
| CI -> S | A&!B | 0.012 | 0.006252 |
| CI -> S | A&B | 0.003123 | 0.01758 |
| A -> CO | - | 0.005894 | 0.01414 |
| B -> CO | - | 0.006251 | 0.01407 |
| CI -> CO | - | 0.006131 | 0.01185 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

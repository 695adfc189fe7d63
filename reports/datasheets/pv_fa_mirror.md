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
| A | input | signal | li1 | 8.535 | 8.373 |
| B | input | signal | li1 | 7.738 | 7.596 |
| CI | input | signal | li1 | 7.026 | 6.902 |
| CO | output | signal | li1 | - | - |
| S | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.03478 nW.

Worst delay at the mid table point: 0.5211 ns (A -> S, when !B&CI).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B&!CI | 0.1225 | 0.006348 | 0.2446 | 0.4312 |
| A -> S | !B&CI | 0.1225 | 0.006348 | 0.5211 | 0.3632 |
| A -> S | B&!CI | 0.1225 | 0.006348 | 0.4984 | 0.4001 |
| A -> S | B&CI | 0.1225 | 0.006348 | 0.2818 | 0.3209 |
| B -> S | !A&!CI | 0.1225 | 0.006348 | 0.2379 | 0.4118 |
| B -> S | !A&CI | 0.1225 | 0.006348 | 0.5081 | 0.3763 |
| B -> S | A&!CI | 0.1225 | 0.006348 | 0.4789 | 0.4067 |
| B -> S | A&CI | 0.1225 | 0.006348 | 0.283 | 0.2849 |
| CI -> S | !A&!B | 0.1225 | 0.006348 | 0.2649 | 0.4434 |
| CI -> S | !A&B | 0.1225 | 0.006348 | 0.4699 | 0.3736 |
| CI -> S | A&!B | 0.1225 | 0.006348 | 0.466 | 0.355 |
| CI -> S | A&B | 0.1225 | 0.006348 | 0.2824 | 0.3474 |
| A -> CO | - | 0.1225 | 0.00634 | 0.2648 | 0.3649 |
| B -> CO | - | 0.1225 | 0.00634 | 0.2622 | 0.3601 |
| CI -> CO | - | 0.1225 | 0.00634 | 0.2553 | 0.3353 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B&!CI | 9.591e-05 | 0.02471 |
| A -> S | !B&CI | 0.01855 | 0.007113 |
| A -> S | B&!CI | 0.01736 | 0.007833 |
| A -> S | B&CI | 0.0002627 | 0.0243 |
| B -> S | !A&!CI | -0.0006149 | 0.02442 |
| B -> S | !A&CI | 0.01857 | 0.006745 |
| B -> S | A&!CI | 0.01688 | 0.00908 |
| B -> S | A&CI | 0.002082 | 0.02195 |
| CI -> S | !A&!B | 0.005727 | 0.02392 |
| CI -> S | !A&B | 0.01486 | 0.007555 |
| CI -> S | A&!B | 0.01514 | 0.007904 |
| CI -> S | A&B | 0.003218 | 0.02319 |
| A -> CO | - | 0.007473 | 0.01796 |
| B -> CO | - | 0.007912 | 0.01772 |
| CI -> CO | - | 0.007729 | 0.015 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.03678 nW.

Worst delay at the mid table point: 0.7737 ns (A -> S, when !B&CI).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B&!CI | 0.1225 | 0.005343 | 0.3631 | 0.6465 |
| A -> S | !B&CI | 0.1225 | 0.005343 | 0.7737 | 0.5847 |
| A -> S | B&!CI | 0.1225 | 0.005343 | 0.7369 | 0.6305 |
| A -> S | B&CI | 0.1225 | 0.005343 | 0.4366 | 0.467 |
| B -> S | !A&!CI | 0.1225 | 0.005343 | 0.3505 | 0.6203 |
| B -> S | !A&CI | 0.1225 | 0.005343 | 0.7532 | 0.597 |
| B -> S | A&!CI | 0.1225 | 0.005343 | 0.7123 | 0.634 |
| B -> S | A&CI | 0.1225 | 0.005343 | 0.4321 | 0.4168 |
| CI -> S | !A&!B | 0.1225 | 0.005343 | 0.3987 | 0.6646 |
| CI -> S | !A&B | 0.1225 | 0.005343 | 0.6953 | 0.5801 |
| CI -> S | A&!B | 0.1225 | 0.005343 | 0.6962 | 0.5617 |
| CI -> S | A&B | 0.1225 | 0.005343 | 0.4449 | 0.5017 |
| A -> CO | - | 0.1225 | 0.005334 | 0.396 | 0.5362 |
| B -> CO | - | 0.1225 | 0.005334 | 0.3867 | 0.5299 |
| CI -> CO | - | 0.1225 | 0.005334 | 0.3705 | 0.4892 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B&!CI | 0.0005262 | 0.01933 |
| A -> S | !B&CI | 0.01461 | 0.005832 |
| A -> S | B&!CI | 0.01368 | 0.006443 |
| A -> S | B&CI | 0.0005849 | 0.01915 |
| B -> S | !A&!CI | -0.0001175 | 0.01927 |
| B -> S | !A&CI | 0.01466 | 0.005636 |
| B -> S | A&!CI | 0.01339 | 0.007396 |
| B -> S | A&CI | 0.002067 | 0.01728 |
| CI -> S | !A&!B | 0.004808 | 0.01867 |
| CI -> S | !A&B | 0.01179 | 0.006237 |
| CI -> S | A&!B | 0.01207 | 0.006479 |
| CI -> S | A&B | 0.00292 | 0.01815 |
| A -> CO | - | 0.006137 | 0.01414 |
| B -> CO | - | 0.006516 | 0.01403 |
| CI -> CO | - | 0.006358 | 0.01193 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

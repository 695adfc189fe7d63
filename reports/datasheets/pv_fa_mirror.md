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
| A | input | signal | li1 | 8.535 | 8.374 |
| B | input | signal | li1 | 7.738 | 7.598 |
| CI | input | signal | li1 | 7.026 | 6.903 |
| CO | output | signal | li1 | - | - |
| S | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.0348 nW.

Worst delay at the mid table point: 0.5209 ns (A -> S, when !B&CI).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B&!CI | 0.1225 | 0.006352 | 0.2446 | 0.4312 |
| A -> S | !B&CI | 0.1225 | 0.006352 | 0.5209 | 0.3629 |
| A -> S | B&!CI | 0.1225 | 0.006352 | 0.4984 | 0.3997 |
| A -> S | B&CI | 0.1225 | 0.006352 | 0.2816 | 0.3213 |
| B -> S | !A&!CI | 0.1225 | 0.006352 | 0.2377 | 0.4116 |
| B -> S | !A&CI | 0.1225 | 0.006352 | 0.5079 | 0.3762 |
| B -> S | A&!CI | 0.1225 | 0.006352 | 0.4791 | 0.4065 |
| B -> S | A&CI | 0.1225 | 0.006352 | 0.2829 | 0.2852 |
| CI -> S | !A&!B | 0.1225 | 0.006352 | 0.2646 | 0.4437 |
| CI -> S | !A&B | 0.1225 | 0.006352 | 0.4697 | 0.3734 |
| CI -> S | A&!B | 0.1225 | 0.006352 | 0.466 | 0.3547 |
| CI -> S | A&B | 0.1225 | 0.006352 | 0.2822 | 0.3476 |
| A -> CO | - | 0.1225 | 0.00634 | 0.2645 | 0.3647 |
| B -> CO | - | 0.1225 | 0.00634 | 0.2621 | 0.36 |
| CI -> CO | - | 0.1225 | 0.00634 | 0.2551 | 0.3351 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B&!CI | 0.0001058 | 0.02477 |
| A -> S | !B&CI | 0.01859 | 0.00712 |
| A -> S | B&!CI | 0.01737 | 0.007854 |
| A -> S | B&CI | 0.0002895 | 0.02434 |
| B -> S | !A&!CI | -0.0006087 | 0.02447 |
| B -> S | !A&CI | 0.01861 | 0.006753 |
| B -> S | A&!CI | 0.0169 | 0.009102 |
| B -> S | A&CI | 0.002098 | 0.02198 |
| CI -> S | !A&!B | 0.005768 | 0.02399 |
| CI -> S | !A&B | 0.01487 | 0.007563 |
| CI -> S | A&!B | 0.01516 | 0.00791 |
| CI -> S | A&B | 0.003235 | 0.02323 |
| A -> CO | - | 0.007487 | 0.01798 |
| B -> CO | - | 0.007928 | 0.01775 |
| CI -> CO | - | 0.007737 | 0.01501 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.0368 nW.

Worst delay at the mid table point: 0.7738 ns (A -> S, when !B&CI).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B&!CI | 0.1225 | 0.005343 | 0.363 | 0.647 |
| A -> S | !B&CI | 0.1225 | 0.005343 | 0.7738 | 0.5842 |
| A -> S | B&!CI | 0.1225 | 0.005343 | 0.7376 | 0.6301 |
| A -> S | B&CI | 0.1225 | 0.005343 | 0.4363 | 0.4683 |
| B -> S | !A&!CI | 0.1225 | 0.005343 | 0.3503 | 0.6201 |
| B -> S | !A&CI | 0.1225 | 0.005343 | 0.7529 | 0.5967 |
| B -> S | A&!CI | 0.1225 | 0.005343 | 0.7133 | 0.6337 |
| B -> S | A&CI | 0.1225 | 0.005343 | 0.4319 | 0.418 |
| CI -> S | !A&!B | 0.1225 | 0.005343 | 0.3984 | 0.6659 |
| CI -> S | !A&B | 0.1225 | 0.005343 | 0.6951 | 0.5799 |
| CI -> S | A&!B | 0.1225 | 0.005343 | 0.6964 | 0.5613 |
| CI -> S | A&B | 0.1225 | 0.005343 | 0.4446 | 0.5028 |
| A -> CO | - | 0.1225 | 0.005334 | 0.3957 | 0.5364 |
| B -> CO | - | 0.1225 | 0.005334 | 0.3865 | 0.5297 |
| CI -> CO | - | 0.1225 | 0.005334 | 0.3703 | 0.489 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B&!CI | 0.0005414 | 0.01946 |
| A -> S | !B&CI | 0.01468 | 0.005852 |
| A -> S | B&!CI | 0.0137 | 0.006485 |
| A -> S | B&CI | 0.0006186 | 0.0192 |
| B -> S | !A&!CI | -0.0001077 | 0.01937 |
| B -> S | !A&CI | 0.01473 | 0.005652 |
| B -> S | A&!CI | 0.01344 | 0.007438 |
| B -> S | A&CI | 0.002097 | 0.01733 |
| CI -> S | !A&!B | 0.004875 | 0.01881 |
| CI -> S | !A&B | 0.01181 | 0.006252 |
| CI -> S | A&!B | 0.0121 | 0.006497 |
| CI -> S | A&B | 0.00295 | 0.01823 |
| A -> CO | - | 0.006169 | 0.01419 |
| B -> CO | - | 0.006545 | 0.01409 |
| CI -> CO | - | 0.006374 | 0.01195 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

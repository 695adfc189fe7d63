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
| A | input | signal | li1 | 3.423 | 3.339 |
| B | input | signal | li1 | 4.514 | 4.433 |
| CI | input | signal | li1 | 5.229 | 5.143 |
| CO | output | signal | li1 | - | - |
| S | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.03478 nW.

Worst delay at the mid table point: 0.4906 ns (B -> S, when !A&CI).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B&CI | 0.1225 | 0.006344 | 0.4649 | 0.3195 |
| A -> S | B&CI | 0.1225 | 0.006344 | 0.2642 | 0.2944 |
| B -> S | !A&CI | 0.1225 | 0.006344 | 0.4906 | 0.3285 |
| B -> S | A&CI | 0.1225 | 0.006344 | 0.2563 | 0.2612 |
| CI -> S | - | 0.1225 | 0.006344 | 0.2777 | 0.2171 |
| A -> CO | - | 0.1225 | 0.006407 | 0.2436 | 0.3517 |
| B -> CO | - | 0.1225 | 0.006407 | 0.2197 | 0.3772 |
| CI -> CO | - | 0.1225 | 0.006407 | 0.2383 | 0.3024 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B&CI | 0.01388 | 0.006805 |
| A -> S | B&CI | 0.005539 | 0.01574 |
| B -> S | !A&CI | 0.01499 | 0.008227 |
| B -> S | A&CI | 0.004347 | 0.01515 |
| CI -> S | - | 0.003408 | 0.01927 |
| A -> CO | - | 0.006805 | 0.01388 |
| B -> CO | - | 0.007253 | 0.01809 |
| CI -> CO | - | 0.005207 | 0.02323 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.03753 nW.

Worst delay at the mid table point: 0.7269 ns (B -> S, when !A&CI).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> S | !B&CI | 0.1225 | 0.005339 | 0.686 | 0.5095 |
| A -> S | B&CI | 0.1225 | 0.005339 | 0.4025 | 0.4274 |
| B -> S | !A&CI | 0.1225 | 0.005339 | 0.7269 | 0.4973 |
| B -> S | A&CI | 0.1225 | 0.005339 | 0.3821 | 0.3821 |
| CI -> S | - | 0.1225 | 0.005339 | 0.4336 | 0.2989 |
| A -> CO | - | 0.1225 | 0.00539 | 0.362 | 0.5132 |
| B -> CO | - | 0.1225 | 0.00539 | 0.3031 | 0.554 |
| CI -> CO | - | 0.1225 | 0.00539 | 0.3456 | 0.4466 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> S | !B&CI | 0.0111 | 0.00555 |
| A -> S | B&CI | 0.004795 | 0.01243 |
| B -> S | !A&CI | 0.01195 | 0.006796 |
| B -> S | A&CI | 0.003911 | 0.01197 |
| CI -> S | - | 0.003108 | 0.01531 |
| A -> CO | - | 0.00555 | 0.0111 |
| B -> CO | - | 0.006144 | 0.01438 |
| CI -> CO | - | 0.003906 | 0.01851 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

# pv_fa_9t

Class `CORE`. 3 input(s), 2 output(s).

![pv_fa_9t layout](pv_fa_9t.png)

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
| 0 | 0 | 0 | 0w | 0w |
| 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0w | 1 |
| 1 | 0 | 0 | 1w | 0w |
| 1 | 0 | 1 | 0 | 1w |
| 1 | 1 | 0 | 0 | 1w |
| 1 | 1 | 1 | 1w | 1 |

## Physical

| quantity | value |
|---|---|
| width | 5.060 um (11 sites of 0.46 um) |
| height | 2.38 um |
| area | 12.0428 um2 |
| transistors | 10 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | - | - |
| B | input | signal | li1 | - | - |
| CI | input | signal | li1 | - | - |
| S | output | signal | li1 | - | - |
| CO | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): - nW.

No timing arcs.

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): - nW.

No timing arcs.

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

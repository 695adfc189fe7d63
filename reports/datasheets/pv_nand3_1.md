# pv_nand3_1

Class `CORE`. 3 input(s), 1 output(s).

![pv_nand3_1 layout](pv_nand3_1.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| Y | `(!A)\|(!B)\|(!C)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | C | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 |

## Physical

| quantity | value |
|---|---|
| width | 1.840 um (4 sites of 0.46 um) |
| height | 2.38 um |
| area | 4.3792 um2 |
| transistors | 6 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 1.904 | 1.853 |
| B | input | signal | li1 | 2.055 | 2.003 |
| C | input | signal | li1 | 1.949 | 1.899 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.007489 nW.

Worst delay at the mid table point: 0.1926 ns (A -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | - | 0.1225 | 0.006321 | 0.1926 | 0.1662 |
| B -> Y | - | 0.1225 | 0.006321 | 0.1838 | 0.1669 |
| C -> Y | - | 0.1225 | 0.006321 | 0.1741 | 0.1597 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | - | 0.01074 | 0.001213 |
| B -> Y | - | 0.009147 | 0.00123 |
| C -> Y | - | 0.007474 | 0.001103 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.00791 nW.

Worst delay at the mid table point: 0.2548 ns (A -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | - | 0.1225 | 0.004728 | 0.2249 | 0.2548 |
| B -> Y | - | 0.1225 | 0.004728 | 0.2138 | 0.2485 |
| C -> Y | - | 0.1225 | 0.004728 | 0.1998 | 0.2295 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | - | 0.008463 | 0.001179 |
| B -> Y | - | 0.007273 | 0.001194 |
| C -> Y | - | 0.005985 | 0.001088 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

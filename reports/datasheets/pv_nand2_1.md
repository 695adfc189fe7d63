# pv_nand2_1

Class `CORE`. 2 input(s), 1 output(s).

![pv_nand2_1 layout](pv_nand2_1.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| Y | `(!A)\|(!B)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

## Physical

| quantity | value |
|---|---|
| width | 1.380 um (3 sites of 0.46 um) |
| height | 2.38 um |
| area | 3.2844 um2 |
| transistors | 4 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| A | input | signal | li1 | 1.871 | 1.823 |
| B | input | signal | li1 | 1.947 | 1.899 |
| Y | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.006606 nW.

Worst delay at the mid table point: 0.1748 ns (A -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | - | 0.1225 | 0.006332 | 0.1748 | 0.1211 |
| B -> Y | - | 0.1225 | 0.006332 | 0.1644 | 0.1219 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | - | 0.007793 | -0.0001744 |
| B -> Y | - | 0.006153 | -0.0002438 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.006507 nW.

Worst delay at the mid table point: 0.2102 ns (A -> Y).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| A -> Y | - | 0.1225 | 0.005325 | 0.2102 | 0.1795 |
| B -> Y | - | 0.1225 | 0.005325 | 0.1964 | 0.1731 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| A -> Y | - | 0.006214 | 1.591e-05 |
| B -> Y | - | 0.004988 | -3.908e-05 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

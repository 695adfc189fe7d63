# pv_cmp42

Class `CORE`. 5 input(s), 3 output(s).

![pv_cmp42 layout](pv_cmp42.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

| output | function | from |
|---|---|---|
| SUM | `(!X1&!X2&!X3&!X4&CIN)\|(!X1&!X2&!X3&X4&!CIN)\|(!X1&!X2&X3&!X4&!CIN)\|(!X1&!X2&X3&X4&CIN)\|(!X1&X2&!X3&!X4&!CIN)\|(!X1&X2&!X3&X4&CIN)\|(!X1&X2&X3&!X4&CIN)\|(!X1&X2&X3&X4&!CIN)\|(X1&!X2&!X3&!X4&!CIN)\|(X1&!X2&!X3&X4&CIN)\|(X1&!X2&X3&!X4&CIN)\|(X1&!X2&X3&X4&!CIN)\|(X1&X2&!X3&!X4&CIN)\|(X1&X2&!X3&X4&!CIN)\|(X1&X2&X3&!X4&!CIN)\|(X1&X2&X3&X4&CIN)` | Liberty |
| CARRY | `(!X1&!X2&X3&CIN)\|(!X1&!X2&X3&X4)\|(!X1&X2&!X3&CIN)\|(!X1&X2&!X3&X4)\|(X1&!X2&!X3&CIN)\|(X1&!X2&!X3&X4)\|(X1&X2&X3&CIN)\|(X1&X2&X3&X4)\|(X4&CIN)` | Liberty |
| COUT | `(X1&X2)\|(X1&X3)\|(X2&X3)` | Liberty |

## Truth table

Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a level passed through the weak device type (nfet for 1, pfet for 0).

| X1 | X2 | X3 | X4 | CIN | SUM | CARRY | COUT |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 |
| 0 | 0 | 0 | 1 | 0 | 1 | 0 | 0 |
| 0 | 0 | 0 | 1 | 1 | 0 | 1 | 0 |
| 0 | 0 | 1 | 0 | 0 | 1 | 0 | 0 |
| 0 | 0 | 1 | 0 | 1 | 0 | 1 | 0 |
| 0 | 0 | 1 | 1 | 0 | 0 | 1 | 0 |
| 0 | 0 | 1 | 1 | 1 | 1 | 1 | 0 |
| 0 | 1 | 0 | 0 | 0 | 1 | 0 | 0 |
| 0 | 1 | 0 | 0 | 1 | 0 | 1 | 0 |
| 0 | 1 | 0 | 1 | 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 1 | 1 | 1 | 1 | 0 |
| 0 | 1 | 1 | 0 | 0 | 0 | 0 | 1 |
| 0 | 1 | 1 | 0 | 1 | 1 | 0 | 1 |
| 0 | 1 | 1 | 1 | 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 1 | 1 | 0 | 1 | 1 |
| 1 | 0 | 0 | 0 | 0 | 1 | 0 | 0 |
| 1 | 0 | 0 | 0 | 1 | 0 | 1 | 0 |
| 1 | 0 | 0 | 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 0 | 1 | 1 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 | 0 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 | 1 | 1 | 0 | 1 |
| 1 | 0 | 1 | 1 | 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 1 | 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 0 | 0 | 0 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 | 1 | 0 | 1 |
| 1 | 1 | 0 | 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 1 | 1 | 0 | 1 | 1 |
| 1 | 1 | 1 | 0 | 0 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 | 1 | 0 | 1 | 1 |
| 1 | 1 | 1 | 1 | 0 | 0 | 1 | 1 |
| 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

## Physical

| quantity | value |
|---|---|
| width | 17.480 um (38 sites of 0.46 um) |
| height | 2.38 um |
| area | 41.6024 um2 |
| transistors | 56 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |
| X1 | input | signal | li1 | 8.404 | 8.249 |
| X2 | input | signal | li1 | 7.271 | 7.135 |
| X3 | input | signal | li1 | 7.025 | 6.907 |
| X4 | input | signal | li1 | 6.873 | 6.736 |
| CIN | input | signal | li1 | 6.745 | 6.627 |
| SUM | output | signal | li1 | - | - |
| CARRY | output | signal | li1 | - | - |
| COUT | output | signal | li1 | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0.06961 nW.

Worst delay at the mid table point: 1.015 ns (X3 -> SUM).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| X1 -> SUM | - | 0.1225 | 0.006348 | 1 | 0.8612 |
| X1 -> SUM | - | 0.1225 | 0.006348 | 0.9701 | 0.9767 |
| X2 -> SUM | - | 0.1225 | 0.006348 | 0.981 | 0.8691 |
| X2 -> SUM | - | 0.1225 | 0.006348 | 0.978 | 0.9656 |
| X3 -> SUM | - | 0.1225 | 0.006348 | 1.015 | 0.8334 |
| X3 -> SUM | - | 0.1225 | 0.006348 | 0.9425 | 0.925 |
| X4 -> SUM | - | 0.1225 | 0.006348 | 0.5485 | 0.4249 |
| X4 -> SUM | - | 0.1225 | 0.006348 | 0.2885 | 0.4225 |
| CIN -> SUM | - | 0.1225 | 0.006348 | 0.4955 | 0.3938 |
| CIN -> SUM | - | 0.1225 | 0.006348 | 0.2911 | 0.4592 |
| X1 -> CARRY | - | 0.1225 | 0.006352 | 0.8293 | 0.8056 |
| X1 -> CARRY | - | 0.1225 | 0.006352 | 0.5883 | 0.8378 |
| X2 -> CARRY | - | 0.1225 | 0.006352 | 0.8183 | 0.8135 |
| X2 -> CARRY | - | 0.1225 | 0.006352 | 0.5889 | 0.8185 |
| X3 -> CARRY | - | 0.1225 | 0.006352 | 0.7777 | 0.7781 |
| X3 -> CARRY | - | 0.1225 | 0.006352 | 0.5898 | 0.852 |
| X4 -> CARRY | - | 0.1225 | 0.006352 | 0.2744 | 0.3928 |
| CIN -> CARRY | - | 0.1225 | 0.006352 | 0.2651 | 0.3529 |
| X1 -> COUT | - | 0.1225 | 0.00636 | 0.2665 | 0.3731 |
| X2 -> COUT | - | 0.1225 | 0.00636 | 0.2651 | 0.3695 |
| X3 -> COUT | - | 0.1225 | 0.00636 | 0.2569 | 0.3412 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| X1 -> SUM | - | 0.04133 | 0.03918 |
| X2 -> SUM | - | 0.03622 | 0.03665 |
| X3 -> SUM | - | 0.03318 | 0.02786 |
| X4 -> SUM | - | 0.01471 | 0.0238 |
| CIN -> SUM | - | 0.01492 | 0.0233 |
| X1 -> CARRY | - | 0.03331 | 0.04764 |
| X2 -> CARRY | - | 0.03062 | 0.0422 |
| X3 -> CARRY | - | 0.03316 | 0.04728 |
| X4 -> CARRY | - | 0.007282 | 0.02033 |
| CIN -> CARRY | - | 0.01255 | 0.0343 |
| X1 -> COUT | - | 0.05708 | 0.0894 |
| X2 -> COUT | - | 0.02938 | 0.05308 |
| X3 -> COUT | - | 0.04806 | 0.05816 |

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0.07352 nW.

Worst delay at the mid table point: 1.562 ns (X3 -> SUM).

| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|---|---|
| X1 -> SUM | - | 0.1225 | 0.005334 | 1.54 | 1.361 |
| X1 -> SUM | - | 0.1225 | 0.005334 | 1.523 | 1.53 |
| X2 -> SUM | - | 0.1225 | 0.005334 | 1.514 | 1.366 |
| X2 -> SUM | - | 0.1225 | 0.005334 | 1.528 | 1.511 |
| X3 -> SUM | - | 0.1225 | 0.005334 | 1.562 | 1.308 |
| X3 -> SUM | - | 0.1225 | 0.005334 | 1.47 | 1.45 |
| X4 -> SUM | - | 0.1225 | 0.005334 | 0.8186 | 0.6655 |
| X4 -> SUM | - | 0.1225 | 0.005334 | 0.4418 | 0.6387 |
| CIN -> SUM | - | 0.1225 | 0.005334 | 0.7419 | 0.6132 |
| CIN -> SUM | - | 0.1225 | 0.005334 | 0.4616 | 0.6926 |
| X1 -> CARRY | - | 0.1225 | 0.005343 | 1.278 | 1.271 |
| X1 -> CARRY | - | 0.1225 | 0.005343 | 0.9416 | 1.291 |
| X2 -> CARRY | - | 0.1225 | 0.005343 | 1.26 | 1.277 |
| X2 -> CARRY | - | 0.1225 | 0.005343 | 0.9372 | 1.264 |
| X3 -> CARRY | - | 0.1225 | 0.005343 | 1.198 | 1.219 |
| X3 -> CARRY | - | 0.1225 | 0.005343 | 0.9516 | 1.312 |
| X4 -> CARRY | - | 0.1225 | 0.005343 | 0.4113 | 0.5811 |
| CIN -> CARRY | - | 0.1225 | 0.005343 | 0.3875 | 0.518 |
| X1 -> COUT | - | 0.1225 | 0.005353 | 0.3979 | 0.5481 |
| X2 -> COUT | - | 0.1225 | 0.005353 | 0.3909 | 0.5425 |
| X3 -> COUT | - | 0.1225 | 0.005353 | 0.3725 | 0.4969 |

Internal switching energy per output edge at the mid point (pJ):

| arc | when | rise | fall |
|---|---|---|---|
| X1 -> SUM | - | 0.0394 | 0.04114 |
| X2 -> SUM | - | 0.03042 | 0.03256 |
| X3 -> SUM | - | 0.02935 | 0.03131 |
| X4 -> SUM | - | 0.01192 | 0.01842 |
| CIN -> SUM | - | 0.01222 | 0.01808 |
| X1 -> CARRY | - | 0.03411 | 0.04661 |
| X2 -> CARRY | - | 0.0343 | 0.04655 |
| X3 -> CARRY | - | 0.02659 | 0.03589 |
| X4 -> CARRY | - | 0.006069 | 0.01613 |
| CIN -> CARRY | - | 0.01032 | 0.02602 |
| X1 -> COUT | - | 0.04411 | 0.06816 |
| X2 -> COUT | - | 0.03984 | 0.05452 |
| X3 -> COUT | - | 0.0398 | 0.05105 |

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

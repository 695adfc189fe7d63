# pv_decap_4

Class `CORE SPACER`. 0 input(s), 0 output(s).

![pv_decap_4 layout](pv_decap_4.png)

Layout from the built GDS, drawn with KLayout, kit layer properties sky130A.lyp.

## Function

No logic output.

## Truth table

No signal output.

## Physical

| quantity | value |
|---|---|
| width | 1.840 um (4 sites of 0.46 um) |
| height | 2.38 um |
| area | 4.3792 um2 |
| transistors | 2 |

## Pins

| pin | direction | use | layer | C tt (fF) | C ss (fF) |
|---|---|---|---|---|---|
| VGND | inout | ground | met1 | - | - |
| VPWR | inout | power | met1 | - | - |
| VPB | inout | power | nwell | - | - |
| VNB | inout | ground | pwell | - | - |

## Timing and power

### tt, 25 C, 1.80 V (`lib/pv_tt_025C_1v80.lib`)

Leakage (cell_leakage_power): 0 nW.

No timing arcs.

### ss, 100 C, 1.60 V (`lib/pv_ss_100C_1v60.lib`)

Leakage (cell_leakage_power): 0 nW.

No timing arcs.

## Verification

From `reports/signoff.md` and `reports/check_summary.md`.

| check | result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | match |
| pavelint check | all PASS |

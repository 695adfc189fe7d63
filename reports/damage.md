# Damage caught per gate

| damage | cell | gates that fired |
|---|---|---|
| spacing | pv_inv_1 | klayout, magic |
| contact | pv_inv_1 | lvs |
| contact | pv_tielo_1 | lvs |
| inner_cut | pv_buf_2 | functional, lvs |
| swap | pv_fa_ama5 | functional, lvs |
| swap | pv_eta_xor | functional, lvs |
| contact | pv_xor2 | lvs |
| contact | pv_nand2_1 | lvs |
| lef_pin_off_label | pv_inv_1 (tests/cases) | pavelint lef_match.pin_shape |
| liberty_delay_halved | pv_inv_1 (tt cell_rise) | spot re-simulation (tests/test_char.py) |

Each row is asserted by a pytest (tests/test_damage.py, tests/test_checks.py, tests/test_char.py); the clean cells pass the same gates.

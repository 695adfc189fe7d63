# Cells that are not signed off yet

`pv_cmp42.cdl` (exact 4:2 compressor, two flattened mirror adders) is a hand-written netlist
that the switch-level enumeration and the error analysis use (`pavelint.arith`); while its layout
waits here it is not a library cell: no LEF, Liberty or sign-off. (`pv_fa_mirror` has moved to
`cells/`.) A cell moves up to `cells/` when its `NAME.py` is signed off.

`pv_cmp42.py` is a drawn layout (42 sites, 19.32 × 2.38 µm): between taps it is Magic/KLayout
clean and matches its CDL in LVS. The tap scheme is settled: the sign-off abutment array
(`pavelint/signoff/arrays.py`) and the block flow (`flow/pnr.tcl`, `flow/run.py`) now place taps at
the template's `tap_pitch` (29 µm → 28.98 µm in whole sites, room 28.52 µm between two taps), so a
pv_cmp42 fits between taps; two of them never abut (36.8 µm > room) and the array places that pair
as A | tap | B. With pv_cmp42 in the array, Magic reports 0 errors (LU.2/LU.3 included; Magic grows
the tap contacts by 14.915 µm, so the pitch could go up to ≈ 30.0 µm with pv_tap_1).

It still waits here because `pavelint check` fails `pin_access.escape` on X1, X2 and X4: the
gate pads sit on the Mmid met1 lane, and the met1 lane above them (Mhi: X2's bar over cols 8–15
in adder a, CIN's bar over cols 48–72 in adder b) leaves no room for a via1 landing or a met1
way out. Fixing it needs a new lane assignment of both adders (the original came from a z3
search that is not in the repository). Done so far: X3 and CIN pass (CON_a stays on T4 over
col 5 instead of dropping to Mhi; pin columns keep a via1 landing, not just the mcon pad, clear
in the compaction, which widened the cell from 40 to 42 sites), and the NPC band ends 0.27 inside
the cell sides, because at its height (0.995–1.365) it left npc.1 slivers against every
neighbour whose band reached the shared edge (222 KLayout npc.1 errors in the abutment array).
Move it (with its CDL) to `cells/` once `pavelint check` passes.

# Closing note (session 5, 2026-12-16)

Session 4 was cut off before it could land or leave a note. Its commits are on main (3bbe5ce to
053e7aa) and land with this session's, so they are listed here too. Its last piece of work was
uncommitted: a 12-transistor pv_xnor2 (8 sites). I measured it and dropped it. Against the 7-site
cell it cut the 20 fF delay by 13 % and the 5 fF delay by 4 %, but it cost 14 % more area and 23 %
more energy. The 7-site cell with wider pfets (below) does better: 524 ps against 548 ps.

## Landed from session 4 (checked this session by a clean-clone CI run)
- **pv_cmp42**, the exact 4:2 compressor, is in the library: 38 sites, characterised by sense
  classes, and clean in every gate.
- Characterisation is 3× cheaper. The decks include the kit's models cut down to the two devices
  in use, each cell gets its own circuits, and the step limit is 1/10 of an edge, with
  monotone-cubic crossings and BDF2 charge.
- The fast corner `lib/pv_ff_n40C_1v95.lib` is added.
- Redesigns: pv_fa_mirror is 17 sites (0.93× hd fa_1). pv_ha has 16 transistors and 0.79 µm
  pfets. pv_xor2 has 12 transistors.
- pv_tap_1's R+C extraction no longer segfaults.
- A clean clone of 053e7aa, under `taskset -c 0,1`, passed `.ci/run` in **38 min 38 s**: 222
  passed, 1 skipped, 1 xfailed. test_regen alone took 1 462 s. Other jobs were running on the
  remaining cores at the time.

## This session
- **Eight new cells**, drawn by helpers and reviewed here. Every one is clean in pavelint,
  Magic DRC (full), the KLayout deck, netgen LVS, the abutment array, and the XOR against the
  kit (0 equal):
  - pv_inv_8 (9 sites) and pv_buf_1 / pv_buf_8;
  - pv_and2_2 and pv_or2_2 (5 sites each; 0.73× and 0.87× hd's area);
  - pv_nand2_4 and pv_nor2_4 (9 sites each, 0.875× hd's area);
  - **pv_xor3_1**: the mirror sum stage plus an inverter, 26 transistors, 16 sites =
    17.5 µm². That is 0.74× the area and 0.60× the energy of hd xor3_1. The delay is equal at
    5 fF and 1.13× at 20 fF.

  The library now has **50 cells**.
- **The buffers lost their diffusion break.** Both stages now share a rail contact:
  - buf_1 went from 5 to 4 sites, buf_2 from 6 to 5, buf_4 from 7 to 6 (0.87× hd) and buf_8
    from 12 to 11 (0.80× hd);
  - delays are within 1–2.5 % of before.
- **Gates, inverters and buffers now use 0.79 µm pfets**, the template's whole pdiff band
  (they were 0.64 µm). This covers 16 gates and the inverter and buffer families; nand3_1 was
  left alone, because its worst arc is the nfet stack. Worst delay at 20 fF improves to
  0.80–0.93× of before, for about 9 % more input capacitance. Examples:
  - pv_inv_1: 293 → 242 ps;
  - pv_nor2_1: 586 → 482 ps;
  - pv_xnor2: 633 → 524 ps.
- **Kit comparison**, now over 28 pairs:
  - The comparison handles hd's `m=k` devices by writing each one out as k parallel devices,
    so every drive of inv, buf, nand2, nor2, and2 and or2 can be compared. A test covers this
    on hd inv_4.
  - Where ours is worse, it says so in `reports/compare_kit.md` and the README.
- **Code:**
  - `geom.touching` is now shared by the checker's pin walk and the cell families;
  - `families.and_or2_x2` and `families.nand_nor2` draw parametric gates;
  - `stdcell.Pen` replaces drawing helpers that three adder sources each defined for
    themselves;
  - `damage.cut_shape` refuses to leave a damage case undamaged. This was caught when the new
    buffer route moved from li1 to met1.

  Every refactor was checked for unchanged geometry by hashing the polygons of all cells.
- `pavelint signoff --cells ...` now writes the report that it names.

## What does not work (reported, not hidden)
- **pv_fa_9t** still fails the extracted functional check. Its outputs are 49.8 % off the rail at
  tt and 85.5 % at ss, against a limit of 45 %. The cause is passing a 0 through an hvt pfet, or
  a 1 through an nfet, whose body sits on the shared well: the output is still creeping after
  the 2 ns hold. Reference 001 ties each body to its source, which a standard-cell row cannot
  do. The cell is dont_use and untimed, and its test is xfail(strict). **Issue 4 is not done
  because of this cell alone**; everything else in it works.
- Our simple gates and inverters are 0.87× hd's area at every drive but 1.04–1.25× slower. The
  template's row allows an nfet of at most 0.42 µm per finger, against hd's 0.65. At equal
  area ours drive harder (pv_inv_2 against hd inv_1).
- pv_buf_1 and pv_buf_2 are 1.17× and 1.09× hd's area. pv_xnor2 is 1.19–1.24× slower than
  xnor2_1. pv_ha and pv_xor2 use 16 % and 8 % more energy than hd's.
- There are no sequential cells yet.

## Measured (this machine)
- **Characterisation** of 50 cells at 3 corners: 2 130 CPU-s, 528 s wall on 6 processes.
- **Sign-off** of all 50 cells plus the abutment array: 146 s on 2 cores.
- **Functional check:** 136 s, 98 of 100 cell-corners pass.
- **Blocks:** 163 s. All five are clean, and all_cells places and routes every row cell
  (45 instances).
- **CI:** `.ci/run` on a clean clone of 1d319a5 (the code of this hand-in; only this note
  came after it), under `taskset -c 0,1`, **passed in 38 min 46 s**: 252 passed, 1 skipped,
  1 xfailed (pv_fa_9t). By stage: test_regen 1 411 s, test_functional 310 s, test_library
  180 s, test_blocks 127 s, test_damage 96 s, test_char 90 s. Other work was running on the
  remaining cores.
- An earlier clean-clone run of this session's regenerated library would have failed in
  test_damage: the buffer's X route had moved to met1, so its li1 inner-cut case cut nothing.
  That run was stopped, and the case was fixed before the measured run above.

## Review of the whole change (after the above)
I read `git diff 5122a38` once more, covering session 4's work and mine.
- **Mended** (7bf4726): `stdcell.Pen.rail` had redrawn the two li1 straps that `gnd_strap` and
  `pwr_strap` already draw; it now calls them. Every cell's polygon hash is identical.
- **Left as it is, for a later session:**
  - `tools/fa_mirror_anneal.py` (session 4) repeats the tree-growing Dijkstra loop of
    `pavelint/lanecell.py`'s router. The two cost models differ (the tool adds annealing noise;
    the router adds congestion history). Sharing one `grow_tree(terms, nbrs, passable, cost)`
    would touch the router that draws every lanecell cell, and there was no time for a full
    re-verification and another CI run. The tool is not on any build path.
  - `families.buffer` has a `track_at` lambda (the first x track at or after x), and
    `lanecell` has the same rounding with a tolerance offset. A `Template` method could serve
    both.
  - The other pairs the duplicate finder reports are stored route tables with the same shape
    (pv_xor3_1 / pv_fa_mirror, pv_cmp42 / pv_maj3_1) and the generated Verilog. They are data,
    not logic.
- **No rule waived:** no check was loosened, no threshold lowered and no cell skipped.
  - pv_fa_9t keeps the 45 % swing limit and the 2 ns hold, and fails.
  - The buffer damage case still expects LVS and the functional check to fire. It now cuts
    the route where the route is (met1), and refuses to run if the cut finds nothing.
- **Final CI:** `bash .ci/run` on a clean clone of 7bf4726, under `taskset -c 0,1`, **passed
  in 40 min 45 s**: 252 passed, 1 skipped, 1 xfailed (pv_fa_9t). The commits after it change
  only this note.

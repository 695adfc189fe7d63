# Closing note (session 2, 2026-12-16)

## What landed this session
- **pv_fa_mirror**, the exact 28T mirror adder, is a library cell at last: 18 sites =
  19.71 µm², Magic DRC 0, KLayout 0, LVS match, pavelint clean, extracted functional check
  pass at tt and ss. Against sky130_fd_sc_hd__fa_1 with the same extraction and bench (tt):
  area 0.98×, worst delay 470 ps @ 5 fF (0.81×) and 662 ps @ 20 fF (0.93×), energy 0.98×,
  leakage 0.94× (`reports/compare_kit.md`). Under the kit on every number, but by 2 % in area,
  not "well under".
- **pavelint.lanecell**: cells from a column list (Euler path shared by n and p networks,
  poly bridges between same-net gates), a width-aware negotiated-congestion lane router, a
  one-dimensional compactor over every spacing rule, li.5-aware pads and contacts, pin columns
  with a via1 landing kept clear. `tools/fa_mirror_search.py` enumerated 228 096 Euler orders
  of the mirror adder; the cell stores its route table, so builds do not depend on the search.
- **pin_access.escape** (helper): a pin needs a via1 landing or a clean met1 way out, not just
  an mcon pad; it caught exactly the two pins where the all_cells router failed on
  pv_fa_ama1, which was redrawn (still 15 sites).
- New logic cells (helper): pv_nand3_1, pv_nor3_1 (4 sites), pv_mux2_1 (9 sites); ABC now has
  a complete combinational set on our Liberty; sequential cells are what is missing.
- Taps at the template pitch (helper): the sign-off array and the block flow put taps every
  28.98 µm (LU.2/LU.3 checked by Magic; the kit's KLayout deck has no latch-up rule), a tap at
  both row ends, and the widest tap-free run is checked on the routed DEF. A pair that cannot
  fit between two taps is placed A | tap | B and counted (only pv_cmp42 | pv_cmp42).
- Blocks, all clean (0 router DRVs, Magic 0, KLayout 0, LVS match): support_chain,
  **rca8_approx** (4 × ama5 + 4 × pv_fa_mirror, the issue's block 1, routed netlist right on
  all 2^16 inputs), rca8_approx_ha, **all_cells** (28 instances, every row cell),
  **add16** (Yosys `$fa` → 15 pv_fa_mirror + pv_ha). CI now routes rca8_approx and all_cells.
- Damage cases added for the mux (contact → LVS) and the mirror adder (contact → LVS; inner
  cut of SN → LVS + extracted functional).
- ngspice KLU in the characterisation and functional decks: 2.2× on R+C netlists
  (pv_fa_mirror deck 114 s → 53 s per 3 ns window).
- The spot re-simulation test compared a unate group (worst over its side states) with one
  state only; it now re-runs all states of that group, as the table is defined.

## What does not work (reported, not hidden)
- **pv_cmp42**: redrawn by lanecell at 38 sites (17.48 µm, 41.6 µm²), clean in pavelint,
  Magic, KLayout, LVS and the abutment array, but left in `cells/pending/`: characterising
  it like every other cell (80 sensitising benches × 56T R+C per corner) would take hours and
  does not fit CI. Needed: when-condition classes with one representative bench each.
- **pv_fa_9t**: still fails the extracted functional check (tt 49.8 %, ss 85.5 % off the rail,
  limit 45 %); the bare CDL fails too, and a helper's search of 9–11T topologies found none
  that meets the limit in the 2 ns hold. dont_use, untimed, xfail(strict).
- add16 misses its 5 ns virtual clock (WNS tt −0.73 ns, ss −4.03 ns): 15 ripple stages.
- pv_tap_1's R+C extraction still segfaults in Magic's extresist (falls back to C-less).

## Measured
- Characterisation, 33 cells, 8 cores: 588 s wall (tt corner 581 s; pv_fa_mirror's deck is
  the long pole), 563 sims per corner.
- Sign-off of 33 cells + abutment array: 67 s. Blocks: 173 s for all five.
- CI (`.ci/run` on a clean clone under `taskset -c 0,1`): see the last line of this note.
- CI measurement at stop: `.ci/run` on a clean clone under `taskset -c 0,1`, started 07:32:
  `make check` clean, pytest 76 % (all tests before `test_regen`, 1 skip, 1 xfail) passed by
  ~07:55, `test_regen` (full extraction + characterisation on 2 cores) still running at
  08:08. The run shared cores 0–1 for its first ~35 minutes with leftover ngspice workers of
  a killed earlier run, so its wall time is not a clean number; the estimate for a clean
  2-core run is about 45–55 minutes (characterisation ≈ 3000 CPU-s of it). That margin is thin:
  next session should cut pv_fa_mirror's characterisation CPU (it is 40 % of the total).

## Review of the change (after the note above)
- `lanecell._place` repeated the device-distance rules of `_pair_distance`; it now calls it,
  and two dead expressions went (commit d5fc728; pv_fa_mirror and pv_cmp42 geometry identical
  by shape hash, `pavelint check` 33/33 clean).
- Left as is: the duplicate-finder's other pairs are generated Verilog (lib/pv_cells.v), the
  route-table data of pv_fa_mirror / pv_cmp42, and the stdcell-helper call sequences of the
  small gates (nand3/nor3 vs aoi21/oai21), which differ in topology.
- No rule waived, no check loosened, no cell skipped: the spot re-simulation change compares
  against the table's own definition (worst over states) with the same 10 % bound; the tap
  pitch in arrays and blocks is the template's, and the one pair that cannot legally abut is
  placed with a tap between and counted in the report; pv_cmp42 and pv_fa_9t are reported as
  failures, not hidden.
- A fresh clean-clone `.ci/run` (2 cores, nothing else on them) was started at 08:13 from
  d5fc728; it had not finished when the session ended.

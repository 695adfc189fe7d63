# Closing note (session 4, 2026-12-16)

## What landed this session
- **pv_cmp42 (exact 4:2 compressor) is a library cell.** 38 sites, 56 transistors, clean in
  pavelint, Magic DRC, KLayout, LVS and the abutment array; characterised at tt, ss and ff by
  sense classes (28 representative states for its 42 classes, chosen from all 80), extracted
  functional check passing at tt and ss (32 vectors), placed and routed in all_cells (37
  instances, 0 DRVs, DRC 0, LVS match). With it, all arithmetic cells of issue 3 are in the
  library and clean in every gate: issue 3 is resolved.
- **Characterisation is 3x cheaper** (all numbers on this machine, `reports/char.md`):
  - the decks include the kit's models cut to the two devices in use
    (`pavelint/char/models.py`, written into `build/` from `$PDK_ROOT` at run time): a model
    load takes 0.1 s instead of 6 s, with identical results (`tests/test_models.py` compares a
    transient against the full corner library at tt, ss and ff);
  - each cell's testbenches are their own ngspice circuits in the process (up to 20
    transistors per circuit), so a cell steps only at its own edges over its own window: a
    28-bench deck of pv_cmp42 cost 2.4x the CPU of its benches run one by one;
  - the step limit is 1/10 of the fastest edge (was 1/25), with threshold crossings
    interpolated by a monotone cubic and charges integrated with the simulator's own BDF2
    formula (`tests/test_waveform.py`). Against a 1/100 reference (fa_mirror, xor2, nor3, all
    tables): delays and transitions within 1.5 %, energies within 0.26 fJ; the old method was
    within 0.5 % and 0.94 fJ at 2.5x the CPU. Against the previous committed Liberty: every
    delay, transition and input capacitance within 2 %;
  - result: 42 cells at three corners take 2 230 CPU-s (500 s wall on 8 processes); the
    library of 41 cells at two corners took 4 440 CPU-s before.
- **A fast corner**: `lib/pv_ff_n40C_1v95.lib` (ff, -40 C, 1.95 V, as the kit's hd), read by
  OpenSTA without warnings; a test times a chain at ff < tt < ss.
- **Cells redesigned by helpers** (all gates clean, numbers from `reports/compare_kit.md`, tt):
  - pv_fa_mirror 18 -> **17 sites = 18.6 µm² (0.93x hd fa_1)**, same netlist; route found by
    rip-up/re-route scored by the exact compaction (`tools/fa_mirror_anneal.py`) and a tighter
    pin-column placement in `pavelint.lanecell` (opt-in; every other lanecell cell builds to
    identical polygons). 16 sites was not reached (see README).
  - pv_ha: 16T with inverter-driven outputs and 0.79 µm pfets, 11 sites = 12.04 µm² (0.96x
    hd ha_1), worst delay 259 / 345 ps at 5 / 20 fF (hd 303 / 411; old 375 / 877), but 16 %
    more energy and 9 % more leakage than ha_1.
  - pv_xor2: 12T, M gates in two fingers, 0.79 µm pfets, 8 sites = hd xor2_1's area; 209 /
    449 ps (hd 200 / 456; old 269 / 668); 8 % more energy.
- **pv_tap_1's R+C extraction no longer segfaults** (helper): Magic's extresist crashed on a
  port that is only an alias of another port's net (VPB = VPWR through the ntap); those ports
  are now `extresist ignore`d. Every other cell's script and netlist is unchanged.
- Issue 5 (blocks) was resolved at the start: all five blocks route clean, as reported.

## What does not work (reported, not hidden)
- **pv_fa_9t** still fails the extracted functional check (tt 49.8 %, ss 85.5 % off the rail,
  limit 45 %): a 0 through an hvt pfet or a 1 through an nfet is still creeping after the 2 ns
  hold. Reference 001 ties each transistor's body to its source ("to nullify the
  substrate-bias effect"), which a row of shared wells cannot do. It stays dont_use, untimed,
  xfail(strict). Issue 4 is not done because of this cell.
- pv_inv_1 is 1.3-1.5x slower than hd inv_1 (one finger's nfet is at most 0.42 µm in our row);
  pv_xor2 is 5 % slower than xor2_1 at 5 fF; pv_ha and pv_xor2 use more energy than hd's.
- pv_fa_mirror is 17 sites, not 16: the rest is in the lane model (two contact columns whose
  li1 crosses the pad row, three series gates whose pads share one height).
- No sequential cells yet (a DFF and a latch are what ABC would need for registered logic).
- Duplicate finder: `tools/fa_mirror_anneal.py` repeats the lane router's Dijkstra loop of
  `pavelint/lanecell.py` (a search tool, not on any build path); left as it is.

## Measured
- CI: see the last section.
- Characterisation (8 processes): 500 s wall, 2 230 CPU-s, 3 corners, 12 000 tran runs.
- Sign-off of 42 cells + abutment array: 81 s. Functional check: 84 cell-corners, 2 failing
  (pv_fa_9t). Blocks: all five clean.

## CI

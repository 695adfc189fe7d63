# pavelint

A Python library-QA kit for SKY130 standard cells, proved on our own dense
arithmetic library `pv_` (2.38 µm rows of 7 × 0.34 µm tracks, 0.46 µm site,
`pfet_01v8_hvt` / `nfet_01v8`, L = 0.15). The library has its own SITE
(`pavel_site`) and tracks; it does not abut `sky130_fd_sc_hd`.

## Two commands

```
make          # installs Python deps, builds every cell, pavelint check, sign-off, arithmetic report
make test     # the same set-up, then the whole pytest suite with the real tools (no mocks)
```

`.ci/run` calls `make test` (measured on a clean clone pinned to two cores with `taskset -c 0,1`:
39 min for 50 cells, of which 24 min is the full re-characterisation at three corners in
`tests/test_regen.py`). Both need the tools of this machine on PATH (Magic,
netgen, KLayout, ngspice, OpenROAD, OpenSTA, Yosys) and `$PDK_ROOT` with sky130A
(and sky130_fd_sc_hdll for the originality check). Python packages come from PyPI:
gdstk, klayout, numpy, matplotlib, pytest (`pip install -e .`).

Other targets: `make check`, `make signoff`, `make arith`, `make char`, `make blocks`.

## What is where

| path | holds |
|---|---|
| `pavelint/geom.py` | rectangles, pins, cells in integer nm on the 5 nm grid; layer map with the kit's names and GDS numbers; GDS writer (gdstk) |
| `pavelint/views/mag.py` | Magic `.mag` writer (types derived from the kit's own `cifinput` rules) |
| `pavelint/views/lef.py`, `readers.py` | LEF writer (SITE, MACRO, PIN, OBS); GDS/LEF readers used by the checks |
| `pavelint/template.py`, `cells/template.toml` | the template: row, site, rails, tracks, well/implant edges, devices, tap distance |
| `pavelint/stdcell.py`, `families.py` | drawing helpers (frame, MOS strips, straps, poly contacts) and the inv/buf families |
| `pavelint/checks/` | one module per invariant (below) |
| `pavelint/signoff/` | Magic / KLayout / netgen wrappers, tap sandwiches and abutment array, originality XOR |
| `pavelint/arith/` | CDL parser, switch-level enumeration, adder error analysis |
| `pavelint/char/` | ngspice characterisation, Liberty and Verilog writers |
| `cells/` | one `NAME.py` (layout) and `NAME.cdl` (hand-written netlist) per cell; `DRAWING.md` |
| `lib/` | committed LEF (with SITE), Liberty, Verilog |
| `reports/` | committed short reports |
| `tests/`, `tests/cases/` | pytest; defective cells derived from clean ones at test time |

## pavelint check

`pavelint check [CELLDIR]` (also `python -m pavelint check`) builds every cell into
`build/gds/`, `build/mag/`, writes `lib/pv.lef`, and runs on the built views:

| check | rule ids |
|---|---|
| site_width | whole sites, row height, origin |
| abutment | rails and nwell continuous and implants compatible for every ordered pair, N/FN, and mirrored rows (FS) sharing a rail |
| pin_access | pin label on a track crossing, inside its li1, with a via-free mcon/met1 access point; `escape`: from that point a via1 landing (M1M2_PR 0.32 × 0.26) or a straight 0.14 met1 wire to one, or to the cell edge, 0.14 from all in-cell met1 (what the router needs) |
| lef_match | LEF PIN shapes equal the labelled li1 pin shapes; OBS covers all other li1/met1 |
| well_implant | nwell / nsdm / psdm / hvtp edges at the template's coordinates (logic or tap profile) |
| tap_distance | every diffusion within LU.2/LU.3's 15 µm of a tap in a row with taps at the template pitch |

Per-cell reports go to `build/reports/`, the summary to `reports/check_summary.md`;
the exit code is nonzero on any violation. A broken cell source, a missing CDL or a
broken template gives a one-line error naming the file. `--gds-dir DIR --lef FILE`
checks a library built elsewhere.

## Sign-off

`pavelint signoff` runs, in parallel:
- Magic DRC with `drc(full)` and the kit's KLayout deck `libs.tech/klayout/drc/sky130A_mr.drc`
  **with `feol`, `beol`, `offgrid` and `floating_met` switched on** (all of its switches
  default to off) on every cell placed between two `pv_tap_1`, and on an abutment array in
  which every ordered pair of cells meets as N/N, N/FN and FN/N, on rows alternating N/FS;
- netgen LVS of each Magic-extracted cell against its hand-written CDL with the kit's
  setup; a "Property errors" line is a failure. Cells without devices (tap, fill) are
  checked for no devices and the CDL's ports, because netgen does not compare them;
- an XOR of diff, tap, poly, li1 and met1 of every cell against every cell of
  sky130_fd_sc_hd and sky130_fd_sc_hdll in all eight orientations.

Results: `reports/signoff.md`.

## Characterisation, functional check, blocks

- `make char` (`python -m pavelint.char.run`): Magic R+C extraction of every cell, one
  libngspice process per corner and deck with the models loaded once, both corners in
  parallel; NLDM 5×5 tables (slew × load, 20–80 % slews, 50 % delays, as the kit's hd
  Liberty), internal power, leakage per state, input capacitance → `lib/pv_tt_025C_1v80.lib`,
  `lib/pv_ss_100C_1v60.lib`, `lib/pv_ff_n40C_1v95.lib` (the fast corner, for hold analysis, as
  the kit's hd), `lib/pv_cells.v` (Verilog with specify blocks). Sims/s and wall
  times in `reports/char.md`. OpenSTA reads all three without warnings.
  Resistors below 20 Ω of the extracted network are shorted before simulation
  (`pavelint/char/reduce.py`; under 0.3 % on any table entry, measured against the full
  network, 10 % less CPU). What makes it fast (`reports/char.md`): each deck includes the
  kit's models cut to the two devices in use (`pavelint/char/models.py`, written into
  `build/` from `$PDK_ROOT` at run time: 0.1 s to load instead of 6 s, identical results,
  `tests/test_models.py`); each cell's testbenches are their own ngspice circuits in the
  process, so a cell steps only at its own edges and over its own window; the step limit is
  1/10 of the fastest edge, with threshold crossings by monotone-cubic interpolation and
  charges integrated with the simulator's own BDF2 formula (against a 1/100 reference:
  delays and transitions within 1.5 %, energies within 0.26 fJ; the former 1/25 with linear
  crossings and trapezoid charge was 0.5 % and 0.94 fJ for 2.5× the CPU). All 50 cells take
  2 130 CPU-s for the three corners (528 s wall on 6 processes; 41 cells at two corners
  once took 4 440 s). A cell with more than 32
  sensitising states (pv_cmp42: 80, its SUM is the XOR of five inputs) is characterised by
  sense classes, as the kit does for its xor3: every state is simulated once at the mid
  slew, and the slowest states of each (input, output, sense) class (one for a rising, one
  for a falling output; 28 states for pv_cmp42's 42 classes) are swept over the full 5×5
  tables; such an arc appears as one positive_unate and one negative_unate group without
  `when`. `tests/test_regen.py` compares the committed files with regenerated ones with
  numbers masked, then every number within 2 % (`pavelint/char/libdiff.py`).
- `make functional`: every input vector on the extracted netlist at tt and ss against the
  Verilog model (Icarus); tie, decap, tap and fill DC tests → `reports/functional.md`.
- `make blocks` (`python -m flow.blocks`): our own OpenROAD Tcl flow on `pavel_site`, taps at
  the template's pitch (28.98 µm, alternate rows offset by half, a tap at both row ends; the
  widest tap-free run is checked on the DEF), fillers, PDN, routing, DEF→GDS merge in KLayout,
  Magic + KLayout DRC, netgen LVS of the block, OpenSTA tt/ss → `reports/blocks.md`, pictures
  `reports/block_*.png`. Blocks: `support_chain`, `rca8_approx` (4 × pv_fa_ama5 + 4 ×
  pv_fa_mirror, checked on all 2^16 inputs), `rca8_approx_ha`, `all_cells` (every row cell) and
  `add16` (behavioural adder, Yosys `$fa` → pv_fa_mirror techmap): all clean (0 DRVs, DRC 0,
  LVS match).
- Datasheets: `python -m pavelint.views.datasheet` → `reports/datasheets/`.
- Arithmetic: `make arith` → `reports/arith.md` (enumerated truth tables, comparison with
  reference 001 Table I, mean error/variance exhaustive for n ≤ 8 and by exact propagation
  for 16/32, normalised error of reference 003, ETA accuracy).
- Kit comparison: `python -m pavelint.char.compare_kit` → `reports/compare_kit.md`.

## State of the library (this release)

50 cells signed off (Magic DRC 0, KLayout 0, LVS match, pavelint clean, abutment array with
taps at the template pitch clean): inv 1/2/4/8, buf 1/2/4/8, tiehi, tielo, tap, fill 1/2/4,
decap 4, nand2 1/2/4, nor2 1/2/4, nand3, nor3, aoi21, oai21, aoi22, oai22, and2 1/2, or2 1/2,
and3, or3, maj3, mux2, mux2i, xor2, xnor2, xor3, ha,
eta_xor, eta_csgc, fa_mirror, fa_ama1..5, fa_9t, cmp42 (exact 4:2 compressor, 38 sites,
56 transistors: two mirror adders in one row; 2 × hd fa_1 would be 32 hd sites = 40.0 µm²,
ours is 41.6 µm²).
Areas in sites: `reports/datasheets/README.md`. Gates, inverters and buffers use pfets of
the template's whole pdiff band (0.79 µm): the hvt pfet is the slow side.

Dense cells come from a column list (`pavelint/lanecell.py`, `cells/DRAWING.md`): an Euler path
shared by the n and p networks, poly bridges between same-net gates, a lane router and a
compactor. **pv_fa_mirror**, the exact 28T mirror adder, is 17 sites = 18.6 µm²
(sky130_fd_sc_hd__fa_1: 20.0 µm², so 0.93×); the order was chosen by
`tools/fa_mirror_search.py` over 228 096 Euler orders, and the route by
`tools/fa_mirror_anneal.py` (rip-up and re-route scored by the exact compaction). 16 sites
was not reached: the remaining ~1 µm over the bare transistor pitch is in the lane model
(two contact columns whose li1 crosses the pad row, three series gates whose pads share one
height).
**pv_xor3_1** is the mirror adder's sum stage with an output inverter (26T), drawn the same
way from `tools/xor3_search.py`: 16 sites = 17.5 µm² (hd xor3_1: 23.8 µm²).

Known failures, reported rather than hidden:
- **pv_fa_9t** is DRC/LVS clean but fails the extracted functional check at tt and ss (a 0
  passed through an hvt pfet or a 1 through an nfet is still creeping after the 2 ns hold; the
  bare CDL fails too, so it is the topology, not the layout). A search of 9–11T topologies found
  none that meets the 45 % swing limit; it is in the Liberty as `dont_use` without timing, and
  its test is an `xfail(strict=True)`.
- The kit comparison (`reports/compare_kit.md`, tt, same extraction and bench for both; 28
  pairs): pv_fa_mirror beats fa_1 in area (0.93×), delay (0.81–0.93×), energy and leakage;
  pv_xor3_1 is 0.74× xor3_1's area and 0.60× its energy, equal at 5 fF but 1.13× slower at
  20 fF. pv_ha beats ha_1 in area (0.96×) and delay (0.84–0.85×) but uses 16 % more energy
  and 9 % more leakage. pv_xor2 equals xor2_1 in area, is 5 % slower at 5 fF, with 8 % more
  energy; pv_xnor2 is 0.87× xnor2_1's area but 1.19–1.24× slower. The simple gates and
  inverters of every drive are 0.87× the area of hd's same drive but 1.04–1.25× slower:
  our nfet is at most 0.42 µm a finger in the 2.38 µm row (hd inv_1: 0.65). At equal area
  ours drive harder: pv_inv_2 (3.28 µm²) against hd inv_1 (3.75 µm²) is 58 / 137 ps against
  77 / 195 ps, for about twice the input capacitance. pv_and2_2 and pv_or2 1/2 are faster than hd's (0.63–0.93×); pv_buf_1 and
  pv_buf_2 are 1.17× and 1.09× hd's area (buf_1 is 4 sites: the A pad and the X link do
  not fit between the strips in 3), buf_4 / buf_8 0.87× / 0.80× but 1.06–1.29× slower.
- Characterisation of pv_cmp42 dominates `make char` (28 representative benches of 56
  devices each, after a selection run over all 80 states).

Packages: everything named in the issues is served by PyPI here (gdstk, klayout, numpy,
matplotlib, pytest); no substitute was needed.

# Closing note (session 1, 2026-12-16)

## What works end to end (fresh clone: `make` and `make test`)
- Geometry core (integer nm, 5 nm grid, kit layer names/numbers), GDS via gdstk, Magic .mag written directly (Magic reads .mag and GDS to identical layers/labels: XOR-tested on every cell).
- Template `cells/template.toml` (2.38 um row = 7 x 0.34, 0.46 um site, 0.48 um met1 rails, li1 pin tracks, nwell/implant/hvtp edges, devices, LU.2/LU.3 tap distance). Own SITE `pavel_site`; `lib/pv.lef` with SITE + 29 MACROs.
- pavelint check: six checkers (site width, abutment for every ordered pair N/FN + mirrored rows, pin on track with via-free access, LEF = labelled li1 + OBS, nwell/implant edges, tap distance); per-cell reports, nonzero exit, one-line errors for bad sources/template. 33 tests incl. the five defect kinds (tests/cases).
- Sign-off: 29 cells Magic DRC(full) 0, KLayout sky130A_mr.drc (feol/beol/offgrid/floating_met on) 0, netgen LVS match (no property errors), abutment array of 6577 placements 0/0, originality XOR vs 771 hd/hdll cells in 8 orientations: 0 equal.
- Cells (sites): inv 1/2/4 (3/3/5), buf 2/4 (6/7), tiehi/tielo (3), tap (1), fill 1/2/4, decap 4, nand2/nor2 (3), aoi21/oai21 (4), and2/or2 (5), xor2/xnor2 (7), ha (10), eta_csgc (6), eta_xor (13), fa_ama1 (15), ama2 (13), ama3 (8), ama4 (10), ama5 (8), fa_9t (11).
- Arithmetic: switch-level enumeration of every CDL; all approximations agree 8/8 with ref. 001 Table I; mean error/variance exhaustive n<=8 and exact propagation n=16/32; closed forms agree (intermediate appendix steps found wrong); ref. 003 NE, ETA 12/20 accuracy (reports/arith.md).
- Characterisation: libngspice per corner, models loaded once per process, tt/ss in parallel; 5x5 NLDM, power, leakage, pin caps; Liberty tt/ss read by OpenSTA without warnings; Verilog with specify (Icarus/Yosys). Full run 328 s on 8 cores (load ~9); spot re-simulation within 0.6 %. pv_inv_1 tt 50 ps/10 fF: tpHL 84.7 ps, tpLH 173.5 ps.
- Extracted functional check (all vectors, tt and ss, vs Verilog model; tie/decap/tap/fill DC): 28 of 29 cells pass.
- Blocks: own OpenROAD Tcl flow; support_chain and rca8_approx_ha (4 LSB ama5 + exact bits from 2 x ha + or2) route with 0 DRVs, Magic/KLayout 0, LVS match, exhaustive 2^16 Icarus check of the routed netlist.
- CI guard: damages caught by the right gate (spacing->Magic+KLayout, contact removal->LVS, inner cut and input swaps->LVS+functional, LEF pin off shape->pavelint, halved Liberty delay->re-simulation); committed LEF, Liberty and Verilog must equal the regenerated ones byte for byte; per-stage timing table.
- Kit comparison (same extraction and bench): ama3/ama5 0.44x fa_1 area; inv_1/xor2/ha 0.87x area but 1.3-2.1x slower (reports/compare_kit.md).

## What does not work (reported, not hidden)
- pv_fa_mirror (exact 24T mirror adder): not drawn; three attempts ran out of li1/met1 lanes. Netlist in cells/pending. Hence rca8_approx (mirror MSBs) and the Yosys add16 ($fa -> pv_fa_mirror) are blocked.
- pv_cmp42: drawn (40 sites, 43.8 um2, clean alone) but parked in cells/pending: two side by side break LU.2/LU.3 in the abutment array, and it does not fit between the block taps.
- pv_fa_9t: DRC/LVS clean but fails the extracted functional check (outputs near mid-rail for some vectors); Liberty lists it dont_use without timing; its test is xfail(strict).
- all_cells block: 5 router DRVs, all at pv_fa_ama1 (its in-cell met1 blocks pin access) -> merged DRC/LVS fail. pavelint's pin_access check did not catch this: it should test an access path along a met1 track, not only the landing pad.
- Library gaps for synthesis: no DFF/MUX; NAND2/NOR2/AOI/OAI now exist but add16 needs the mirror adder.
- Debt: several arithmetic cell sources repeat local drawing helpers (lic/gate/pad/mcon) instead of a shared pen in stdcell; tap R+C extraction segfaults in Magic's extresist (falls back to C-less netlist).

## Measured times
- CI (.ci/run = make test) on a clean clone under taskset -c 0,1 (machine shared with other jobs): 17 min 45 s wall; 168 passed, 1 skipped, 1 xfailed (pv_fa_9t). Longest stage: Liberty/Verilog regeneration 779 s.
- Sign-off of 29 cells + 6577-placement array: 89 s (8 cores, loaded). Char: 328 s (8 cores), ~14 min on 2 cores.

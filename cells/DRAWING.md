# Drawing cells on the pv_ template

Every cell is `cells/NAME.py` with `build(t) -> Cell` plus a hand-written `cells/NAME.cdl`.
Draw with `pavelint.stdcell` so that the rule-bound numbers live in one place:

- `frame(t, name, sites)` — rails, nwell, hvtp, implants, areaid.standardc, prBoundary and the
  VPWR/VGND/VPB/VNB pins.
- `mos_strip(c, t, "S.hi G Y G S.hi | ...")` — one diffusion strip per side (ndiff 0.235–0.655,
  nfet W 0.42; pdiff 1.355–1.995, pfet W 0.64), columns left to right from x=0.185:
  - `G` a gate over both diffusions (L 0.15, or `lengths={i: L}`); `Gn` / `Gp` a gate over one
    side only — only in a segment that has no diffusion on the other side;
  - anything else a contact column: `.n` / `.p` contact one side only (the other side's diffusion
    runs on underneath), `.hi` uses only the rail-side p licon (keeps the gap free for li1);
    `@X` centres it on x = X (use it to put a pin strip on an x track: 230 + 460k);
  - two gates with no contact between them are a series pair (0.21 apart, poly.2);
  - `|` breaks the diffusion (0.27, difftap.3).
- li1: `gnd_strap` / `pwr_strap` (source to rail; stop short of the gap), `drain_strip`
  (n licon to p licons through the gap), `poly_contact(c, x, "low"|"high", gate_x)` — poly
  licons sit in the n/p gap: low lane licon y 0.845–1.015, high lane 0.95–1.12 (licon.14 from
  ndiff, licon.9 + psd.5a from pdiff); one NPC band 0.745–1.22 is drawn across the cell.
- li1 is 0.17 wide, 0.17 apart (li.3); keep li1 0.085 from the cell's left/right edges, poly
  0.105, diffusion 0.135 (half the spacings), so any two cells abut.
- Pins: a label at a track crossing (x 230 + 460k, y 170 + 340k; the usable ones are
  y = 0.51 … 1.87) inside the pin's li1, with room for an mcon there.
- met1 inside a cell is allowed for crossings, 0.14 from the rails (y 0.38 … 2.00).

Check a cell with `pavelint check` and `pavelint signoff` (Magic DRC full, the kit's KLayout deck,
netgen LVS against the CDL).

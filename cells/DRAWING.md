# Drawing cells on the pv_ template

Every cell is `cells/NAME.py` with `build(t) -> Cell` plus a hand-written `cells/NAME.cdl`.
Draw with `pavelint.stdcell` so that the rule-bound numbers live in one place:

- `frame(t, name, sites)` — rails, nwell, hvtp, implants, areaid.standardc, prBoundary and the
  VPWR/VGND/VPB/VNB pins.
- `mos_strip(c, t, "S.hi G Y G S.hi | ...")` — one diffusion strip per side (ndiff 0.235–0.655,
  nfet W 0.42; pdiff from 1.355, pfet W 0.64 by default, `wp=790` for the template's whole
  band up to 2.145, which the gates, inverters and buffers use: the hvt pfet is the slow side),
  columns left to right from x=0.185:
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

## Dense cells from a column list (`pavelint.lanecell`)

For cells with many transistors (`pv_fa_mirror`) the drawing is generated from data:

- **Columns.** One diffusion strip per side follows an Euler path that the n and p networks
  share: `c:N/P` a contact (n node / p node, `c:GND` = VGND below, VPWR above), `g:NET` a
  gate with its own poly pad in the n/p gap, `h:NET` a gate without pad joined by a poly
  bridge to the same-net gate on the other side of one contact column (the pad sits over
  that column), `|` a diffusion break. The pdiff band sits at the top of the template's
  range (1.505–2.145) so that the gap is 0.85 tall.
- **Lanes.** li1 `nli a b c pli`, met1 `T1 Mlo Mmid Mhi T4`, mcon at nli/T1, b/Mmid,
  pli/T4 (y values in the module docstring). Each lane pair is one spacing apart, so the
  shapes of one column never conflict with each other.
- **Routing.** Either a stored table (one row per lane, one token per column, `*` = mcon)
  or the router: negotiated congestion on the column × lane grid, with a cost for the
  width each piece would force between neighbouring columns. Pins sit on the y = 1.19
  track of a pad (inputs) or of the output contact column, with the router's via1
  landing (320 × 260) kept 0.14 from all met1.
- **Compaction.** Every column goes to the smallest x that keeps every spacing to all
  columns on its left (li.3, m1.2, poly.2, licon, mcon, licon.11 gate to contact,
  difftap.3 across a break); pin columns also put their label on an x track. Same-net
  li1/met1/poly is merged and gaps below the spacing are filled (no notches).
- **li.5.** 0.08 of li1 beyond a licon on two opposite sides: contacts extend along y,
  pads along x (0.33 wide) or along y over lanes a and c where those are free or their own.

`tools/fa_mirror_search.py` enumerates the Euler paths of the mirror adder (every order of
the series stacks), ranks them by a device-only compaction, routes the best with every pin
choice and prints the narrowest cell's table.

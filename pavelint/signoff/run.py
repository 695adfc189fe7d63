"""Library sign-off: Magic DRC (full) and the kit's KLayout deck on every cell
between taps and on the abutment array, netgen LVS of each cell against its
hand-written CDL. Independent tool runs go in parallel."""
from __future__ import annotations

import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..build import BuildError, atomic_write, cell_sources, load_cell, write_cell_gds
from ..geom import Cell, write_gds
from ..template import Template
from . import SignoffError, klayout, magic, netgen
from .arrays import abutment_array, sandwiches, split_pairs, tap_pitch


@dataclass
class CellSignoff:
    cell: str
    magic_drc: int | None = None      # errors in its tap|cell|tap row
    klayout_drc: int | None = None
    lvs: str = "not run"              # 'match', or what failed
    notes: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return self.magic_drc == 0 and self.klayout_drc == 0 and self.lvs.startswith("match")


def _attribute(errors, bands: dict[str, tuple[int, int]], by_cell: dict, field_name: str):
    """Count DRC errors per cell from the y band of its sandwich row."""
    for name in bands:
        setattr(by_cell[name], field_name, 0)
    for e in errors:
        yc = (e.box_um[1] + e.box_um[3]) / 2 * 1000
        for name, (y0, y1) in bands.items():
            if y0 <= yc <= y1:
                rec = by_cell[name]
                setattr(rec, field_name, getattr(rec, field_name) + 1)
                rec.notes.append(f"{field_name}: {e.rule} at {e.box_um}")
                break


def _devices_and_ports(netlist: Path, name: str) -> tuple[int, set[str]]:
    devs, ports, inside = 0, set(), False
    for ln in netlist.read_text().splitlines():
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt" and w[1] == name:
            inside, ports = True, set(w[2:])
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and w[0][0] in "XxMm":
            devs += 1
    return devs, ports


def lvs_cell(cell: Cell, gds: Path, cdl: Path, work: Path) -> str:
    try:
        net = magic.extract_lvs(gds, cell.name, work)
        sch_devs, sch_ports = _devices_and_ports(cdl, cell.name)
        if sch_devs == 0:
            # netgen does not compare device-less cells ("Not checked"): check that the
            # layout has no devices either and only ports the CDL names.
            lay_devs, lay_ports = _devices_and_ports(net, cell.name)
            if lay_devs or not lay_ports <= sch_ports:
                return f"no match: {lay_devs} devices, ports {sorted(lay_ports)}"
            return "match (no devices)"
        r = netgen.lvs(net, cdl, cell.name, work)
    except SignoffError as e:
        return f"error: {e}"
    if r.ok:
        return "match"
    return "property errors" if r.property_errors else ("pin mismatch" if not r.pins_match else "no match")


def run(celldir: Path, build: Path, t: Template, jobs: int = 0,
        only: list[str] | None = None) -> tuple[dict[str, CellSignoff], dict]:
    """Sign off every cell of celldir (or only the named ones, with the tap cell)."""
    cells, recs = [], {}
    for src in cell_sources(celldir):
        if only and src.stem not in only and src.stem != t.tap_cell:
            continue
        try:
            cells.append(load_cell(src, t))
        except BuildError as e:
            recs[src.stem] = CellSignoff(src.stem, lvs=f"build error: {e}")
    got, arrays = run_cells(cells, {c.name: celldir / f"{c.name}.cdl" for c in cells}, build, t, jobs)
    recs.update(got)
    return recs, arrays


def run_cells(cells: list[Cell], cdls: dict[str, Path], build: Path, t: Template,
              jobs: int = 0) -> tuple[dict[str, CellSignoff], dict]:
    """Sign off built Cell objects (the tap cell must be among them) against their CDLs."""
    jobs = jobs or max(2, os.cpu_count() or 2)
    work = build / "signoff"
    recs = {c.name: CellSignoff(c.name) for c in cells}
    for c in cells:
        write_cell_gds(c, build / "gds" / f"{c.name}.gds")
    if not any(c.name == t.tap_cell for c in cells):
        raise SignoffError(f"tap cell {t.tap_cell} did not build; no array can be signed off")
    sand, bands = sandwiches(cells, t)
    abut = abutment_array(cells, t)
    sand_gds, abut_gds = work / "pv_sandwich.gds", work / "pv_abut.gds"
    atomic_write(sand_gds, lambda p: write_gds(cells, str(p), "pv_sandwich", [q.as_tuple() for q in sand]))
    atomic_write(abut_gds, lambda p: write_gds(cells, str(p), "pv_abut", [q.as_tuple() for q in abut]))
    arrays = {}
    t0 = time.time()
    with ThreadPoolExecutor(jobs) as pool:
        futs = {
            ("magic", "sandwich"): pool.submit(magic.drc, sand_gds, "pv_sandwich", work / "magic_sandwich"),
            ("klayout", "sandwich"): pool.submit(klayout.drc, sand_gds, "pv_sandwich", work / "klayout_sandwich", threads=1),
            ("magic", "abut"): pool.submit(magic.drc, abut_gds, "pv_abut", work / "magic_abut"),
            ("klayout", "abut"): pool.submit(klayout.drc, abut_gds, "pv_abut", work / "klayout_abut", threads=1),
        }
        lvs = {c.name: pool.submit(lvs_cell, c, build / "gds" / f"{c.name}.gds",
                                   cdls[c.name], work / "lvs" / c.name) for c in cells}
        for (tool, which), f in futs.items():
            res = f.result()
            arrays[(tool, which)] = res
            if which == "sandwich":
                _attribute(res.errors, bands, recs, f"{tool}_drc")
        for name, f in lvs.items():
            recs[name].lvs = f.result()
    arrays["wall_s"] = time.time() - t0
    arrays["abut_cells"] = len(abut)
    arrays["abut_pitch"] = tap_pitch(t)
    arrays["abut_split"] = split_pairs(cells, t)
    return recs, arrays


def report(recs: dict[str, CellSignoff], arrays: dict, t: Template) -> str:
    lines = ["# Sign-off of the pv_ library", "",
             "Magic DRC `drc(full)` and the kit's `sky130A_mr.drc` (feol, beol, offgrid, floating_met on)",
             "on each cell between two `pv_tap_1`, and on the abutment array; netgen LVS of the",
             "Magic-extracted cell against its hand-written CDL (kit setup; property errors fail).", "",
             "| cell | Magic DRC | KLayout DRC | LVS |", "|---|---|---|---|"]
    for name in sorted(recs):
        r = recs[name]
        lines.append(f"| {name} | {r.magic_drc} | {r.klayout_drc} | {r.lvs} |")
    lines += ["", f"Abutment array ({arrays.get('abut_cells')} placements, every ordered pair in N/N, N/FN, FN/N, "
              f"rows alternating N/FS, a tap wherever the logic since the last tap would exceed the template's "
              f"tap pitch of {arrays.get('abut_pitch', 0) / 1000:.2f} um; "
              f"{len(arrays.get('abut_split', []))} ordered pairs too wide to fit together between two taps at that "
              "pitch, which no legal placement can abut, are placed A | tap | B: not a waiver, every other "
              "meeting and orientation is still placed): "
              f"Magic {arrays[('magic', 'abut')].count} errors, KLayout {arrays[('klayout', 'abut')].count} errors.",
              f"Sign-off wall time {arrays['wall_s']:.1f} s."]
    if arrays.get("abut_split"):
        lines += ["", "Pairs placed A | tap | B (widths together exceed the room between two taps): "
                  + ", ".join(f"{a}/{b}" for a, b in arrays["abut_split"]) + "."]
    bad = [n for r in recs.values() for n in r.notes]
    for res in (arrays[("magic", "abut")], arrays[("klayout", "abut")]):
        bad += [f"abut {res.tool}: {e.rule} at {e.box_um}" for e in res.errors[:20]]
    if bad:
        lines += ["", "## Errors", ""] + [f"- {b}" for b in bad[:60]]
    return "\n".join(lines) + "\n"


def all_clean(recs, arrays) -> bool:
    return all(r.ok for r in recs.values()) and arrays[("magic", "abut")].count == 0 \
        and arrays[("klayout", "abut")].count == 0

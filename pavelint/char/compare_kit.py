"""Comparison with the kit: ``python3 -m pavelint.char.compare_kit``.

Our compared cells and the sky130_fd_sc_hd reference cells go through the
same code paths: R+C extraction by :func:`pavelint.signoff.magic.extract_pex`,
function and arcs by :func:`pavelint.char.functions.analyse` (switch-level
enumeration of the CDL), and one :func:`pavelint.char.measure.characterise`
run per (corner, deck) over the combined spec list, so bench, thresholds and
measurement are identical.

Kit files are read from $PDK_ROOT at run time; what the tools need (the one
cell's GDS, a CDL copy of its subckt with non-numeric device parameters such as
``topography=normal`` dropped) goes under build/compare_kit/.

Compared points: input slew SLEW_INDEX[1] (~35 ps, 20-80 %), loads 5 fF and
20 fF on every output (a common load index, so both libraries see the same
loads).  Reported energy per output transition = internal energy (supply
energy minus the energy into the load, mean over arcs, states and both
edges) + 0.5 C VDD^2 (the load's share per transition), at 5 fF.
Leakage = mean over all input vectors.
"""
from __future__ import annotations

import argparse
import json
import multiprocessing as mp
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pavelint import template
from pavelint.build import BuildError, atomic_write, load_cell, write_cell_gds
from pavelint.signoff.magic import extract_pex, subckt_ports

from .functions import analyse
from .measure import SLEW_INDEX, CellSpec, characterise
from .run import canonical_netlist, chunks

ROOT = Path(__file__).resolve().parent.parent.parent
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd"
KIT = "sky130_fd_sc_hd__"
# ours -> the kit cell of the same function and drive (the arithmetic cells against fa_1)
PAIRS = {"pv_fa_mirror": "fa_1", "pv_fa_9t": "fa_1", "pv_fa_ama2": "fa_1", "pv_fa_ama3": "fa_1",
         "pv_fa_ama4": "fa_1", "pv_fa_ama5": "fa_1", "pv_ha": "ha_1", "pv_xor2": "xor2_1",
         "pv_xnor2": "xnor2_1", "pv_xor3_1": "xor3_1",
         "pv_inv_1": "inv_1", "pv_inv_2": "inv_2", "pv_inv_4": "inv_4", "pv_inv_8": "inv_8",
         "pv_buf_1": "buf_1", "pv_buf_2": "buf_2", "pv_buf_4": "buf_4", "pv_buf_8": "buf_8",
         "pv_nand2_1": "nand2_1", "pv_nand2_2": "nand2_2", "pv_nand2_4": "nand2_4",
         "pv_nor2_1": "nor2_1", "pv_nor2_2": "nor2_2", "pv_nor2_4": "nor2_4",
         "pv_and2_1": "and2_1", "pv_and2_2": "and2_2", "pv_or2_1": "or2_1", "pv_or2_2": "or2_2"}
OURS = tuple(PAIRS)
KIT_CELLS = tuple(dict.fromkeys(PAIRS.values()))
SLEW_I = 1                        # SLEW_INDEX[1] ~ 35 ps
LOADS = [0.0005, 0.005, 0.02, 0.05, 0.08]   # pF; j = 1 (5 fF) and j = 2 (20 fF) are simulated
POINTS = [(SLEW_I, 1), (SLEW_I, 2)]
ROW_H = 2.38


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / KIT_LIB


# ---------------------------------------------------------------------------
# kit cells

def kit_gds(cell: str, out: Path) -> Path:
    """The one cell tree of the kit GDS, alone in a new layout under build/."""
    import klayout.db as db
    src = db.Layout()
    src.read(str(kit_root() / "gds" / "sky130_fd_sc_hd.gds"))
    top = src.cell(cell)
    if top is None:
        raise RuntimeError(f"{cell} not in the kit GDS")
    lay = db.Layout()
    lay.dbu = src.dbu
    new = lay.create_cell(cell)
    new.copy_tree(top)
    out.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    atomic_write(out, lambda p: lay.write(str(p), opt))
    return out


_NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*$")


def kit_cdl(cell: str, out: Path) -> Path:
    """The cell's subckt from the kit CDL, '+' lines joined, non-numeric device
    parameters (topography=normal) dropped; nodes, models, w, l, m, mult kept."""
    text = (kit_root() / "cdl" / "sky130_fd_sc_hd.cdl").read_text()
    lines, keep = [], False
    for raw in text.splitlines():
        s = raw.strip()
        if s.upper().startswith(".SUBCKT ") and s.split()[1] == cell:
            keep = True
        if not keep:
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
        elif s and not s.startswith("*"):
            lines.append(s)
        if s.upper().startswith(".ENDS"):
            break
    if not lines:
        raise RuntimeError(f"{cell} not in the kit CDL")
    outl = []
    for ln in lines:
        w = ln.split()
        if w[0][0] not in "MmXx":
            outl.append(ln)
            continue
        w = [t for t in w if "=" not in t or _NUM.match(t.split("=", 1)[1])]
        # a multiplier m=k (mult=k) is k devices in parallel: written out as k lines, so
        # the switch-level enumeration sees what the layout (extracted for simulation) has
        mult = [t for t in w if t.split("=")[0].lower() in ("m", "mult")]
        k = 1
        for t in mult:
            v = float(re.sub(r"[a-zA-Z]+$", "", t.split("=", 1)[1]))
            if v != int(v) or v < 1:
                raise RuntimeError(f"{cell}: {w[0]} has {t}, not a whole device count")
            k *= int(v)
        w = [t for t in w if t not in mult]
        outl += [" ".join(w)] if k == 1 else [" ".join([f"{w[0]}_{i}"] + w[1:]) for i in range(k)]
    atomic_write(out, lambda p: p.write_text("\n".join(outl) + "\n"))
    return out


def kit_pins(cell: str) -> tuple[list[str], list[str]]:
    """Signal inputs / outputs from the kit CDL's *.PININFO line."""
    text = (kit_root() / "cdl" / "sky130_fd_sc_hd.cdl").read_text()
    m = re.search(rf"^\.SUBCKT {re.escape(cell)} .*\n\*\.PININFO (.*)$", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"{cell}: no PININFO in the kit CDL")
    ins, outs = [], []
    for t in m.group(1).split():
        p, d = t.split(":")
        if p in ("VGND", "VNB", "VPB", "VPWR"):
            continue
        (ins if d == "I" else outs).append(p)
    return ins, outs


def kit_size(cell: str) -> tuple[float, float]:
    text = (kit_root() / "lef" / "sky130_fd_sc_hd.lef").read_text()
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M | re.S)
    return float(m.group(1)), float(m.group(2))


def kit_spec(short: str, build: Path) -> CellSpec:
    """Kit cell -> GDS, CDL copy, R+C extraction, function: a CellSpec."""
    cell = KIT + short
    d = build / "compare_kit"
    gds = kit_gds(cell, d / "gds" / f"{cell}.gds")
    cdl = kit_cdl(cell, d / "cdl" / f"{cell}.cdl")
    ins, outs = kit_pins(cell)
    func = analyse(cdl, cell, ins, outs)
    net = extract_pex(gds, cell, d / "ext")
    net = canonical_netlist(net, net.with_name(f"{cell}.char.spice"))
    w, h = kit_size(cell)
    return CellSpec(cell, w, h, "CORE", func, str(net.resolve()), tuple(subckt_ports(net, cell)))


# ---------------------------------------------------------------------------
# our cells (same steps as pavelint.char.run.build_specs, for the compared cells only)

def our_spec(name: str, celldir: Path, build: Path) -> CellSpec:
    t = template.load(celldir / "template.toml")
    c = load_cell(celldir / f"{name}.py", t)
    gds = build / "compare_kit" / "gds" / f"{name}.gds"
    write_cell_gds(c, gds)
    ins = [p.name for p in c.pins if p.use == "SIGNAL" and p.direction == "INPUT"]
    outs = [p.name for p in c.pins if p.use == "SIGNAL" and p.direction == "OUTPUT"]
    func = analyse(celldir / f"{name}.cdl", name, ins, outs)
    net = extract_pex(gds, name, build / "compare_kit" / "ext")
    net = canonical_netlist(net, net.with_name(f"{name}.char.spice"))
    return CellSpec(name, c.width / 1000, c.height / 1000, c.cls, func, str(net.resolve()),
                    tuple(subckt_ports(net, name)))


# ---------------------------------------------------------------------------

def _job(args):
    key, specs, workdir = args
    li = {f"{s.name}/{o}": LOADS for s in specs for o in s.func.outputs}
    return key, characterise(key, specs, workdir, load_index=li, points=POINTS)


def run(specs, workdir: Path, corners, jobs: int) -> dict[str, dict]:
    parts = chunks(specs)
    tasks = [(k, c, str(workdir / k / f"deck{n}")) for n, c in enumerate(parts) for k in corners]
    ctx = mp.get_context("spawn")
    with ctx.Pool(max(1, min(jobs, len(tasks))), maxtasksperchild=1) as pool:
        res = pool.map(_job, tasks, chunksize=1)
    out = {}
    for k, r in res:
        o = out.setdefault(k, {"cells": {}, "failed": {}, "vdd": r["vdd"], "corner": r["corner"]})
        o["cells"].update(r["cells"])
        o["failed"].update(r["failed"])
    return out


def metrics(rec: dict, vdd: float) -> dict:
    """Worst delay at 5 / 20 fF, energy per transition at 5 fF, mean leakage."""
    i = SLEW_I
    d5 = max(max(a["cell_rise"][i][1], a["cell_fall"][i][1]) for a in rec["arcs"])
    d20 = max(max(a["cell_rise"][i][2], a["cell_fall"][i][2]) for a in rec["arcs"])
    eint = [x for a in rec["arcs"] for x in (a["rise_power"][i][1], a["fall_power"][i][1])]
    e = sum(eint) / len(eint) + 0.5 * LOADS[1] * vdd * vdd       # pJ
    lk = [v["value"] for v in rec["leakage"]]
    return {"d5": d5, "d20": d20, "e": e, "eint": sum(eint) / len(eint),
            "leak": sum(lk) / len(lk) if lk else float("nan")}


def kit_liberty_delay(cell: str, corner: str, slew: float, load: float) -> dict[str, float]:
    """Cross-check only: the kit Liberty's worst cell_rise / cell_fall of *cell* at (slew, load),
    bilinear in its index (first timing group of each pin pair; read at run time)."""
    import numpy as np
    text = (kit_root() / "lib" / f"sky130_fd_sc_hd__{corner}.lib").read_text()
    i = text.find(f'cell ("{cell}")')
    j = text.find("\n    cell (", i + 10)
    body = text[i:j if j > 0 else None]
    out = {}
    for kind in ("cell_rise", "cell_fall"):
        vals = []
        for m in re.finditer(kind + r'\s*\("[^"]*"\)\s*\{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);'
                             r'\s*values\(([^;]*)\);', body):
            i1 = [float(x) for x in m.group(1).split(",")]
            i2 = [float(x) for x in m.group(2).split(",")]
            rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(3))]
            col = [np.interp(load, i2, r) for r in rows]
            vals.append(float(np.interp(slew, i1, col)))
        if vals:
            out[kind] = max(vals)
    return out


def report(res, specs, notes, area, walls, corners) -> str:
    L = ["# Comparison with the kit (sky130_fd_sc_hd)", "",
         "Generated by `python3 -m pavelint.char.compare_kit`.  Both libraries: same R+C extraction "
         "(magic.extract_pex), same switch-level function/arc enumeration, same characterise() "
         "bench in the same run.",
         "",
         f"Point: input slew {SLEW_INDEX[SLEW_I]} ns (20-80 %, index_1[{SLEW_I}]), loads 5 fF and 20 fF "
         "on every output.  Delay = worst 50-50 % cell_rise/cell_fall over all arcs (and sensitising "
         "states).  Energy = internal energy per output transition (supply energy minus the energy "
         "stored in the load; mean over arcs, states, rise and fall) + 0.5 C VDD^2 at C = 5 fF, in fJ.  "
         "Leakage = mean over input vectors (VPWR+VPB), nW.  Area: ours = width x 2.38 um, kit = LEF SIZE.  "
         "Ratios are ours / kit (< 1 = ours better).", ""]
    for k in corners:
        r = res[k]
        vdd = r["vdd"]
        L += [f"## {r['corner']}", "",
              "| cell | vs kit | area um2 (ratio) | delay 5 fF ps (ratio) | delay 20 fF ps (ratio) | "
              "energy fJ (ratio) | leakage nW (ratio) |", "|---|---|---|---|---|---|---|"]
        m = {n: metrics(c, vdd) for n, c in r["cells"].items()}
        for short in KIT_CELLS:
            n = KIT + short
            if n in m:
                x = m[n]
                L.append(f"| {n} | - | {area[n]:.3f} | {x['d5']*1e3:.1f} | {x['d20']*1e3:.1f} | "
                         f"{x['e']*1e3:.2f} | {x['leak']:.4g} |")
        for n in OURS:
            kn = KIT + PAIRS[n]
            if n not in m:
                continue
            x, y = m[n], m.get(kn)
            if y is None:
                continue
            rr = lambda a, b: f"{a:.3g} ({a / b:.2f})" if b else f"{a:.3g} (-)"  # noqa: E731
            L.append(f"| {n} | {PAIRS[n]} | {area[n]:.3f} ({area[n] / area[kn]:.2f}) | "
                     f"{rr(x['d5']*1e3, y['d5']*1e3)} | {rr(x['d20']*1e3, y['d20']*1e3)} | "
                     f"{rr(x['e']*1e3, y['e']*1e3)} | {rr(x['leak'], y['leak'])} |")
        worse = []
        for n in OURS:
            kn = KIT + PAIRS[n]
            if n in m and kn in m:
                bad = [f"{lab} x{m[n][key] / m[kn][key]:.2f}" for key, lab in
                       (("d5", "delay 5 fF"), ("d20", "delay 20 fF"), ("e", "energy"), ("leak", "leakage"))
                       if m[kn][key] and m[n][key] / m[kn][key] > 1.0]
                if area[n] > area[kn]:
                    bad.insert(0, f"area x{area[n] / area[kn]:.2f}")
                if bad:
                    worse.append(f"- {n} vs {PAIRS[n]}: " + ", ".join(bad))
        L += ["", "Where ours is worse at this corner:", ""] + (worse or ["- nowhere"])
        if r["failed"]:
            L += ["", "Not characterised at this corner:", ""]
            L += [f"- {c}: {why}" for c, why in sorted(r["failed"].items())]
        L.append("")
    L += ["## Cross-check against the kit's own Liberty (tt)", "",
          "Our bench on the magic R+C extraction vs the kit's published tables, interpolated at the same "
          "(slew, load); a ratio > 1 means our extraction + bench is slower than the kit's own "
          "characterisation.  The offset is not uniform (largest for the smallest cells), so the ours/kit "
          "ratios above are bench-to-bench (same extraction and bench for both), not against the kit's "
          "published numbers.", "",
          "| kit cell | load | ours-bench worst delay ps | kit Liberty worst delay ps | ratio |",
          "|---|---|---|---|---|"]
    if "tt" in res:
        for short in KIT_CELLS:
            n = KIT + short
            c = res["tt"]["cells"].get(n)
            if not c:
                continue
            for j, ld in ((1, 0.005), (2, 0.02)):
                try:
                    lib = kit_liberty_delay(n, "tt_025C_1v80", SLEW_INDEX[SLEW_I], ld)
                except (OSError, ValueError):
                    continue
                if not lib:
                    continue
                ours = max(max(a["cell_rise"][SLEW_I][j], a["cell_fall"][SLEW_I][j]) for a in c["arcs"])
                ref = max(lib.values())
                L.append(f"| {n} | {ld * 1e3:g} fF | {ours * 1e3:.1f} | {ref * 1e3:.1f} | {ours / ref:.2f} |")
    L += [""]
    L += ["## Notes", ""] + [f"- {n}" for n in notes] + [""]
    L += ["## Wall time", "", ", ".join(f"{k} {v:.1f} s" for k, v in walls.items()), ""]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m pavelint.char.compare_kit")
    ap.add_argument("--cells", default=str(ROOT / "cells"))
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--reports", default=str(ROOT / "reports"))
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--jobs", type=int, default=0)
    a = ap.parse_args(argv)
    celldir, build = Path(a.cells), Path(a.build)
    corners = tuple(a.corners.split(","))
    jobs = a.jobs or os.cpu_count() or 2
    t0 = time.perf_counter()
    notes, specs = [], []
    with ThreadPoolExecutor(jobs) as pool:
        futs = {}
        for n in OURS:
            if not (celldir / f"{n}.py").exists():
                notes.append(f"{n}: not drawn yet (no cells/{n}.py)")
                continue
            if n == "pv_fa_9t":
                notes.append("pv_fa_9t: reduced-swing outputs (pass network, degraded levels); "
                             "not in our Liberty and not measurable with the 20-80 % bench: not compared")
                continue
            futs[n] = pool.submit(our_spec, n, celldir, build)
        notes.append("pv_fa_ama2..5 are approximate adders (their Sum/Cout differ from a full adder "
                     "for some inputs): the ratios against the exact fa_1 compare cost, not function")
        for s in KIT_CELLS:
            futs[KIT + s] = pool.submit(kit_spec, s, build)
        for n, f in futs.items():
            try:
                specs.append(f.result())
            except (Exception, BuildError) as e:
                notes.append(f"{n}: not characterised: {' '.join(str(e).split())[:300]}")
    area = {}
    for s in specs:
        area[s.name] = s.width * (s.height if s.name.startswith(KIT) else ROW_H)
    walls = {"build+extract": time.perf_counter() - t0}
    t1 = time.perf_counter()
    res = run(specs, build / "compare_kit" / "char", corners, jobs)
    walls["characterise (parallel)"] = time.perf_counter() - t1
    walls["total"] = time.perf_counter() - t0
    atomic_write(build / "compare_kit" / "results.json",
                 lambda p: p.write_text(json.dumps(res, indent=1, sort_keys=True) + "\n"))
    text = report(res, specs, notes, area, walls, corners).replace(f"{ROOT}/", "")
    atomic_write(Path(a.reports) / "compare_kit.md", lambda p: p.write_text(text))
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

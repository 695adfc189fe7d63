"""Characterise the pv_ library: ``python3 -m pavelint.char.run``.

1. build every cell's GDS into build/gds (pavelint.build);
2. extract R+C per cell into build/char/ext (Magic, in parallel threads);
3. truth tables and arcs from the CDL (pavelint.char.functions);
4. both corners in parallel: one spawned process (one libngspice) per (corner,
   chunk of a few cells), see CHUNK_DEVICES; in it, each cell's testbench circuits
   are loaded once, with the kit's models cut to the devices in use
   (pavelint.char.models, ~0.3 s instead of ~6 s), and then re-targeted by alter;
5. write lib/pv_<corner>.lib, lib/pv_cells.v, reports/char.md and
   build/char/<corner>.json (raw tables and run statistics).
"""
from __future__ import annotations

import argparse
import json
import multiprocessing as mp
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor, as_completed
from pathlib import Path

from pavelint import template
from pavelint.build import BuildError, atomic_write, cell_sources, load_cell, write_cell_gds
from pavelint.signoff import SignoffError
from pavelint.signoff.magic import extract_lvs, extract_pex, subckt_ports

from . import liberty, verilog
from .functions import analyse
from .reduce import short_small_resistors
from .measure import (MID, REP_BENCHES, SLEW_INDEX, CellSpec, benches_of, characterise, represent,
                      select_representatives)

ROOT = Path(__file__).resolve().parent.parent.parent


def extract(gds: Path, name: str, ext: Path, has_arcs: bool) -> tuple[Path, str]:
    """R+C extraction; a cell without arcs (tap, fill, tie, decap: leakage only)
    falls back to the LVS extraction if Magic's R+C extraction fails."""
    try:
        return extract_pex(gds, name, ext), ""
    except SignoffError as e:
        if has_arcs:
            raise
        return extract_lvs(gds, name, ext), (f"{name}: R+C extraction failed ({e}); "
                                             f"its leakage uses the LVS extraction (no R, no C)")


def _sorted_nodes(ln: str) -> str:
    w = ln.split()
    if w[0][0].upper() in "RC" and len(w) >= 4:
        w[1:3] = sorted(w[1:3])                        # two-terminal: node order free
    return " ".join(w)


def canonical_netlist(src: Path, dst: Path) -> Path:
    """Copy of an extracted netlist with its element lines in a fixed order.

    Magic writes the coupling capacitors in a different order (and numbering) on
    every run; the matrix is then assembled in another order and a value can flip
    in its 5th digit.  Sorting the element lines (name removed; R and C nodes in
    name order; zero capacitors dropped) and renumbering them per type makes the
    simulation, and the Liberty, repeatable.  Resistors below reduce.R_MIN are
    shorted (pavelint.char.reduce)."""
    lines, cur = [], None
    for raw in Path(src).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    out, body = [], []
    for ln in lines:
        head = ln.split()[0].lower()
        if head == ".subckt":
            cur = ln
        elif head == ".ends":
            count: dict[str, int] = {}
            out.append(cur)
            body = [_sorted_nodes(b) for b in short_small_resistors(body, cur.split()[2:])]
            for rest, kind in sorted((b.split(None, 1)[1], b[0].upper()) for b in body):
                n = count.get(kind, 0)
                count[kind] = n + 1
                out.append(f"{kind}{n} {rest}")
            out.append(ln)
            body, cur = [], None
        elif cur is not None:
            w = ln.split()
            if w[0][0].upper() == "C" and len(w) >= 4 and re.fullmatch(r"0+(\.0*)?[a-zA-Z]*", w[3]):
                continue                                       # zero capacitor: nothing
            body.append(" ".join(w))                           # node order: after the reduction
        else:
            out.append(ln)
    atomic_write(dst, lambda p: p.write_text("\n".join(out) + "\n"))
    return dst


def build_specs(celldir: Path, build: Path, jobs: int = 0) -> tuple[list[CellSpec], list[str], list[str]]:
    """Build GDS, analyse the CDL and extract R+C of every cell.  Returns (specs, errors, warnings)."""
    t = template.load(celldir / "template.toml")
    errors, warnings, cells = [], [], []
    for src in cell_sources(celldir):
        try:
            c = load_cell(src, t)
        except BuildError as e:
            errors.append(str(e))
            continue
        write_cell_gds(c, build / "gds" / f"{c.name}.gds")
        cells.append(c)
    funcs = {}
    for c in cells:
        ins = [p.name for p in c.pins if p.use == "SIGNAL" and p.direction == "INPUT"]
        outs = [p.name for p in c.pins if p.use == "SIGNAL" and p.direction == "OUTPUT"]
        try:
            funcs[c.name] = analyse(celldir / f"{c.name}.cdl", c.name, ins, outs)
        except Exception as e:
            errors.append(f"{c.name}: {e}")
    ext = build / "char" / "ext"
    with ThreadPoolExecutor(jobs or max(2, os.cpu_count() or 2)) as pool:
        futs = {name: pool.submit(extract, build / "gds" / f"{name}.gds", name, ext, bool(f.arcs))
                for name, f in funcs.items()}
        nets = {}
        for name, fut in futs.items():
            try:
                net, note = fut.result()
                nets[name] = canonical_netlist(net, net.with_name(f"{name}.char.spice"))
                if note:
                    warnings.append(note)
            except Exception as e:  # one broken cell must not hide the others
                errors.append(f"{name}: extraction failed: {e}")
    specs = []
    for c in cells:
        if c.name in nets:
            specs.append(CellSpec(c.name, c.width / 1000, c.height / 1000, c.cls, funcs[c.name],
                                  str(nets[c.name].resolve()), tuple(subckt_ports(nets[c.name], c.name))))
    return specs, errors, warnings


# Cells are simulated in small groups ("chunks"), one process each: the unit of
# parallelism.  Inside a process every cell has its own ngspice circuits
# (measure.build_deck), so cells no longer share a time grid; a chunk holds cells
# in name order up to CHUNK_DEVICES transistors over all their testbenches.  The
# split does not depend on the machine, so results (and the Liberty) do not either.
CHUNK_DEVICES = 60


def bench_devices(spec: CellSpec) -> int:
    return len(benches_of(spec)) * max(1, spec.n_devices)


def chunks(specs: list[CellSpec], budget: int = CHUNK_DEVICES) -> list[list[CellSpec]]:
    """Cells with arcs packed in name order; cells without arcs (leakage only) join the first chunk."""
    out, cur, n = [], [], 0
    for s in sorted((s for s in specs if s.has_arcs), key=lambda s: s.name):
        d = bench_devices(s)
        if cur and n + d > budget:
            out.append(cur)
            cur, n = [], 0
        cur.append(s)
        n += d
    if cur:
        out.append(cur)
    static = sorted((s for s in specs if not s.has_arcs), key=lambda s: s.name)
    if static:   # leakage only: no events, a few devices; not worth a model load of their own
        if out:
            out[0] = out[0] + static
        else:
            out.append(static)
    return out


def _job(args):
    key, specs, workdir = args
    return key, characterise(key, specs, workdir)


def merge(parts: list[dict]) -> dict:
    """Chunk results of one corner -> one corner record."""
    first = parts[0]
    rec = {k: first[k] for k in ("corner", "models", "temp", "vdd", "slew_index")}
    rec["cells"], rec["failed"] = {}, {}
    for p in parts:
        rec["cells"].update(p["cells"])
        rec["failed"].update(p["failed"])
    rec["cells"] = dict(sorted(rec["cells"].items()))
    rec["failed"] = dict(sorted(rec["failed"].items()))
    st = [p["stats"] for p in parts]
    rec["stats"] = {
        "decks": len(parts),
        "load_s": round(sum(x["load_s"] for x in st), 3),
        "sims": sum(x["sims"] for x in st),
        "sim_s": round(sum(x["sim_s"] for x in st), 3),
        "arc_points": sum(x["arc_points"] for x in st),
        "benches": sum(x["benches"] for x in st),
        "cpu_s": round(sum(x["wall_s"] for x in st), 3),
        "wall_s": round(max(x["end"] for x in st) - min(x["start"] for x in st), 3),
        "log": [ln for x in st for ln in x["log"]],
    }
    return rec


def _cpus() -> int:
    """CPUs this process may run on (taskset / cgroup affinity), not the machine's count."""
    try:
        return len(os.sched_getaffinity(0)) or 2
    except AttributeError:
        return os.cpu_count() or 2


def _select(args):
    key, spec, workdir = args
    return key, spec.name, select_representatives(key, spec, workdir)


def run_corners(specs: list[CellSpec], workdir: Path, corners=("tt", "ss", "ff"), jobs: int = 0) -> dict[str, dict]:
    """Every (corner, chunk) in its own spawned process (libngspice is a per-process
    singleton, and a corner switch inside one session is slow); both corners run
    in parallel, the biggest chunks first.  A cell with more than REP_BENCHES
    sensitising states first gets its representatives chosen (one process per
    corner), then its reduced deck joins the queue."""
    wide = [s for s in specs if len(benches_of(s)) > REP_BENCHES]
    parts = chunks([s for s in specs if s not in wide])
    tasks = [(k, c, str(workdir / k / f"deck{n}")) for n, c in enumerate(parts) for k in corners]
    tasks.sort(key=lambda t: -sum(bench_devices(s) for s in t[1]))
    jobs = max(1, min(jobs or _cpus(), len(tasks) + len(wide) * len(corners)))
    res, selections = [], {}
    with ProcessPoolExecutor(jobs, mp_context=mp.get_context("spawn"), max_tasks_per_child=1) as pool:
        sel = [pool.submit(_select, (k, s, str(workdir / k / f"select_{s.name}"))) for s in wide for k in corners]
        rest = [pool.submit(_job, t) for t in tasks]
        late = []
        for f in as_completed(sel):
            k, name, r = f.result()
            selections[(k, name)] = r
            spec = next(s for s in wide if s.name == name)
            # a failed selection: characterised whole, so the failure is reported as for any cell
            run_spec = spec if r["failed"] else represent(spec, r["reps"])
            late.append(pool.submit(_job, (k, [run_spec], str(workdir / k / f"deck_{name}"))))
        res = [f.result() for f in rest + late]
    out = {k: merge([r for kk, r in res if kk == k]) for k in corners}
    for (k, name), r in sorted(selections.items()):
        st = out[k]["stats"]
        st["sims"] += r["sims"]
        st["sim_s"] = round(st["sim_s"] + r["sim_s"], 3)
        st["load_s"] = round(st["load_s"] + r["load_s"], 3)
        st["cpu_s"] = round(st["cpu_s"] + r["load_s"] + r["sim_s"], 3)
        st["log"].append(f"{name}: representatives of {len(r['reps'])} sense classes chosen "
                         f"from all states ({r['sim_s']:.1f} s)")
    return out


def report(results: dict[str, dict], specs, errors, warnings, walls: dict, jobs: int) -> str:
    lines = ["# Characterisation of the pv_ library", "",
             "NLDM 5x5 (input slew 20-80 % x output load), delays 50-50 %, extracted R+C netlists. "
             "libngspice, one process per (corner, deck of a few cells), models loaded once per process.", ""]
    i, j = MID
    lines.append(f"Mid point: input slew {SLEW_INDEX[i]} ns, load = index_2[{j}] of each output.")
    lines.append("")
    hdr = "| cell | " + " | ".join(f"{k} worst delay (ns) @ load (pF)" for k in results) + " |"
    lines += [hdr, "|---|" + "---|" * len(results)]
    for s in specs:
        row = [s.name]
        for k, r in results.items():
            c = r["cells"][s.name]
            if not c["arcs"]:
                row.append("no arcs")
                continue
            worst = max((max(a["cell_rise"][i][j], a["cell_fall"][i][j]), c["output"][a["output"]]["load_index"][j])
                        for a in c["arcs"])
            row.append(f"{worst[0]:.4g} @ {worst[1]:.4g}")
        lines.append("| " + " | ".join(row) + " |")
    lines += ["", "| corner | decks | model loads (s) | sims | sim time (s) | sims/s | arc-edge points | points/s "
              "| CPU (s) | corner wall (s) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for k, r in results.items():
        st = r["stats"]
        lines.append(f"| {r['corner']} | {st['decks']} | {st['load_s']:.1f} | {st['sims']} | {st['sim_s']:.1f} | "
                     f"{st['sims'] / max(st['sim_s'], 1e-9):.2f} | {st['arc_points']} | "
                     f"{st['arc_points'] / max(st['sim_s'], 1e-9):.1f} | {st['cpu_s']:.1f} | {st['wall_s']:.1f} |")
    lines += ["", "Wall time: " + ", ".join(f"{k} {v:.1f} s" for k, v in walls.items())
              + f" ({jobs} processes; a corner's wall runs from its first deck's start to its last deck's end)", ""]
    if warnings:
        lines += ["## Warnings", ""] + [f"- {w}" for w in warnings] + [""]
    if errors:
        lines += ["## Cells not characterised", ""] + [f"- {e}" for e in errors] + [""]
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m pavelint.char.run")
    ap.add_argument("--cells", default=str(ROOT / "cells"))
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--lib", default=str(ROOT / "lib"))
    ap.add_argument("--reports", default=str(ROOT / "reports"))
    ap.add_argument("--jobs", type=int, default=0, help="processes (default: CPU count)")
    a = ap.parse_args(argv)
    celldir, build, libdir, repdir = Path(a.cells), Path(a.build), Path(a.lib), Path(a.reports)
    walls = {}
    t0 = time.perf_counter()
    specs, errors, warnings = build_specs(celldir, build)
    for w in warnings:
        print(f"warning: {w}", file=sys.stderr)
    walls["build+extract"] = time.perf_counter() - t0
    for e in errors:
        print(f"error: {e}", file=sys.stderr)
    t1 = time.perf_counter()
    results = run_corners(specs, build / "char", jobs=a.jobs)
    walls["corners (parallel)"] = time.perf_counter() - t1
    failed = {}
    for k, r in results.items():
        for c, why in r["failed"].items():
            failed.setdefault(c, []).append(f"{r['corner']}: {why}")
    for c, whys in sorted(failed.items()):
        if all("degraded" in w for w in whys):   # reduced-swing cell: listed dont_use, untimed
            warnings.append(f"{c}: reduced swing, listed as dont_use without timing ({'; '.join(whys)})")
            print(f"warning: {warnings[-1]}", file=sys.stderr)
        else:
            errors.append(f"{c}: not characterised ({'; '.join(whys)})")
            print(f"error: {errors[-1]}", file=sys.stderr)
    all_specs = specs        # Verilog models every cell (function; no specify when not characterised)
    by_name = {s.name: s for s in specs}
    for k, r in results.items():
        for c, why in failed.items():
            # A cell whose outputs do not reach the rails (a reduced-swing pass-transistor cell)
            # cannot be timed with the library's 20-80 % thresholds: it is listed with its
            # function, area and pins, marked dont_use, and carries no timing (reported above).
            s = by_name[c]
            r["cells"][c] = {"area": s.area, "width": s.width, "height": s.height, "class": s.cls,
                             "inputs": list(s.func.inputs), "outputs": list(s.func.outputs),
                             "functions": dict(s.func.functions), "input_cap": {}, "output": {},
                             "leakage": [], "arcs": [], "dont_use": True,
                             "note": f"not timed: {'; '.join(why)}"[:300]}
        walls[f"{k} corner"] = r["stats"]["wall_s"]
        atomic_write(build / "char" / f"{r['corner']}.json",
                     lambda p, r=r: p.write_text(json.dumps(r, indent=1, sort_keys=True) + "\n"))
        atomic_write(libdir / f"pv_{r['corner']}.lib",
                     lambda p, r=r: p.write_text(liberty.write(r)))
    atomic_write(libdir / "pv_cells.v",
                 lambda p: p.write_text(verilog.write(all_specs, results["tt"])))
    walls["total"] = time.perf_counter() - t0
    text = report(results, specs, errors, warnings, walls, a.jobs or _cpus()).replace(f"{ROOT}/", "")
    atomic_write(repdir / "char.md", lambda p: p.write_text(text))
    print(text)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())

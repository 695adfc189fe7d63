"""Block flow driver: netlist -> OpenROAD -> GDS -> DRC x2 -> LVS -> STA -> PNG -> report.

    python3 -m flow.blocks [NAME ...]

Per block, results go to build/blocks/NAME/ (DEF, ODB, netlists, logs,
NAME.json) and build/blocks/NAME.gds; reports/block_NAME.png and
reports/blocks.md are written from all blocks' NAME.json. A block whose cells
are not yet in lib/pv.lef / build/gds is reported as blocked, not failed.
Exit status: 0 every runnable block is clean (0 DRVs, 0 Magic and 0 KLayout
DRC errors, LVS match without property errors); 1 otherwise.
"""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
import time
import traceback
from pathlib import Path

from flow import allcells
from flow.blocks import BLOCKS, Block, by_name

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
LEF = ROOT / "lib/pv.lef"
CELLS = ROOT / "cells"
GDS_DIR = ROOT / "build/gds"
OUT = ROOT / "build/blocks"
REPORTS = ROOT / "reports"
LIB_TT = ROOT / "lib/pv_tt_025C_1v80.lib"
LIB_SS = ROOT / "lib/pv_ss_100C_1v60.lib"
TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
RCX_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.magic"
TAP, FILLERS = "pv_tap_1", ["pv_fill_4", "pv_fill_2", "pv_fill_1"]
SITE_W, ROW_H = 0.46, 2.38
MARGIN_X, MARGIN_Y = 6 * SITE_W, 7 * 0.34   # core origin on the 0.46 / 0.34 grid


def _template_taps() -> tuple[float, int]:
    """(tapcell -distance in um, tap pitch in nm) from cells/template.toml [taps]:
    the pitch in whole sites, as pavelint's tap_distance check and sign-off array use it."""
    from pavelint.signoff.arrays import tap_pitch
    from pavelint.template import load
    pitch = tap_pitch(load(CELLS / "template.toml"))
    return pitch / 2000.0, pitch


# tapcell -distance: taps every 2*distance (= the template's tap pitch, 28.98 um) in a
# row, alternate rows offset by distance, plus a tap at both row ends (flow/pnr.tcl)
TAP_DIST, TAP_PITCH_NM = _template_taps()
THREADS = 2


class Blocked(Exception):
    """The block cannot run yet (cells missing): not a failure. ``partial`` keeps
    what was found before (e.g. the synthesis result)."""

    def __init__(self, why: str, partial: dict | None = None):
        super().__init__(why)
        self.partial = partial or {}


def pdk(rel: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    p = Path(root) / rel
    if not p.is_file():
        raise SystemExit(f"PDK file missing: {p}")
    return p


def used_cells(netlist: Path) -> dict[str, int]:
    text = re.sub(r"//.*", "", netlist.read_text())
    out: dict[str, int] = {}
    for m in re.finditer(r"^\s*(pv_\w+)\s+(?:#\(.*?\)\s*)?[\\\w$.\[\]]+\s*\(", text, re.MULTILINE):
        out[m.group(1)] = out.get(m.group(1), 0) + 1
    return out


def check_cells(cells, lef_macros) -> None:
    need = sorted(set(cells) | {TAP, *FILLERS})
    no_lef = [c for c in need if c not in lef_macros]
    no_gds = [c for c in need if not (GDS_DIR / f"{c}.gds").is_file()]
    no_cdl = [c for c in need if not (CELLS / f"{c}.cdl").is_file()]
    if no_lef or no_gds or no_cdl:
        parts = []
        if no_lef:
            parts.append(f"not in lib/pv.lef: {' '.join(no_lef)}")
        if no_gds:
            parts.append(f"no build/gds: {' '.join(no_gds)}")
        if no_cdl:
            parts.append(f"no CDL: {' '.join(no_cdl)}")
        raise Blocked("; ".join(parts))
    stale = [c for c in need if (CELLS / f"{c}.py").is_file()
             and (CELLS / f"{c}.py").stat().st_mtime > (GDS_DIR / f"{c}.gds").stat().st_mtime]
    if stale:
        raise RuntimeError(f"build/gds older than cells/*.py for {stale}: run `make check` first")
    stale = [c for c in need if (CELLS / f"{c}.py").is_file()
             and (CELLS / f"{c}.py").stat().st_mtime > LEF.stat().st_mtime]
    if stale:
        raise RuntimeError(f"lib/pv.lef older than cells/*.py for {stale}: run `make check` first")


def tap_runs(def_path: Path, macros: dict) -> dict:
    """From the routed DEF: per row, the widest stretch of the row (nm) not covered by a
    tap cell, counting row ends as open. It must not exceed the room between two taps at
    the template pitch (pitch - tap width), which is what keeps LU.2/LU.3 in range."""
    text = def_path.read_text()
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    scale = 1000 / dbu
    rows = [(round(float(m.group(1)) * scale), round(float(m.group(2)) * scale),
             int(m.group(3)) * round(float(m.group(4)) * scale))
            for m in re.finditer(r"^ROW \S+ \S+ (\S+) (\S+) \S+ DO (\d+) BY 1 STEP (\S+) \S+", text, re.MULTILINE)]
    comp = text[text.index("COMPONENTS"):text.index("END COMPONENTS")]
    taps = [(round(float(m.group(1)) * scale), round(float(m.group(2)) * scale))
            for m in re.finditer(rf"-\s+\S+\s+{TAP}\b[^;]*?(?:PLACED|FIXED)\s+\(\s*(\S+)\s+(\S+)\s*\)", comp)]
    tw = macros[TAP].width
    worst, bare = 0, 0
    for x0, y, w in rows:
        xs = sorted(x for x, ty in taps if ty == y)
        bare += not xs
        edges = [x0] + [v for x in xs for v in (x, x + tw)] + [x0 + w]
        worst = max(worst, max(b - a for a, b in zip(edges[::2], edges[1::2])))
    room = TAP_PITCH_NM - tw
    return {"pitch_nm": TAP_PITCH_NM, "room_nm": room, "widest_run_nm": worst, "rows": len(rows),
            "taps": len(taps), "rows_without_tap": bare, "ok": bool(rows) and not bare and worst <= room}


def floorplan(cell_area: float, widest: float, util: float) -> tuple[str, str, dict]:
    core_target = cell_area / util
    rows = max(2, math.ceil(math.sqrt(core_target) / ROW_H))
    sites = math.ceil(core_target / (rows * ROW_H) / SITE_W)
    sites = max(sites, math.ceil((widest + 4 * SITE_W) / SITE_W), 12)
    cw, ch = round(sites * SITE_W, 3), round(rows * ROW_H, 3)
    x0, y0 = MARGIN_X, MARGIN_Y
    die = f"0 0 {x0 + cw + MARGIN_X:.3f} {y0 + ch + MARGIN_Y:.3f}"
    core = f"{x0:.3f} {y0:.3f} {x0 + cw:.3f} {y0 + ch:.3f}"
    return die, core, {"rows": rows, "sites": sites, "core_w": cw, "core_h": ch}


def run_tool(cmd, cwd: Path, log: Path, env=None, timeout=600) -> tuple[str, float]:
    t0 = time.perf_counter()
    with open(log, "w") as fh:
        p = subprocess.run(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT, env=env,
                           stdin=subprocess.DEVNULL, timeout=timeout)
    wall = time.perf_counter() - t0
    text = log.read_text(errors="replace")
    if p.returncode != 0 or ("PV_DONE" not in text and Path(cmd[0]).name in ("openroad", "sta")):
        err = [ln for ln in text.splitlines() if "Error" in ln or "ERROR" in ln][:3]
        raise RuntimeError(f"{cmd[0]} failed (rc {p.returncode}): {' | '.join(err)} (log {log})")
    return text, wall


def results(text: str) -> dict:
    out = {}
    for m in re.finditer(r"^PV_RESULT (.+?) (\S+)$", text, re.MULTILINE):
        k, v = m.group(1).replace(" ", "_"), m.group(2)
        try:
            out[k] = float(v)
        except ValueError:
            out[k] = v
    return out


def steps(text: str) -> dict:
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^PV_STEP (\S+) (\S+)$", text, re.MULTILINE)}


def liberty_status(cells) -> tuple[bool, str]:
    missing = [p.name for p in (LIB_TT, LIB_SS) if not p.is_file()]
    if missing:
        return False, f"Liberty not written yet: {' '.join(missing)}"
    lacking = []
    for lib in (LIB_TT, LIB_SS):
        names = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", lib.read_text(errors="replace"), re.MULTILINE))
        lacking += [f"{lib.name}:{c}" for c in sorted(cells) if c not in names]
    if lacking:
        return False, f"Liberty lacks {' '.join(lacking)}"
    return True, ""


def run_block(b: Block, lef_macros: dict) -> dict:
    res: dict = {}
    try:
        return _run_block(b, lef_macros, res)
    except Blocked as e:
        raise Blocked(str(e), res)


def _run_block(b: Block, lef_macros: dict, res: dict) -> dict:
    from flow import def2gds, png
    from flow.lvs import lvs_verilog
    from pavelint.signoff import klayout, magic

    wd = OUT / b.name
    wd.mkdir(parents=True, exist_ok=True)
    res.update({"block": b.name, "kind": b.kind, "note": b.note, "status": "running",
                "time_s": {}, "date": time.strftime("%Y-%m-%d %H:%M:%S")})
    T = res["time_s"]
    t_block = time.perf_counter()

    # ---- netlist
    if b.kind == "generated":
        t0 = time.perf_counter()
        _, used, pending = allcells.write(b.source, LEF, CELLS)
        T["generate"] = time.perf_counter() - t0
        res["pending_cells"] = pending
    netlist = b.source
    if b.kind == "synth":
        from flow.synth import abc_probe, synth
        have_lib = LIB_TT.is_file()
        s = synth(b.source, b.name, wd / "synth", LEF, CELLS, LIB_TT if have_lib else None)
        T["synth"] = s["wall_s"]
        res["synth"] = {"cells": s["cells"], "missing": s["missing"], "abc": s["abc"],
                        "and2_probe": abc_probe(LIB_TT, wd / "synth") if have_lib else "no Liberty"}
        if s["missing"]:
            raise Blocked("our cells cannot map: " + ", ".join(f"{k} needs {v}" for k, v in s["missing"].items()))
        netlist = s["netlist"]
    cells = used_cells(netlist)
    res["cells"] = cells
    if not cells:
        raise RuntimeError(f"{netlist}: no pv_ cell instances found")
    check_cells(cells, lef_macros)

    # ---- floorplan size from the LEF
    area = sum(n * lef_macros[c].width * lef_macros[c].height for c, n in cells.items()) / 1e6
    widest = max(lef_macros[c].width for c in cells) / 1e3
    die, core, fp = floorplan(area, widest, b.util)
    res["floorplan"] = {"die": die, "core": core, **fp}

    timing, why = liberty_status(cells)
    res["timing_status"] = "ok" if timing else why
    libs = str(LIB_TT) if timing else ""   # OpenROAD: one corner (two libs without corners: last read wins)

    # ---- OpenROAD
    env = dict(os.environ, PV_TECH_LEF=str(pdk(TECH_LEF)), PV_CELL_LEF=str(LEF), PV_NETLIST=str(netlist),
               PV_TOP=b.name, PV_OUT=str(wd), PV_DIE=die, PV_CORE=core, PV_LIBS=libs,
               PV_TAP_DIST=str(TAP_DIST), PV_FILLERS=" ".join(FILLERS),
               PV_DENSITY=f"{min(0.9, b.util + 0.15):.2f}", PV_THREADS=str(THREADS),
               PV_RCX_RULES=str(pdk(RCX_RULES)))
    for f in (wd / f"{b.name}.def", wd / f"{b.name}.pnr.v", wd / f"{b.name}.spef"):
        f.unlink(missing_ok=True)
    text, wall = run_tool(["openroad", "-no_init", "-exit", str(FLOW / "pnr.tcl")], wd, wd / "pnr.log", env)
    T["openroad"] = wall
    res["openroad_steps"] = steps(text)
    r = results(text)
    res["pnr"] = r
    wl = 0.0
    for line in (wd / f"{b.name}.wirelength.rpt").read_text().splitlines():
        f = line.split()
        if len(f) >= 3 and f[0] == "drt:":
            wl += float(f[2])
    res["pnr"]["wire_length_um"] = round(wl, 3)

    res["taps"] = tap_runs(wd / f"{b.name}.def", lef_macros)

    # ---- GDS
    gds = OUT / f"{b.name}.gds"
    t0 = time.perf_counter()
    gds_list = sorted(GDS_DIR / f"{c}.gds" for c in set(cells) | {TAP, *FILLERS})
    def2gds.merge(wd / f"{b.name}.def", gds, [pdk(TECH_LEF), LEF], gds_list, top=b.name)
    T["def2gds"] = time.perf_counter() - t0

    # ---- DRC
    so = wd / "signoff"
    md = magic.drc(gds, b.name, so)
    T["magic_drc"] = md.wall_s
    kd = klayout.drc(gds, b.name, so, threads=THREADS)
    T["klayout_drc"] = kd.wall_s
    res["drc"] = {"magic": md.count, "magic_rules": md.rules(), "klayout": kd.count, "klayout_rules": kd.rules()}

    # ---- LVS
    t0 = time.perf_counter()
    ext = magic.extract_lvs(gds, b.name, so)
    T["magic_extract"] = time.perf_counter() - t0
    lv = lvs_verilog(ext, wd / f"{b.name}.pnr.v", [CELLS / f"{c}.cdl" for c in sorted(cells)], b.name, so)
    T["netgen_lvs"] = lv.wall_s
    res["lvs"] = {"match": lv.match, "property_errors": lv.property_errors, "pins_match": lv.pins_match,
                  "ok": lv.ok, "report": str(lv.report.relative_to(ROOT))}

    # ---- STA
    if timing:
        senv = dict(os.environ, PV_LIB_TT=str(LIB_TT), PV_LIB_SS=str(LIB_SS),
                    PV_NETLIST=str(wd / f"{b.name}.sta.v"), PV_TOP=b.name,
                    PV_SPEF=str(wd / f"{b.name}.spef") if (wd / f"{b.name}.spef").is_file() else "",
                    PV_PERIOD=str(b.period_ns))
        stext, wall = run_tool(["sta", "-no_init", "-exit", str(FLOW / "sta.tcl")], wd, wd / "sta.log", senv)
        T["sta"] = wall
        res["sta"] = results(stext)
        res["sta"]["period_ns"] = b.period_ns

    # ---- picture
    t0 = time.perf_counter()
    png.render(gds, REPORTS / f"block_{b.name}.png")
    T["png"] = time.perf_counter() - t0

    T["total"] = time.perf_counter() - t_block
    clean = (r.get("drvs") == 0 and md.count == 0 and kd.count == 0 and lv.ok and res["taps"]["ok"])
    res["status"] = "clean" if clean else "FAIL"
    return res


def main(argv) -> int:
    from pavelint.views.readers import read_lef
    from flow.report import write_report

    blocks = by_name(argv) if argv else BLOCKS
    OUT.mkdir(parents=True, exist_ok=True)
    t_all = time.perf_counter()
    lef_macros = read_lef(LEF).macros
    rc = 0
    for b in blocks:
        t0 = time.perf_counter()
        try:
            res = run_block(b, lef_macros)
        except Blocked as e:
            res = dict(e.partial, block=b.name, kind=b.kind, note=b.note, status="blocked", why=str(e))
        except Exception as e:  # a broken block must not stop the others
            res = {"block": b.name, "kind": b.kind, "note": b.note, "status": "ERROR",
                   "why": " ".join(str(e).split()), "date": time.strftime("%Y-%m-%d %H:%M:%S")}
            traceback.print_exc()
        res.setdefault("time_s", {})["total"] = time.perf_counter() - t0
        (OUT / b.name).mkdir(parents=True, exist_ok=True)
        (OUT / b.name / f"{b.name}.json").write_text(json.dumps(res, indent=1, default=str))
        if res["status"] in ("FAIL", "ERROR"):
            rc = 1
        print(f"{b.name:14s} {res['status']:8s} {res['time_s']['total']:6.1f} s  {res.get('why', '')}")
    write_report([b.name for b in BLOCKS], OUT, REPORTS / "blocks.md", time.perf_counter() - t_all)
    print(f"total {time.perf_counter() - t_all:.1f} s -> reports/blocks.md")
    return rc

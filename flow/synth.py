"""Yosys synthesis of a behavioural block onto the pv_ cells.

Recipe (flow/yosys/):
  synth -run :fine          coarse synthesis; alumacc turns a + b into $alu
  techmap rca_map.v         $alu -> ripple chain of $fa (one per bit)
  techmap; extract_fa       any other adder-shaped logic -> $fa
  techmap fa_map.v          $fa -> pv_fa_mirror (pv_ha where carry-in is 0);
                            as ORFS's ADDER_MAP_FILE
  abc -liberty TT           the rest of the logic onto our Liberty (when it exists)
  hilomap                   constants -> pv_tiehi_1 / pv_tielo_1

Cell interfaces for Yosys come from lib/pv.lef + cells/*.cdl (blackboxes written
under build/), so synthesis does not wait for the Liberty. Whatever generic
gates are left afterwards ($_AND_, $_OR_, $_MUX_, ...) cannot be built from our
cells: they are returned as ``missing`` (and the block is not routed), never
mapped onto kit cells.
"""
from __future__ import annotations

import re
import subprocess
import time
from pathlib import Path

from flow.allcells import CellPins, library_cells, pin_directions

HERE = Path(__file__).resolve().parent

# what a generic Yosys gate would need from a library
GATE_NEEDS = {
    "$_AND_": "AND2 (or NAND2 + INV)", "$_NAND_": "NAND2", "$_OR_": "OR2 (or NOR2 + INV)",
    "$_NOR_": "NOR2", "$_ANDNOT_": "AND2 with one inverted input (or NAND2/NOR2)",
    "$_ORNOT_": "OR2 with one inverted input (or NAND2/NOR2)", "$_MUX_": "MUX2",
    "$_NMUX_": "MUX2 (inverting)", "$_AOI3_": "AOI21", "$_OAI3_": "OAI21",
    "$_AOI4_": "AOI22", "$_OAI4_": "OAI22", "$_XOR_": "XOR2", "$_XNOR_": "XNOR2",
    "$_NOT_": "INV", "$_BUF_": "BUF", "$_DFF_P_": "DFF",
}


def blackboxes(lef: Path, cell_dir: Path, out: Path) -> Path:
    """Interfaces of the LEF's row cells, plus cells that so far only have a
    CDL (so synthesis can be checked before they are drawn; the flow still
    blocks the block until they are in lib/pv.lef)."""
    cells, pending = library_cells(lef, cell_dir)
    iface = [(c.name, c.inputs, c.outputs) for c in cells]
    for name in pending:
        ins, outs = pin_directions(name, cell_dir / f"{name}.cdl", {})
        if outs:
            iface.append((name, ins, outs))
    lines = ["// pv_ cell interfaces for Yosys, from lib/pv.lef + cells/*.cdl (generated)"]
    for name, ins, outs in iface:
        c = CellPins(name, "", ins, outs)
        ports = c.inputs + c.outputs
        lines.append(f"(* blackbox *) module {c.name} ({', '.join(ports)});")
        lines += [f"  input {p};" for p in c.inputs] + [f"  output {p};" for p in c.outputs]
        lines.append("endmodule")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def synth(src: Path, top: str, workdir: Path, lef: Path, cell_dir: Path, liberty: Path | None) -> dict:
    """-> {netlist, cells: {type: n}, missing: {gate: need}, log, wall_s, abc: bool}"""
    workdir, src, lef, cell_dir = (Path(p).resolve() for p in (workdir, src, lef, cell_dir))
    liberty = Path(liberty).resolve() if liberty else None
    workdir.mkdir(parents=True, exist_ok=True)
    bb = blackboxes(lef, cell_dir, workdir / "pv_cells_bb.v")
    net = workdir / f"{top}.syn.v"
    stat = workdir / f"{top}.syn.stat"
    log = workdir / f"{top}.yosys.log"
    for p in (net, stat):
        p.unlink(missing_ok=True)
    abc = f"abc -liberty {liberty}\n" if liberty else ""
    script = workdir / f"{top}.ys"
    script.write_text(
        f"read_verilog -lib {bb}\n"
        f"read_verilog {src}\n"
        f"hierarchy -check -top {top}\n"
        f"synth -top {top} -flatten -run :fine\n"
        f"techmap -map {HERE / 'yosys/rca_map.v'}\n"
        "opt -fast\n"
        "techmap\n"
        "opt -fast\n"
        "extract_fa\n"
        f"techmap -map {HERE / 'yosys/fa_map.v'}\n"
        "opt -fast -purge\n"
        f"{abc}"
        "hilomap -singleton -hicell pv_tiehi_1 HI -locell pv_tielo_1 LO\n"
        "opt_clean -purge\n"
        f"tee -o {stat} stat\n"
        f"write_verilog -noattr -noexpr -nohex -nodec {net}\n"
    )
    t0 = time.perf_counter()
    with open(log, "w") as fh:
        rc = subprocess.run(["yosys", "-q", "-s", str(script)], cwd=workdir, stdout=fh,
                            stderr=subprocess.STDOUT).returncode
    wall = time.perf_counter() - t0
    if rc != 0 or not net.is_file():
        tail = log.read_text(errors="replace").strip().splitlines()[-3:]
        raise RuntimeError(f"yosys failed on {src} (rc {rc}): {' | '.join(tail)} (log {log})")
    cells = {}
    for m in re.finditer(r"^\s+(\d+)\s+(\S+)\s*$", stat.read_text(), re.MULTILINE):
        n, typ = int(m.group(1)), m.group(2)
        if typ.startswith("$") or typ.startswith("pv_"):
            cells[typ] = cells.get(typ, 0) + n
    missing = {t: GATE_NEEDS.get(t, "?") for t in cells if t.startswith("$")}
    text = net.read_text()
    if re.search(r"^\s*assign\b", text, re.MULTILINE):
        missing["assign"] = "a buffer on a feed-through/constant output (insbuf)"
    return {"netlist": net, "cells": cells, "missing": missing, "log": log, "wall_s": wall,
            "abc": bool(liberty)}


def abc_probe(liberty: Path, workdir: Path) -> str:
    """Can ABC map a plain 2-input AND onto *liberty*? -> "mapped to CELLS" or the error."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    src = workdir / "probe_and2.v"
    src.write_text("module probe_and2 (a, b, y); input a, b; output y; assign y = a & b; endmodule\n")
    stat = workdir / "probe_and2.stat"
    stat.unlink(missing_ok=True)
    p = subprocess.run(["yosys", "-q", "-p", f"read_verilog {src}; synth -top probe_and2; "
                        f"abc -liberty {Path(liberty).resolve()}; opt_clean; tee -o {stat} stat"],
                       cwd=workdir, capture_output=True, text=True)
    if p.returncode != 0:
        err = [ln for ln in (p.stdout + p.stderr).splitlines() if "ERROR" in ln]
        return (err[0] if err else f"yosys rc {p.returncode}").strip()
    cells = re.findall(r"^\s+\d+\s+(\S+)\s*$", stat.read_text(), re.MULTILINE)
    cells = [c for c in cells if c.startswith(("$", "pv_"))]
    return "mapped to " + " ".join(cells)

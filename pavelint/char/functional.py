"""Extracted functional check: every logic cell's Magic R+C netlist, driven
through all input vectors in ngspice at tt and ss, must settle to the outputs
of its Verilog model (lib/pv_cells.v, evaluated by Icarus). Cells without
logic get a DC test: tie level under load, decap capacitance and leakage,
no current through tap and fill cells.

One ngspice process per corner holds every cell (models load once); the two
corners run in parallel.
"""
from __future__ import annotations

import itertools
import os
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..arith.cdl import read_cell
from .session import CORNERS, model_lib

HOLD = 2.0e-9          # each input vector is held this long
EDGE = 50e-12
LOAD = 5e-15           # on every output
FULL_SWING = 0.10      # full-swing outputs settle within 10 % of a rail
# Reduced-swing cells and the swing they state (fraction of VDD the output may
# miss a rail by): pv_fa_9t passes levels through single pass devices, so a 1
# through an nfet stops near VDD - Vtn and a 0 through a pfet near |Vtp| (its CDL).
STATED_SWING = {"pv_fa_9t": 0.45}
TIE_LOAD = 5e-6        # A drawn from / pushed into a tie output (a tie drives gates: nA)
TIE_MARGIN = 0.10
LEAK_MAX = 1e-9        # A, VPWR->VGND of a decap, tap or fill


@dataclass
class CellResult:
    cell: str
    corner: str
    ok: bool
    detail: str
    fails: list = field(default_factory=list)


def signal_pins(cdl: Path, name: str) -> tuple[list[str], list[str]]:
    """Inputs and outputs: the CDL's pin order is inputs, outputs, then VGND VNB VPB VPWR;
    an output is a pin that drives a device drain/source, an input one that only drives gates."""
    sub = read_cell(cdl, name)
    pins = [p for p in sub.pins if p not in ("VGND", "VNB", "VPB", "VPWR")]
    sd = {n for d in sub.transistors for n in (d.d, d.s)}
    outs = [p for p in pins if p in sd]
    ins = [p for p in pins if p not in sd]
    return ins, outs


def verilog_pins(verilog: Path, cell: str) -> tuple[list[str], list[str]] | None:
    """Input and output ports of a module of the Verilog model, in declaration order."""
    m = re.search(rf"^module\s+{re.escape(cell)}\b(.*?)^endmodule", verilog.read_text(), re.M | re.S)
    if not m:
        return None
    body = m.group(1)
    return (re.findall(r"^\s*input\s+(\w+)\s*;", body, re.M),
            re.findall(r"^\s*output\s+(\w+)\s*;", body, re.M))


def verilog_table(verilog: Path, cell: str, ins: list[str], outs: list[str], work: Path) -> dict:
    """Outputs of the Verilog model for every input vector (Icarus)."""
    n = len(ins)
    tb = [f"module tb; reg [{max(n - 1, 0)}:0] v; wire " + ", ".join(f"o_{o}" for o in outs) + ";",
          f"  {cell} dut(" + ", ".join([f".{p}(v[{n - 1 - i}])" for i, p in enumerate(ins)]
                                      + [f".{o}(o_{o})" for o in outs]) + ");",
          f"  integer i; initial begin for (i = 0; i < {2 ** n}; i = i + 1) begin v = i; #1;",
          '    $display("V %0d ' + " ".join("%b" for _ in outs) + '", i, ' + ", ".join(f"o_{o}" for o in outs) + ");",
          "  end end endmodule"]
    work.mkdir(parents=True, exist_ok=True)
    (work / f"tb_{cell}.v").write_text("\n".join(tb) + "\n")
    exe = work / f"tb_{cell}.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(verilog), str(work / f"tb_{cell}.v")],
                       capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"{verilog}: iverilog failed for {cell}: {r.stderr.strip().splitlines()[:1]}")
    out = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True).stdout
    table = {}
    for ln in out.splitlines():
        if ln.startswith("V "):
            w = ln.split()
            vec = tuple(int(b) for b in format(int(w[1]), f"0{n}b")) if n else ()
            table[vec] = tuple(w[2:])
    if len(table) != 2 ** n:
        raise RuntimeError(f"{verilog}: model of {cell} gave {len(table)} of {2 ** n} vectors")
    return table


def _ports(netlist: Path, name: str) -> list[str]:
    text = netlist.read_text().replace("\n+", " ")
    m = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"{netlist}: no .subckt {name}")
    return m.group(1).split()


@dataclass
class LogicCase:
    cell: str
    netlist: Path
    ins: list[str]
    outs: list[str]
    table: dict


def deck(corner: str, logic: list[LogicCase], others: dict[str, tuple[Path, str]]) -> str:
    """One transient deck per corner: every logic cell with its own PWL inputs, plus the
    tie cells with DC loads; decap/tap/fill are measured with .op currents in the same deck."""
    c = CORNERS[corner]
    vdd = c.vdd
    lines = [f"* pavelint functional check, corner {corner}",
             f'.lib "{model_lib()}" {c.models}', f".temp {c.temp}",
             ".option method=gear klu", f"VDD vpwr 0 {vdd}"]
    incs = {str(lc.netlist) for lc in logic} | {str(p) for p, _ in others.values()}
    lines += [f'.include "{p}"' for p in sorted(incs)]
    probes = []
    tstop = 0.0
    for k, lc in enumerate(logic):
        n = len(lc.ins)
        conn = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
        for i, p in enumerate(lc.ins):
            conn[p] = f"i{k}_{p}"
            pts = []
            for v in range(2 ** n):
                bit = (v >> (n - 1 - i)) & 1
                t0 = v * HOLD
                pts.append(f"{t0 + (EDGE if v else 0):.4e} {bit * vdd}")
                pts.append(f"{t0 + HOLD:.4e} {bit * vdd}")
            lines.append(f"V{k}_{p} i{k}_{p} 0 PWL({' '.join(pts)})")
        for o in lc.outs:
            conn[o] = f"o{k}_{o}"
            lines.append(f"C{k}_{o} o{k}_{o} 0 {LOAD}")
            probes.append(f"o{k}_{o}")
        ports = _ports(lc.netlist, lc.cell)
        missing = [p for p in ports if p not in conn]
        for p in missing:     # an extracted port the CDL does not name: leave it floating via a big R
            conn[p] = f"nc{k}_{p}"
            lines.append(f"R{k}_{p} nc{k}_{p} 0 1e12")
        lines.append(f"X{k} " + " ".join(conn[p] for p in ports) + f" {lc.cell}")
        tstop = max(tstop, 2 ** n * HOLD)
    for j, (name, (net, kind)) in enumerate(sorted(others.items())):
        ports = _ports(net, name)
        supply = f"vs{j}"
        # its own supply, to read its current; a 0.1 V ramp over 0.5..1.5 ns measures C = I dt/dV
        lines.append(f"VS{j} {supply} 0 PWL(0 {vdd} 0.5n {vdd} 1.5n {vdd + 0.1:.3f} 3n {vdd + 0.1:.3f})")
        conn = {"VPWR": supply, "VPB": supply, "VGND": "0", "VNB": "0"}
        for p in ports:
            if p not in conn:
                conn[p] = f"t{j}_{p}"
                if kind == "tiehi":
                    lines.append(f"I{j}_{p} t{j}_{p} 0 DC {TIE_LOAD}")
                elif kind == "tielo":
                    lines.append(f"I{j}_{p} {supply} t{j}_{p} DC {TIE_LOAD}")
                else:
                    lines.append(f"R{j}_{p} t{j}_{p} 0 1e12")
                probes.append(f"t{j}_{p}")
        lines.append(f"XO{j} " + " ".join(conn[p] for p in ports) + f" {name}")
    lines += [f".tran 10p {tstop:.4e}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", "run",
              "wrdata tran.txt " + " ".join([f"v({p})" for p in probes if p.startswith("o")]
                                            + [f"i(VS{j})" for j in range(len(others))]),
              "op", "wrdata op.txt " + " ".join([f"v({p})" for p in probes if p.startswith("t")]
                                                + [f"i(VS{j})" for j in range(len(others))] or ["v(vpwr)"]),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read_wrdata(path: Path) -> tuple[list[str], list[list[float]]]:
    rows = path.read_text().split("\n")
    head = rows[0].split()
    data = [[float(x) for x in r.split()] for r in rows[1:] if r.strip()]
    return head, data


def run_corner(corner: str, logic: list[LogicCase], others: dict, work: Path) -> list[CellResult]:
    work.mkdir(parents=True, exist_ok=True)
    (work / "deck.spice").write_text(deck(corner, logic, others))
    for f in ("tran.txt", "op.txt"):
        (work / f).unlink(missing_ok=True)
    spinit = Path(model_lib()).parent / "spinit"
    if spinit.exists():
        (work / ".spiceinit").write_text(spinit.read_text())
    r = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=work, capture_output=True, text=True, timeout=1200)
    (work / "ngspice.log").write_text(r.stdout + r.stderr)
    if not (work / "op.txt").exists():
        raise RuntimeError(f"{work / 'deck.spice'}: ngspice failed ({work / 'ngspice.log'})")
    vdd = CORNERS[corner].vdd
    results = []
    head, data = _read_wrdata(work / "tran.txt")
    t = [row[0] for row in data]
    col = {h.lower(): i for i, h in enumerate(head)}
    if logic:
        for k, lc in enumerate(logic):
            margin = STATED_SWING.get(lc.cell, FULL_SWING)
            fails = []
            worst = 0.0
            n = len(lc.ins)
            for v in range(2 ** n):
                ts = (v + 1) * HOLD - 0.05e-9
                i = min(range(len(t)), key=lambda j: abs(t[j] - ts)) if len(t) < 50 else _bisect(t, ts)
                vec = tuple((v >> (n - 1 - b)) & 1 for b in range(n))
                exp = lc.table[vec]
                for o, e in zip(lc.outs, exp):
                    val = data[i][col[f"v(o{k}_{o})".lower()]]
                    miss = val / vdd if e == "0" else (1 - val / vdd) if e == "1" else 1.0
                    worst = max(worst, miss)
                    if e not in "01" or miss > margin:
                        fails.append(f"{''.join(map(str, vec))}: {o}={val:.3f} V, model {e}")
            results.append(CellResult(lc.cell, corner, not fails,
                                      f"{2 ** n} vectors, worst level {worst * 100:.1f} % of VDD off the rail "
                                      f"(limit {margin * 100:.0f} %)", fails))
    op_head, op_data = _read_wrdata(work / "op.txt")
    row = {h.lower(): v for h, v in zip(op_head, op_data[0])} if op_data else {}
    for j, (name, (net, kind)) in enumerate(sorted(others.items())):
        cur = abs(row[f"i(vs{j})"])
        outs = {h: v for h, v in row.items() if h.startswith(f"v(t{j}_")}
        if kind in ("tiehi", "tielo"):
            (h, v), = outs.items()
            ok = (v >= (1 - TIE_MARGIN) * vdd) if kind == "tiehi" else (v <= TIE_MARGIN * vdd)
            results.append(CellResult(name, corner, ok, f"output {v:.3f} V at {TIE_LOAD * 1e6:.0f} uA load"))
        else:
            ramp = [abs(r[col[f"i(vs{j})"]]) for r in data if 0.7e-9 <= r[0] <= 1.3e-9]
            cap = (sum(ramp) / len(ramp)) / (0.1 / 1e-9) if ramp else float("nan")
            ok = cur < LEAK_MAX
            results.append(CellResult(name, corner, ok, f"VPWR->VGND leakage {cur:.3e} A, "
                                      f"capacitance {cap * 1e15:.2f} fF"))
    return results


def _bisect(t, ts):
    lo, hi = 0, len(t) - 1
    while lo < hi:
        mid = (lo + hi) // 2
        if t[mid] < ts:
            lo = mid + 1
        else:
            hi = mid
    return lo


def check(cells: dict[str, Path], celldir: Path, verilog: Path, work: Path,
          corners=("tt", "ss"), override: dict | None = None) -> list[CellResult]:
    """cells: name -> extracted R+C netlist. override: name -> netlist to use instead (damage tests)."""
    logic, others = [], {}
    for name, net in sorted(cells.items()):
        net = (override or {}).get(name, net)
        # directions from the Verilog model (pass-transistor cells have inputs on source/drain)
        ins, outs = verilog_pins(verilog, name) or signal_pins(celldir / f"{name}.cdl", name)
        if ins and outs:
            logic.append(LogicCase(name, net, ins, outs, verilog_table(verilog, name, ins, outs, work / "iv")))
        elif outs:
            kind = "tiehi" if "HI" in outs else "tielo"
            others[name] = (net, kind)
        else:
            others[name] = (net, "supply")
    with ThreadPoolExecutor(len(corners)) as pool:
        futs = [pool.submit(run_corner, c, logic, others, work / c) for c in corners]
        out = []
        for f in futs:
            out += f.result()
    return out


def extract_all(celldir: Path, build: Path, jobs: int = 0) -> tuple[dict[str, Path], list[str]]:
    """Build every cell and extract it with R+C (Magic extresist); cells without devices,
    or where extresist fails, fall back to the plain extraction (stated in the notes)."""
    from ..build import BuildError, cell_sources, load_cell, write_cell_gds
    from ..signoff import SignoffError, magic
    from ..template import load
    t = load(celldir / "template.toml")
    notes, todo = [], []
    for src in cell_sources(celldir):
        try:
            c = load_cell(src, t)
        except BuildError as e:
            notes.append(f"build error: {e}")
            continue
        gds = build / "gds" / f"{c.name}.gds"
        write_cell_gds(c, gds)
        todo.append((c.name, gds))

    def one(item):
        name, gds = item
        try:
            return name, magic.extract_pex(gds, name, build / "functional" / "ext" / name), None
        except SignoffError as e:
            net = magic.extract_lvs(gds, name, build / "functional" / "ext_lvs" / name)
            return name, net, f"{name}: R+C extraction failed ({e}); checked on the C-less netlist"
    nets = {}
    with ThreadPoolExecutor(jobs or max(2, os.cpu_count() or 2)) as pool:
        for name, net, note in pool.map(one, todo):
            nets[name] = net
            if note:
                notes.append(note)
    return nets, notes


def report(results: list[CellResult], notes: list[str], wall: float) -> str:
    lines = ["# Extracted functional check", "",
             "Magic R+C extraction of every cell, simulated in ngspice at tt (25 C, 1.80 V) and ss",
             "(100 C, 1.60 V); every input vector held 2 ns, 5 fF on each output, settled outputs",
             f"compared with the Verilog model (lib/pv_cells.v via Icarus). Full-swing cells must settle",
             f"within {FULL_SWING:.0%} of the rail; reduced-swing cells within their stated swing "
             + ", ".join(f"{k} {v:.0%}" for k, v in STATED_SWING.items()) + ".",
             f"Ties: output level with {TIE_LOAD * 1e6:.0f} uA load within {TIE_MARGIN:.0%} of the rail. "
             f"Decap, tap, fill: leakage < {LEAK_MAX:.0e} A, capacitance reported.", "",
             "| cell | tt | ss |", "|---|---|---|"]
    by = {}
    for r in results:
        by.setdefault(r.cell, {})[r.corner] = r
    for cell in sorted(by):
        row = [cell]
        for c in ("tt", "ss"):
            r = by[cell].get(c)
            row.append("—" if r is None else f"{'PASS' if r.ok else 'FAIL'}: {r.detail}"
                       + ("" if r.ok else f" ({'; '.join(r.fails[:3])})"))
        lines.append("| " + " | ".join(row) + " |")
    if notes:
        lines += ["", "Notes:"] + [f"- {n}" for n in notes]
    lines += ["", f"Wall time {wall:.1f} s."]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    import argparse
    import sys
    import time
    ap = argparse.ArgumentParser(prog="python -m pavelint.char.functional")
    ap.add_argument("--cells", default="cells")
    ap.add_argument("--build", default="build")
    ap.add_argument("--verilog", default="lib/pv_cells.v")
    a = ap.parse_args(argv)
    t0 = time.time()
    celldir, build = Path(a.cells), Path(a.build)
    try:
        nets, notes = extract_all(celldir, build)
        in_model = set(re.findall(r"^module\s+(\w+)", Path(a.verilog).read_text(), re.M))
        missing = sorted(n for n in nets if n not in in_model)
        for n in missing:
            notes.append(f"{n}: no Verilog model in {a.verilog}; not checked")
        res = check({n: p for n, p in nets.items() if n in in_model}, celldir, Path(a.verilog),
                    build / "functional")
    except (RuntimeError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    text = report(res, notes, time.time() - t0)
    (build / "reports").mkdir(parents=True, exist_ok=True)
    (build / "reports" / "functional.md").write_text(text)
    if celldir.resolve() == (Path(__file__).resolve().parents[2] / "cells"):
        (Path(__file__).resolve().parents[2] / "reports" / "functional.md").write_text(text)
    bad = [r for r in res if not r.ok]
    for r in bad:
        print(f"FAIL {r.corner} {r.cell}: {r.detail} {r.fails[:3]}")
    print(f"functional check: {len(res)} cell-corners, {len(bad)} failing, {len(missing)} without model, "
          f"{time.time() - t0:.1f} s")
    return 1 if bad or missing else 0


if __name__ == "__main__":
    raise SystemExit(main())

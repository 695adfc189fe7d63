"""Exhaustive gate-level simulation of a block in Icarus Verilog.

Cell models: lib/pv_cells.v (pavelint.char.verilog) for every cell it defines,
compiled with FUNCTIONAL (zero delay). A cell it does not define yet gets a
fallback model written under build/ from the cell's own CDL: the switch-level
truth table of the transistor netlist (pavelint.arith.switch), so the
reference (pavelint.arith.functions) and the model still come from different
sources. ``simulate`` says which cells used a fallback.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from pavelint.arith import cdl as cdlmod
from pavelint.arith import switch

from flow.allcells import pin_directions

ROOT = Path(__file__).resolve().parent.parent
CELL_MODELS = ROOT / "lib/pv_cells.v"


def ports(netlist: Path, top: str) -> tuple[list[tuple[str, int]], list[tuple[str, int]]]:
    """(inputs, outputs) of module *top* as (name, width), in declaration order; power pins skipped."""
    text = re.sub(r"//.*", "", netlist.read_text())
    m = re.search(rf"\bmodule\s+{re.escape(top)}\b(.*?)\bendmodule", text, re.S)
    if not m:
        raise ValueError(f"{netlist}: no module {top}")
    body = m.group(1)
    ins, outs = [], []
    for d in re.finditer(r"\b(input|output)\s*(?:wire\s*)?(?:\[(\d+):(\d+)\])?\s*([^;]+);", body):
        w = abs(int(d.group(2)) - int(d.group(3))) + 1 if d.group(2) else 1
        for name in d.group(4).split(","):
            name = name.strip()
            if name in ("VPWR", "VGND", "VPB", "VNB"):
                continue
            (ins if d.group(1) == "input" else outs).append((name, w))
    return ins, outs


def defined_modules(path: Path) -> set[str]:
    if not path.is_file():
        return set()
    return set(re.findall(r"^\s*module\s+(\w+)", path.read_text(), re.MULTILINE))


def fallback_model(name: str) -> str:
    cdl = cdlmod.cdl_path(ROOT / "cells", name)     # cells/ or cells/pending/
    sub = cdlmod.read_cell(cdl, name)
    ins, outs = pin_directions(name, cdl, {})
    table = switch.logic_table(switch.truth_table(sub, ins, outs))
    lines = [f"// fallback model of {name}: switch-level truth table of {cdl.name}",
             f"module {name} ({', '.join(ins + outs)});"]
    lines += [f"  input {p};" for p in ins] + [f"  output reg {p};" for p in outs]
    if ins:
        lines.append(f"  always @* case ({{{', '.join(ins)}}})")
        for vec, ys in sorted(table.items()):
            bits = "".join(map(str, vec))
            lines.append(f"    {len(ins)}'b{bits}: {{{', '.join(outs)}}} = {len(outs)}'b{''.join(map(str, ys))};")
        lines.append(f"    default: {{{', '.join(outs)}}} = {len(outs)}'bx;")
        lines.append("  endcase")
    else:
        ys = table[()]
        lines.append(f"  initial {{{', '.join(outs)}}} = {len(outs)}'b{''.join(map(str, ys))};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def cell_types(netlist: Path) -> set[str]:
    text = re.sub(r"//.*", "", netlist.read_text())
    return set(re.findall(r"^\s*(pv_\w+)\s+[\\\w$.\[\]]+\s*\(", text, re.MULTILINE))


def simulate(netlist: Path, top: str, workdir: Path, vectors: list[int] | None = None) -> tuple[dict[int, int], list[tuple[str, int]], list[tuple[str, int]], list[str]]:
    """Apply every input vector (or the given packed *vectors*).
    -> ({packed inputs: packed outputs, -1 for x/z}, inputs, outputs, fallback cells).
    Packing: the first declared port is the most significant field."""
    workdir = Path(workdir).resolve()
    netlist = Path(netlist).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    ins, outs = ports(netlist, top)
    n_in = sum(w for _, w in ins)
    if vectors is None and n_in > 20:
        raise ValueError(f"{top}: {n_in} input bits is too many for an exhaustive run")
    have = defined_modules(CELL_MODELS)
    need = cell_types(netlist)
    fallback = sorted(need - have)
    files = []
    if have & need:
        files.append(str(CELL_MODELS))
    if fallback:
        fb = workdir / "fallback_models.v"
        fb.write_text("".join(fallback_model(c) for c in fallback))
        files.append(str(fb))
    n_out = sum(w for _, w in outs)
    tb = workdir / f"tb_{top}.v"
    vec_file = workdir / f"{top}.vectors.hex"
    if vectors is not None:
        vec_file.write_text("".join(f"{v:x}\n" for v in vectors))
    res = workdir / f"{top}.sim.txt"
    res.unlink(missing_ok=True)
    conn = ", ".join(f".{p}({p})" for p, _ in ins + outs)
    decl = "".join(f"  wire [{w - 1}:0] {p};\n" for p, w in ins + outs)
    tb.write_text(
        "`timescale 1ps/1ps\n"
        f"module tb;\n  reg [{n_in - 1}:0] vin;\n  integer i, fd;\n{decl}"
        + (f"  reg [{n_in - 1}:0] vecs [0:{len(vectors) - 1}];\n" if vectors is not None else "") +
        f"  assign {{{', '.join(p for p, _ in ins)}}} = vin;\n"
        f"  {top} dut ({conn});\n"
        "  initial begin\n"
        f"    fd = $fopen(\"{res}\", \"w\");\n"
        + (f"    for (i = 0; i < {2 ** n_in}; i = i + 1) begin\n      vin = i; #100;\n"
           if vectors is None else
           f"    $readmemh(\"{vec_file}\", vecs);\n    for (i = 0; i < {len(vectors)}; i = i + 1) begin\n"
           "      vin = vecs[i]; #100;\n") +
        f"      $fdisplay(fd, \"%h %h\", vin, {{{', '.join(p for p, _ in outs)}}});\n"
        "    end\n    $fclose(fd);\n    $finish;\n  end\nendmodule\n")
    exe = workdir / f"{top}.vvp"
    for cmd in (["iverilog", "-g2012", "-DFUNCTIONAL", "-o", str(exe), "-s", "tb", str(tb), str(netlist), *files],
                ["vvp", "-n", str(exe)]):
        p = subprocess.run(cmd, capture_output=True, text=True, cwd=workdir)
        if p.returncode != 0:
            raise RuntimeError(f"{cmd[0]} failed: {(p.stdout + p.stderr).strip()[-800:]}")
    table = {}
    for line in res.read_text().split("\n"):
        if line.strip():
            a, b = line.split()
            if "x" in b.lower() or "z" in b.lower():
                table[int(a, 16)] = -1
            else:
                table[int(a, 16)] = int(b, 16)
    expect = 2 ** n_in if vectors is None else len(set(vectors))
    if len(table) != expect:
        raise RuntimeError(f"{top}: {len(table)} vectors simulated, expected {expect}")
    assert n_out > 0
    return table, ins, outs, fallback

"""Generate flow/blocks/all_cells.v: every row cell of lib/pv.lef at least once.

Cells: every MACRO of the library LEF except CLASS CORE WELLTAP / CORE SPACER
(tap, fillers, decap). Pin order comes from the hand-written CDL
(``cells/NAME.cdl``). Direction: the LEF's DIRECTION INPUT/OUTPUT, else the
cell's spec in pavelint.arith.functions, else the CDL (a signal pin that
reaches a drain or source is an output; one that reaches only gates, or
nothing like the unused CI of pv_fa_ama5, is an input). Sources that disagree
stop the generator. Cells with a CDL but no LEF macro yet (still being drawn)
are listed in the file header as pending; they join on the next run after
``pavelint check`` has put them into lib/pv.lef.

Wiring (deterministic, by cell name):

* carry-like inputs (CI, CIN) take the most recent unused carry output
  (CO, COUT, CARRY) of an earlier cell -> the adders form one ripple chain;
  the first takes the tie-low output;
* control inputs (CTLI, CTL) take the most recent unused CTLO; a cell that
  takes a CTLO also takes the A/B operands of the cell that produced it
  (an ETA bit: pv_eta_csgc -> pv_eta_xor on the same a_k, b_k); without a
  CTLO they take the tie-low output (MSB of the ETA's inaccurate part);
* every other input of a multi-input cell gets a fresh primary input x[i];
* the single-input cells (inverters, buffers) form one chain driving the
  last carry out to an output port (or, with no adders, from a primary input);
* tie outputs not used as a constant go to output ports;
* every output nobody consumes becomes an output port o_<instance>_<pin>.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

from pavelint.arith import cdl as cdlmod
from pavelint.views.readers import read_lef

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"VGND", "VNB", "VPB", "VPWR"}
SKIP_CLASSES = ("CORE WELLTAP", "CORE SPACER")
CARRY_IN, CARRY_OUT = ("CI", "CIN"), ("CO", "COUT", "CARRY")
CTL_IN, CTL_OUT = ("CTLI", "CTL"), ("CTLO",)


class GenError(RuntimeError):
    pass


@dataclass
class CellPins:
    name: str
    cls: str
    inputs: list[str]
    outputs: list[str]


def cdl_directions(path: Path, name: str) -> tuple[list[str], list[str]]:
    sub = cdlmod.read_cell(path, name)
    driven = set()
    for d in sub.transistors:
        driven |= {d.d, d.s}
    ins = [p for p in sub.signal_pins if p not in driven]
    outs = [p for p in sub.signal_pins if p in driven]
    return ins, outs


def pin_directions(name: str, cdl: Path, lef_pins: dict) -> tuple[list[str], list[str]]:
    """(inputs, outputs) in CDL .subckt order. Direction per pin: the LEF's
    DIRECTION INPUT/OUTPUT; else the cell's spec in pavelint.arith.functions;
    else the CDL (drives a drain/source -> output). Pass-transistor cells
    (pv_fa_9t) have inputs on drains/sources, which is why the CDL comes last."""
    from pavelint.arith.functions import CELLS

    sub = cdlmod.read_cell(cdl, name)
    cdl_in, cdl_out = cdl_directions(cdl, name)
    spec = CELLS.get(name)
    ins, outs = [], []
    for p in sub.signal_pins:
        lef_dir = lef_pins[p].direction.upper() if p in lef_pins else ""
        if lef_dir in ("INPUT", "OUTPUT"):
            is_in = lef_dir == "INPUT"
            if spec and (p in spec.inputs) != is_in:
                raise GenError(f"{name}.{p}: LEF DIRECTION {lef_dir} disagrees with pavelint.arith.functions")
        elif spec:
            if p not in spec.inputs + spec.outputs:
                raise GenError(f"{name}.{p}: pin not in pavelint.arith.functions spec")
            is_in = p in spec.inputs
        else:
            is_in = p in cdl_in
        (ins if is_in else outs).append(p)
    return ins, outs


def library_cells(lef_path: Path, cell_dir: Path) -> tuple[list[CellPins], list[str]]:
    """(row cells with pins, pending cell names that have a CDL but no LEF macro)."""
    lib = read_lef(lef_path)
    cells = []
    for name in sorted(lib.macros):
        m = lib.macros[name]
        if m.cls.upper() in SKIP_CLASSES:
            continue
        cdl = cell_dir / f"{name}.cdl"
        if not cdl.is_file():
            raise GenError(f"{cdl}: missing CDL for LEF macro {name}")
        ins, outs = pin_directions(name, cdl, m.pins)
        lef_sig = {p for p in m.pins if p not in SUPPLIES}
        if lef_sig != set(ins) | set(outs):
            raise GenError(f"{name}: LEF signal pins {sorted(lef_sig)} != CDL {sorted(ins + outs)}")
        if not outs:
            raise GenError(f"{name}: no output pin")
        cells.append(CellPins(name, m.cls.upper(), ins, outs))
    pending = sorted(p.stem for p in cell_dir.glob("pv_*.cdl") if p.stem not in lib.macros)
    return cells, pending


@dataclass
class Inst:
    cell: str
    name: str
    conns: dict[str, str] = field(default_factory=dict)


def generate(cells: list[CellPins], pending: list[str], top: str = "all_cells") -> tuple[str, list[str]]:
    """-> (Verilog text, list of cell names used)."""
    insts: list[Inst] = []
    n_x = 0
    wires: list[str] = []
    outs_ports: list[tuple[str, str]] = []  # (port, net)
    consumed: set[str] = set()
    produced: list[tuple[str, str, Inst]] = []  # (net, pin, inst) in creation order
    operands: dict[str, tuple[str, ...]] = {}  # CTLO net -> operand nets of its producer

    def fresh():
        nonlocal n_x
        n_x += 1
        return f"x[{n_x - 1}]"

    ties = [c for c in cells if not c.inputs]
    singles = [c for c in cells if len(c.inputs) == 1 and len(c.outputs) == 1]
    multis = [c for c in cells if c not in ties and c not in singles]

    const0 = None
    tie_insts = []
    for c in ties:
        inst = Inst(c.name, f"u_{c.name[3:]}")
        for p in c.outputs:
            net = f"n_{c.name[3:]}_{p.lower()}"
            inst.conns[p] = net
            wires.append(net)
            if c.cls == "CORE TIELOW" or p == "LO":
                const0 = const0 or net
        insts.append(inst)
        tie_insts.append(inst)

    def latest(kinds):
        for net, pin, _ in reversed(produced):
            if pin in kinds and net not in consumed:
                return net
        return None

    for c in multis:
        inst = Inst(c.name, f"u_{c.name[3:]}")
        ctl_src = None
        for p in c.inputs:
            if p in CTL_IN:
                ctl_src = latest(CTL_OUT)
        ops = list(operands.get(ctl_src, ())) if ctl_src else []
        used_ops = []
        for p in c.inputs:
            if p in CARRY_IN:
                net = latest(CARRY_OUT) or const0
            elif p in CTL_IN:
                net = ctl_src or const0
            else:
                net = ops.pop(0) if ops else fresh()
                used_ops.append(net)
            if net is None:
                net = fresh()
            inst.conns[p] = net
            consumed.add(net)
        for p in c.outputs:
            net = f"n_{c.name[3:]}_{p.lower()}"
            inst.conns[p] = net
            wires.append(net)
            produced.append((net, p, inst))
            if p in CTL_OUT:
                operands[net] = tuple(used_ops)
        insts.append(inst)

    # single-input chain on the last unused carry (or a primary input)
    if singles:
        src = latest(CARRY_OUT) or fresh()
        for c in singles:
            inst = Inst(c.name, f"u_{c.name[3:]}")
            inst.conns[c.inputs[0]] = src
            consumed.add(src)
            net = f"n_{c.name[3:]}_{c.outputs[0].lower()}"
            inst.conns[c.outputs[0]] = net
            wires.append(net)
            produced.append((net, c.outputs[0], inst))
            insts.append(inst)
            src = net

    for inst in tie_insts:
        for p, net in inst.conns.items():
            if net not in consumed:
                produced.append((net, p, inst))
    for net, pin, inst in produced:
        if net not in consumed:
            outs_ports.append((f"o_{inst.name[2:]}_{pin.lower()}", net))

    if not outs_ports:
        raise GenError("all_cells: no output port")
    port_nets = {net for _, net in outs_ports}
    lines = [
        "// all_cells: every row cell of lib/pv.lef instantiated at least once.",
        "// GENERATED by `python3 -m flow.allcells` from lib/pv.lef + cells/*.cdl; do not edit.",
        "// Wiring rules: see flow/allcells.py.",
        f"// Cells ({len(cells)}): " + " ".join(c.name for c in cells),
        "// Pending (CDL, no LEF macro yet): " + (" ".join(pending) if pending else "none"),
        f"module {top} (x, " + ", ".join(p for p, _ in outs_ports) + ");",
        f"  input  [{n_x - 1}:0] x;" if n_x else "",
    ]
    for p, _ in outs_ports:
        lines.append(f"  output {p};")
    for w in wires:
        if w not in port_nets:
            lines.append(f"  wire   {w};")
    lines.append("")
    for inst in insts:
        conns = ", ".join(f".{p}({net})" for p, net in inst.conns.items())
        lines.append(f"  {inst.cell} {inst.name} ({conns});")
    text = "\n".join(ln for ln in lines if ln != "") + "\n"
    # output ports are connected by name: rename the nets that became ports
    for port, net in outs_ports:
        text = text.replace(f"({net})", f"({port})")
    text += "endmodule\n"
    if n_x == 0:
        text = text.replace(f"module {top} (x, ", f"module {top} (")
    return text, [c.name for c in cells]


def write(out: Path | None = None, lef: Path | None = None, cell_dir: Path | None = None) -> tuple[Path, list[str], list[str]]:
    out = out or ROOT / "flow/blocks/all_cells.v"
    cells, pending = library_cells(lef or ROOT / "lib/pv.lef", cell_dir or ROOT / "cells")
    text, used = generate(cells, pending)
    if not out.is_file() or out.read_text() != text:
        tmp = out.with_name(out.name + ".tmp")
        tmp.write_text(text)
        tmp.replace(out)
    return out, used, pending


if __name__ == "__main__":
    try:
        path, used, pending = write()
    except (GenError, cdlmod.CdlError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    print(f"{path}: {len(used)} cells; pending {pending}")

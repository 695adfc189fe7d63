"""The blocks taken through the flow: this list is the one place to add one.

    python3 -m flow.blocks [NAME ...]     # all blocks, or the named ones

Each block is a Verilog file in this folder. ``kind``:
  structural  instantiates pv_ cells directly (routed as written)
  generated   written by a generator before the run (all_cells: flow/allcells.py)
  synth       behavioural, synthesised by Yosys onto the pv_ cells (flow/synth.py)
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent


@dataclass(frozen=True)
class Block:
    name: str
    kind: str            # structural | generated | synth
    util: float = 0.45   # target core utilisation (row cells only, taps/fillers excluded)
    period_ns: float = 5.0
    note: str = ""

    @property
    def source(self) -> Path:
        return HERE / f"{self.name}.v"


BLOCKS: list[Block] = [
    Block("support_chain", "structural",
          note="support cells only (inv, buf, ties): proves the flow before the arithmetic cells exist"),
    Block("rca8_approx", "structural",
          note="8-bit ripple adder, bits 0-3 pv_fa_ama5 (S = B, CO = A), bits 4-7 pv_fa_mirror"),
    Block("rca8_approx_ha", "structural",
          note="rca8_approx with each exact bit as 2 x pv_ha + pv_or2_1 while pv_fa_mirror has no layout"),
    Block("all_cells", "generated", util=0.30,
          note="every row cell of lib/pv.lef at least once, generated from the LEF + CDLs"),
    Block("add16", "synth",
          note="behavioural 16-bit adder: Yosys $alu -> ripple of $fa -> pv_fa_mirror / pv_ha, rest by ABC"),
]


def by_name(names) -> list[Block]:
    known = {b.name: b for b in BLOCKS}
    bad = [n for n in names if n not in known]
    if bad:
        raise SystemExit(f"unknown block(s) {bad}; known: {sorted(known)}")
    return [known[n] for n in names]

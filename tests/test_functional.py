"""Every cell's Magic R+C netlist settles to its Verilog model's outputs for
every input vector at tt and ss (reduced-swing cells within their stated
swing); ties hold their level under load; decap/tap/fill do not leak."""
import re
from pathlib import Path

from pavelint.char import functional

ROOT = Path(__file__).resolve().parent.parent


def test_every_cell_passes_the_extracted_functional_check(tmp_path):
    nets, notes = functional.extract_all(ROOT / "cells", tmp_path)
    verilog = ROOT / "lib" / "pv_cells.v"
    modelled = set(re.findall(r"^module\s+(\w+)", verilog.read_text(), re.M))
    assert set(nets) <= modelled, f"cells without a Verilog model: {sorted(set(nets) - modelled)}"
    res = functional.check(nets, ROOT / "cells", verilog, tmp_path / "functional")
    assert {(r.cell, r.corner) for r in res} == {(n, c) for n in nets for c in ("tt", "ss")}
    bad = [f"{r.corner} {r.cell}: {r.detail} {r.fails[:3]}" for r in res if not r.ok]
    assert not bad, bad

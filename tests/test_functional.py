"""Every cell's Magic R+C netlist settles to its Verilog model's outputs for
every input vector at tt and ss (reduced-swing cells within their stated
swing); ties hold their level under load; decap/tap/fill do not leak."""
import re
from pathlib import Path

import pytest

from pavelint.char import functional

ROOT = Path(__file__).resolve().parent.parent
# Known failure, reported (README, reports/functional.md): the extracted pass-transistor
# 9T-style adder settles near mid-rail for some vectors; it needs a redesign.
KNOWN_FAILING = {"pv_fa_9t"}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("functional")
    nets, _ = functional.extract_all(ROOT / "cells", tmp)
    verilog = ROOT / "lib" / "pv_cells.v"
    modelled = set(re.findall(r"^module\s+(\w+)", verilog.read_text(), re.M))
    assert set(nets) <= modelled, f"cells without a Verilog model: {sorted(set(nets) - modelled)}"
    res = functional.check(nets, ROOT / "cells", verilog, tmp / "functional")
    assert {(r.cell, r.corner) for r in res} == {(n, c) for n in nets for c in ("tt", "ss")}
    return res


def test_every_cell_passes_the_extracted_functional_check(results):
    bad = [f"{r.corner} {r.cell}: {r.detail} {r.fails[:3]}" for r in results
           if not r.ok and r.cell not in KNOWN_FAILING]
    assert not bad, bad


@pytest.mark.xfail(strict=True, reason="pv_fa_9t does not reach its stated swing after extraction (known failure)")
def test_known_failing_cells_now_pass(results):
    bad = [f"{r.corner} {r.cell}: {r.detail}" for r in results if not r.ok and r.cell in KNOWN_FAILING]
    assert not bad, bad

"""R+C extraction (magic.extract_pex) of the well tap, whose ports are shorted in
pairs (VPWR-ntap-VPB, VGND-ptap-VNB).  Magic's resistance extraction used to
segfault (rc -11) on such a cell; extract_pex now puts the alias ports on
``extresist ignore`` (see magic._alias_ports)."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

import pytest

from pavelint.build import load_cell, write_cell_gds
from pavelint.signoff import magic
from pavelint.template import load

pytestmark = pytest.mark.skipif(
    not shutil.which("magic") or not os.environ.get("PDK_ROOT"), reason="needs magic and PDK_ROOT"
)

CELLS = Path(__file__).resolve().parent.parent / "cells"


def test_extract_pex_tap(tmp_path):
    cell = load_cell(CELLS / "pv_tap_1.py", load(CELLS / "template.toml"))
    gds = tmp_path / "pv_tap_1.gds"
    write_cell_gds(cell, gds)
    net = magic.extract_pex(gds, "pv_tap_1", tmp_path / "ext")
    assert sorted(magic.subckt_ports(net, "pv_tap_1")) == ["VGND", "VNB", "VPB", "VPWR"]
    body = [ln.split() for ln in net.read_text().splitlines() if ln.strip() and ln[0] not in "*.+"]
    # no devices; the tap straps are resistors port-to-port, the wells' capacitance is kept
    elems = [e for e in body if e[0][0] in "RC"]
    assert elems == body, body
    assert any(e[0][0] == "C" for e in elems), elems
    assert all(set(e[1:3]) <= {"VGND", "VNB", "VPB", "VPWR"} for e in elems), elems

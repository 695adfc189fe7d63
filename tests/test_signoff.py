"""pavelint.signoff against the real tools (Magic, KLayout, netgen); no mocks.

Layouts are drawn with gdstk in pytest tmp dirs; the kit is read from $PDK_ROOT.
"""
from __future__ import annotations

import os
import shutil
from pathlib import Path

import pytest

gdstk = pytest.importorskip("gdstk")

from pavelint.signoff import SignoffError, klayout, magic, netgen  # noqa: E402

_missing = [t for t in ("magic", "klayout", "netgen") if not shutil.which(t)]
pytestmark = pytest.mark.skipif(
    bool(_missing) or not os.environ.get("PDK_ROOT"),
    reason=f"needs magic/klayout/netgen and PDK_ROOT (missing: {_missing})",
)


def _write(cell_name: str, shapes, path: Path, labels=()) -> Path:
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    c = lib.new_cell(cell_name)
    for (x0, y0, x1, y1), (layer, dt) in shapes:
        c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=dt))
    for text, xy, (layer, tt) in labels:
        c.add(gdstk.Label(text, xy, layer=layer, texttype=tt))
    lib.write_gds(str(path))
    return path


MET1 = (68, 20)


@pytest.fixture(scope="module")
def gds_dir(tmp_path_factory):
    d = tmp_path_factory.mktemp("gds")
    # (1) two 0.5x0.5 met1 squares 0.10 apart -> met1 spacing (m1.2) error
    _write("m1_close", [((0, 0, 0.5, 0.5), MET1), ((0.6, 0, 1.1, 0.5), MET1)], d / "m1_close.gds")
    # (2) the same 0.5 apart -> clean
    _write("m1_far", [((0, 0, 0.5, 0.5), MET1), ((1.0, 0, 1.5, 0.5), MET1)], d / "m1_far.gds")
    # (4) minimal nfet: diff 0.67 x 0.42, poly 0.15 crossing with 0.13 end caps,
    # nsdm enclosing diff by 0.125, areaid.sc over all; G is a port (poly pin)
    _write(
        "nf",
        [
            ((0, 0, 0.67, 0.42), (65, 20)),  # diff
            ((0.26, -0.13, 0.41, 0.55), (66, 20)),  # poly
            ((-0.125, -0.125, 0.795, 0.545), (93, 44)),  # nsdm
            ((-0.3, -0.3, 0.97, 0.72), (81, 4)),  # areaid.standardc
            ((0.285, 0.45, 0.385, 0.55), (66, 16)),  # poly pin
        ],
        d / "nf.gds",
        labels=[("G", (0.335, 0.5), (66, 5))],
    )
    return d


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("work")


# ---------------------------------------------------------------- DRC


def _is_m1_spacing(rule: str) -> bool:
    return "m1.2" in rule or "met1.2" in rule or "Metal1 spacing" in rule


def test_magic_drc_spacing_error(gds_dir, work):
    r = magic.drc(gds_dir / "m1_close.gds", "m1_close", work / "magic_close")
    print(f"magic drc wall {r.wall_s:.2f}s")
    assert r.tool == "magic" and r.count >= 1 and not r.ok
    assert all(_is_m1_spacing(e.rule) for e in r.errors), r.errors
    # boxes in um: the flagged edges lie inside 0.4..0.7 x 0..0.5 (not in 0.005-um units)
    for e in r.errors:
        x0, y0, x1, y1 = e.box_um
        assert 0.4 <= x0 < x1 <= 0.7 and 0 <= y0 < y1 <= 0.5, e
    assert r.report.is_file() and r.log.is_file()


def test_magic_drc_clean(gds_dir, work):
    r = magic.drc(gds_dir / "m1_far.gds", "m1_far", work / "magic_far")
    assert r.count == 0 and r.ok


def test_klayout_drc_spacing_error(gds_dir, work):
    r = klayout.drc(gds_dir / "m1_close.gds", "m1_close", work / "kl_close")
    print(f"klayout drc wall {r.wall_s:.2f}s")
    sp = [e for e in r.errors if _is_m1_spacing(e.rule)]
    assert len(sp) == 1, r.errors
    assert sp[0].box_um == pytest.approx((0.5, 0.0, 0.6, 0.5))
    # floating_met=1 also flags both lone squares as m1.x (no via)
    assert r.rules().get("m1.x") == 2
    assert r.report.suffix == ".lyrdb" and r.report.is_file()


def test_klayout_drc_clean(gds_dir, work):
    # floating_met off: a lone metal square without vias is otherwise m1.x
    r = klayout.drc(gds_dir / "m1_far.gds", "m1_far", work / "kl_far", floating_met=False)
    assert r.count == 0 and r.ok, r.errors


# ---------------------------------------------------------------- errors


def test_missing_inputs_raise(gds_dir, work, tmp_path):
    with pytest.raises(SignoffError, match="nope.gds"):
        magic.drc(tmp_path / "nope.gds", "x", work / "err")
    with pytest.raises(SignoffError, match="not found"):
        magic.drc(gds_dir / "m1_far.gds", "no_such_cell", work / "err")
    with pytest.raises(SignoffError, match="nope.spice"):
        netgen.lvs(tmp_path / "nope.spice", tmp_path / "x.cdl", "top", work / "err")
    assert not list((work / "err").glob("*.magic_drc.txt"))


# ---------------------------------------------------------------- netgen

NFET_SUB = """\
.subckt inv1 D G S B
X0 {d} {g} S B sky130_fd_pr__nfet_01v8 w={w} l=0.15
.ends
"""


@pytest.fixture(scope="module")
def nets(tmp_path_factory):
    d = tmp_path_factory.mktemp("net")
    files = {
        "layout": dict(d="D", g="G", w="0.42"),
        "same": dict(d="D", g="G", w="0.42"),
        "wide": dict(d="D", g="G", w="0.84"),
        "swap": dict(d="G", g="D", w="0.42"),  # drain <-> gate
        "short": dict(d="D", g="S", w="0.42"),  # gate tied to source: topology differs
    }
    out = {}
    for k, v in files.items():
        p = d / (f"{k}.cdl" if k != "layout" else f"{k}.spice")
        p.write_text(NFET_SUB.format(**v))
        out[k] = p
    return out


def test_netgen_identical(nets, work):
    r = netgen.lvs(nets["layout"], nets["same"], "inv1", work / "lvs_same")
    print(f"netgen wall {r.wall_s:.3f}s")
    assert r.match and not r.property_errors and r.pins_match and r.ok
    assert "Circuits match uniquely" in r.text and r.report.is_file()


def test_netgen_property_error(nets, work):
    r = netgen.lvs(nets["layout"], nets["wide"], "inv1", work / "lvs_wide")
    assert r.match  # the trap: netgen still says "match uniquely"
    assert r.property_errors and not r.ok


def test_netgen_swapped(nets, work):
    r = netgen.lvs(nets["layout"], nets["swap"], "inv1", work / "lvs_swap")
    assert not r.match and not r.ok


def test_netgen_topology_mismatch(nets, work):
    r = netgen.lvs(nets["layout"], nets["short"], "inv1", work / "lvs_short")
    assert not r.match and not r.ok


def test_netgen_cdl_list(nets, work, tmp_path):
    # hierarchical form: a list of schematic files concatenated into one
    lib = tmp_path / "lib.cdl"
    lib.write_text(NFET_SUB.format(d="D", g="G", w="0.42"))
    top = tmp_path / "top.cdl"
    top.write_text(".subckt wrap A B C VB\nX1 A B C VB inv1\n.ends\n")
    lay = tmp_path / "wrap_layout.spice"
    lay.write_text(NFET_SUB.format(d="D", g="G", w="0.42") + ".subckt wrap A B C VB\nXa A B C VB inv1\n.ends\n")
    r = netgen.lvs(lay, [lib, top], "wrap", work / "lvs_list")
    assert r.ok, r.text[-2000:]


# ---------------------------------------------------------------- extraction


def test_extract_lvs_nfet(gds_dir, work):
    net = magic.extract_lvs(gds_dir / "nf.gds", "nf", work / "ext")
    text = net.read_text()
    assert "sky130_fd_pr__nfet_01v8" in text
    assert "w=0.42" in text and "l=0.15" in text
    assert magic.subckt_ports(net, "nf") == ["G"]


def test_extract_pex_nfet_then_lvs(gds_dir, work):
    lvs_net = magic.extract_lvs(gds_dir / "nf.gds", "nf", work / "pex")
    pex = magic.extract_pex(gds_dir / "nf.gds", "nf", work / "pex")
    text = pex.read_text()
    assert "sky130_fd_pr__nfet_01v8" in text
    assert magic.subckt_ports(pex, "nf") == magic.subckt_ports(lvs_net, "nf")
    assert "__pvflat" not in text
    assert any(ln.startswith(("R", "C")) for ln in text.splitlines())
    # the extracted LVS netlist compares clean against itself through netgen
    r = netgen.lvs(lvs_net, lvs_net, "nf", work / "pex_lvs")
    assert r.ok, r.text[-2000:]


def test_tool_missing_raises(gds_dir, work, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    for call in (
        lambda: magic.drc(gds_dir / "m1_far.gds", "m1_far", work / "nopath"),
        lambda: klayout.drc(gds_dir / "m1_far.gds", "m1_far", work / "nopath"),
    ):
        with pytest.raises(SignoffError, match="not found on PATH"):
            call()

"""Library checks: the real cells pass every check; each committed defect case
(tests/cases/*.py) is flagged by exactly the rule(s) it names and only on its
cell; the readers reject bad input with one-line errors; the CLI builds and
checks a cell directory, reporting bad cells and bad templates in one line.

Everything is built into tmp dirs at test time; nothing built is committed.
"""
from __future__ import annotations

import copy
import importlib.util
import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from pavelint import template  # noqa: E402
from pavelint.build import cell_sources, load_cell, write_cell_gds  # noqa: E402
from pavelint.checks import ALL_CHECKS, ALL_RULES, run_library  # noqa: E402
from pavelint.geom import Rect  # noqa: E402
from pavelint.views.lef import library_lef, macro_lef  # noqa: E402
from pavelint.views.readers import (ReadError, parse_lef, polygon_to_rects, read_gds,  # noqa: E402
                                    read_lef, same_area)

T = template.load(ROOT / "cells" / "template.toml")
CASE_FILES = sorted(p for p in CASES.glob("*.py") if not p.name.startswith("_"))


def _real_cells():
    return {c.name: c for c in (load_cell(p, T) for p in cell_sources(ROOT / "cells"))}


def _case(path: Path):
    if str(CASES) not in sys.path:
        sys.path.insert(0, str(CASES))
    spec = importlib.util.spec_from_file_location(f"_case_{path.stem}", path)
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


def build_lib(d: Path, cells: dict, lef_override: dict | None = None) -> tuple[Path, Path]:
    """Write cells as d/gds/NAME.gds and d/pv.lef; lef_override {name: macro text}."""
    gds = d / "gds"
    for c in cells.values():
        write_cell_gds(c, gds / f"{c.name}.gds")
    text = library_lef(cells.values(), T)
    for name, macro in (lef_override or {}).items():
        old = macro_lef(cells[name], T)
        assert old in text
        text = text.replace(old, macro)
    lef = d / "pv.lef"
    lef.write_text(text)
    return gds, lef


def run(d, cells, lef_override=None):
    gds, lef = build_lib(d, cells, lef_override)
    res = run_library(gds, lef, T)
    return [v for vs in res.values() for v in vs]


@pytest.fixture(scope="module")
def real():
    return _real_cells()


# ---------------------------------------------------------------------------
# real cells
# ---------------------------------------------------------------------------
def test_real_cells_pass_every_check(real, tmp_path):
    assert len(real) >= 12
    vs = run(tmp_path, real)
    assert vs == [], "\n".join(v.line() for v in vs[:30])


def test_every_rule_id_is_prefixed_by_its_check():
    for name, mod in ALL_CHECKS:
        assert mod.RULES and all(r.startswith(name + ".") for r in mod.RULES)
    assert len(ALL_RULES) == len(set(ALL_RULES))


# ---------------------------------------------------------------------------
# defect cases: exactly the named rules, only on the defective cell
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("case", CASE_FILES, ids=[p.stem for p in CASE_FILES])
def test_defect_case_flags_exactly_its_rule(case, real, tmp_path):
    m = _case(case)
    cells = dict(real)
    bad = m.build(T)
    assert bad.name == m.CELL
    cells[m.CELL] = bad
    over = {m.CELL: m.lef_override(bad, T)} if hasattr(m, "lef_override") else None
    vs = run(tmp_path, cells, over)
    assert vs, f"{case.stem}: defect not detected"
    assert {v.rule for v in vs} == set(m.EXPECT), "\n".join(v.line() for v in vs[:20])
    assert {v.cell for v in vs} == {m.CELL}
    assert set(m.EXPECT) <= set(ALL_RULES)


def test_defect_messages_locate_the_defect(real, tmp_path):
    m = _case(CASES / "pin_off_track.py")
    cells = dict(real, pv_inv_1=m.build(T))
    (v,) = run(tmp_path, cells)
    assert (v.x0, v.y0) == (190, 850) and "nearest crossing (230,850)" in v.message
    m = _case(CASES / "rail_narrow.py")
    cells = dict(real, pv_inv_1=m.build(T))
    vs = run(tmp_path / "r", cells)
    assert all("VGND" in v.message for v in vs)
    # the narrowed end is the right edge in N, the left edge in FN
    assert any(v.message.startswith("pv_inv_1(N)|pv_fill_1(N) ") for v in vs)
    assert any(v.message.startswith("pv_fill_1(N)|pv_inv_1(FN) ") for v in vs)
    assert not any(v.message.startswith(("pv_fill_1(N)|pv_inv_1(N) ", "pv_inv_1(FN)|pv_fill_1(N) "))
                   for v in vs)


# ---------------------------------------------------------------------------
# more rules, on in-memory variants
# ---------------------------------------------------------------------------
def _swap(cell, old, new):
    cell.shapes[cell.shapes.index(old)] = new
    cell.pins = [replace(p, shapes=tuple(new if s == old else s for s in p.shapes)) for p in cell.pins]
    return cell


def test_tap_implant_stagger_too_small_is_an_abutment_gap(real, tmp_path):
    tap = copy.deepcopy(real["pv_tap_1"])
    band = next(r for r in tap.on("nsdm") if r.y0 == 1160)
    _swap(tap, band, Rect("nsdm", band.x0, 1000, band.x1, band.y1))   # 0.22 from logic nsdm top 0.78
    vs = run(tmp_path, dict(real, pv_tap_1=tap))
    rules = {v.rule for v in vs}
    assert "abutment.implant_gap" in rules and "well_implant.edge" in rules
    gap = [v for v in vs if v.rule == "abutment.implant_gap"]
    assert all("gap 220 nm" in v.message for v in gap)


def test_implant_overlap_and_mirror_implant(real, tmp_path):
    inv = copy.deepcopy(real["pv_inv_1"])
    n = inv.on("nsdm")[0]
    _swap(inv, n, Rect("nsdm", n.x0, n.y0, n.x1 + 100, n.y1))      # sticks into the neighbour
    vs = run(tmp_path, dict(real, pv_inv_1=inv))
    assert {v.rule for v in vs} == {"abutment.implant_overlap", "well_implant.extent"}
    inv = copy.deepcopy(real["pv_inv_1"])
    n = inv.on("nsdm")[0]
    _swap(inv, n, Rect("nsdm", n.x0, -300, n.x1, n.y1))             # into the FS row's ptap psdm below
    vs = run(tmp_path / "m", dict(real, pv_inv_1=inv))
    assert {v.rule for v in vs} == {"abutment.mirror_implant", "well_implant.edge"}
    assert any("pv_inv_1(N) with pv_tap_1(FS) below" in v.message for v in vs)


def test_mirror_rail_off_centre(real, tmp_path):
    fill = copy.deepcopy(real["pv_fill_2"])
    r = next(r for r in fill.on("met1") if r.y0 > 0)
    _swap(fill, r, Rect("met1", r.x0, r.y0 + 20, r.x1, r.y1 + 20))
    vs = run(tmp_path, dict(real, pv_fill_2=fill))
    assert {v.rule for v in vs} == {"abutment.mirror_rail", "abutment.rail"}


def test_site_width_and_lef_size(real, tmp_path):
    inv = copy.deepcopy(real["pv_inv_1"])
    b = inv.on("prBoundary")[0]
    _swap(inv, b, Rect("prBoundary", 0, 0, 1400, b.y1))
    vs = run(tmp_path, {"pv_inv_1": inv, "pv_tap_1": real["pv_tap_1"]})
    rules = {v.rule for v in vs}
    assert {"site_width.width", "lef_match.size"} <= rules       # LEF SIZE says 1.38
    assert any(v.rule == "site_width.width" and "1400" in v.message for v in vs)


def test_pin_access_blocked_by_rail_and_mcon(real, tmp_path):
    inv = copy.deepcopy(real["pv_inv_1"])
    # widen VPWR met1 downwards next to the Y access point (0.69, 1.19): pad top 1.305
    r = next(r for r in inv.on("met1") if r.y0 > 0)
    inv.shapes.append(Rect("met1", 400, 1400, 1000, r.y0))
    inv.shapes.append(Rect("mcon", 605, 1105, 775, 1275))
    vs = run(tmp_path, dict(real, pv_inv_1=inv))
    rules = {v.rule for v in vs}
    assert rules == {"pin_access.met1_spacing", "pin_access.mcon_overlap"}


def test_pin_access_escape_flags_boxed_pin_and_passes_ways_out(real, tmp_path):
    m = _case(CASES / "pin_boxed_in.py")
    # boxed in: only Y, only the escape rule, and the message names the blockers
    vs = run(tmp_path / "boxed", dict(real, pv_inv_1=m.build(T)))
    assert [(v.rule, v.cell) for v in vs] == [("pin_access.escape", "pv_inv_1")]
    assert "pin Y" in vs[0].message and "left by met1 (0.265,1.105)" in vs[0].message
    # clean: without the right post met1 leaves on the y=1.19 track to the right edge
    vs = run(tmp_path / "edge", dict(real, pv_inv_1=m.build(T, m.BOX[:3])))
    assert vs == [], "\n".join(v.line() for v in vs)
    # via1 landing on the pad, posts closing both ways: fits at exactly 0.14 ...
    posts = [(250, 1105, 390, 1460), (990, 1105, 1130, 1460)]
    fit = [(515, 380, 1000, 920), (400, 1460, 1000, 2000)] + posts
    vs = run(tmp_path / "via", dict(real, pv_inv_1=m.build(T, fit)))
    assert vs == [], "\n".join(v.line() for v in vs)
    # ... and not 5 nm closer (the mcon pad itself would still be clear)
    tight = [(515, 380, 1000, 925)] + fit[1:]
    vs = run(tmp_path / "tight", dict(real, pv_inv_1=m.build(T, tight)))
    assert {v.rule for v in vs} == {"pin_access.escape"}


def test_pin_access_escape_on_the_router_defect(real, tmp_path):
    """The old pv_fa_ama1 met1 (router: DRVs at A and B) fails exactly at A and B;
    the redrawn cell passes."""
    m = _case(CASES / "fa_ama1_pins_boxed.py")
    vs = run(tmp_path, dict(real, pv_fa_ama1=m.build(T)))
    assert sorted(v.message.split(":")[0] for v in vs) == ["pin A", "pin B"]
    assert {v.rule for v in vs} == {"pin_access.escape"}


def test_lef_obs_and_missing_pin(real, tmp_path):
    inv = real["pv_inv_1"]
    text = macro_lef(inv, T)
    lines = text.splitlines()
    # drop the OBS block and the Y pin
    cut = [i for i, l in enumerate(lines) if l.strip() in ("OBS",)][0]
    end = [i for i, l in enumerate(lines) if l.strip() == "END" and i > cut][0]
    lines = lines[:cut] + lines[end + 1:]
    y0 = lines.index("  PIN Y")
    y1 = lines.index("  END Y")
    lines = lines[:y0] + lines[y1 + 1:]
    vs = run(tmp_path, dict(real), {"pv_inv_1": "\n".join(lines) + "\n"})
    assert {v.rule for v in vs} == {"lef_match.obs", "lef_match.pin_missing"}


def test_tap_distance_too_wide_and_too_far(real, tmp_path):
    from pavelint.stdcell import frame
    wide = frame(T, "pv_wide_1", 80)                 # 36.8 um, diff at both ends
    wide.box("diff", 185, 235, 605, 655)
    wide.box("diff", wide.width - 605, 235, wide.width - 185, 655)
    vs = run(tmp_path, {"pv_tap_1": real["pv_tap_1"], "pv_wide_1": wide})
    assert "tap_distance.too_wide" in {v.rule for v in vs}
    t2 = replace(T, tap_pitch=40000)                 # taps too far apart for a 3-site cell
    gds, lef = build_lib(tmp_path / "p", {"pv_tap_1": real["pv_tap_1"], "pv_inv_1": real["pv_inv_1"]})
    vs = [v for l in run_library(gds, lef, t2).values() for v in l]
    assert {v.rule for v in vs if v.check == "tap_distance"} == {"tap_distance.too_far"}


# ---------------------------------------------------------------------------
# views: LEF writer, readers
# ---------------------------------------------------------------------------
def test_library_lef_is_byte_stable_and_round_trips(real):
    a = library_lef(list(real.values()), T)
    b = library_lef(list(reversed(list(real.values()))), T)
    assert a == b
    assert a.startswith("VERSION 5.8 ;") and a.rstrip().endswith("END LIBRARY")
    assert "SITE pavel_site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.460 BY 2.380 ;" in a
    lib = parse_lef(a, "x.lef")
    assert list(lib.macros) == sorted(real)
    for c in real.values():
        m = lib.macros[c.name]
        assert (m.width, m.height, m.cls, m.site, m.symmetry) == (c.width, c.height, c.cls, "pavel_site", "X Y")
        for p in c.pins:
            lp = m.pins[p.name]
            assert (lp.direction, lp.use) == (p.direction, p.use)
            assert same_area(lp.ports, [s.moved(layer=p.layer) for s in p.shapes])
    assert lib.macros["pv_inv_1"].pins["VPB"].ports[0].layer == "nwell"
    assert lib.macros["pv_inv_1"].pins["VNB"].ports[0].layer == "pwell"


def test_polygon_decomposition():
    L = [(0, 0), (100, 0), (100, 50), (50, 50), (50, 100), (0, 100)]
    rs = polygon_to_rects(L, "li1")
    assert same_area(rs, [Rect("li1", 0, 0, 100, 50), Rect("li1", 0, 50, 50, 100)])
    with pytest.raises(ValueError, match="non-Manhattan"):
        polygon_to_rects([(0, 0), (100, 0), (50, 80)] + [(0, 10)], "li1")


def test_read_gds_rejects_non_manhattan_and_merges_rectilinear(tmp_path):
    import gdstk
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.new_cell("pv_x")
    c.add(gdstk.Polygon([(0, 0), (1, 0), (1, 0.5), (0.5, 0.5), (0.5, 1), (0, 1)], layer=67, datatype=20))
    c.add(gdstk.Label("A", (0.25, 0.25), layer=67, texttype=5))
    lib.write_gds(str(tmp_path / "pv_x.gds"))
    g = read_gds(tmp_path / "pv_x.gds")
    assert sum(r.w * r.h for r in g.on("li1")) == 1000 * 500 + 500 * 500
    assert g.labels[0].text == "A" and (g.labels[0].x, g.labels[0].y) == (250, 250)
    c.add(gdstk.Polygon([(2, 0), (3, 0), (2.5, 1)], layer=68, datatype=20))
    lib.write_gds(str(tmp_path / "pv_x.gds"))
    with pytest.raises(ReadError) as e:
        read_gds(tmp_path / "pv_x.gds")
    msg = str(e.value)
    assert "\n" not in msg and "pv_x.gds" in msg and "non-Manhattan" in msg and "met1" in msg


@pytest.mark.parametrize("text,what", [
    ("VERSION 5.8 ;\nMACRO a\n  SIZE 1 BY ;\nEND a\nEND LIBRARY\n", "SIZE"),
    ("MACRO a\n  PIN A\n    PORT\n      RECT 0 0 1 1 ;\n    END\n  END A\nEND a\n", "RECT before any LAYER"),
    ("MACRO a\n  CLASS CORE ;\n", "end of file"),
    ("MACRO a\n  PIN A\n  END B\nEND a\n", "closes A"),
    ("MACRO a\n  SIZE 0.0001 BY 1 ;\nEND a\n", "whole nanometre"),
    ("BOGUS 1 ;\n", "unknown statement"),
])
def test_lef_reader_errors_are_one_line(text, what, tmp_path):
    p = tmp_path / "bad.lef"
    p.write_text(text)
    with pytest.raises(ReadError) as e:
        read_lef(p)
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith(str(p)) and what in msg


# ---------------------------------------------------------------------------
# CLI
# ---------------------------------------------------------------------------
def _cli(*args, cwd=None):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "pavelint", *map(str, args)], capture_output=True,
                          text=True, cwd=cwd or ROOT, env=env, timeout=120)


@pytest.fixture()
def celldir(tmp_path):
    d = tmp_path / "cells"
    d.mkdir()
    shutil.copy(ROOT / "cells" / "template.toml", d)
    for n in ("pv_inv_1", "pv_tap_1", "pv_fill_1"):
        shutil.copy(ROOT / "cells" / f"{n}.py", d)
        shutil.copy(ROOT / "cells" / f"{n}.cdl", d)
    return d


def test_cli_clean_dir(celldir, tmp_path):
    lib_lef = ROOT / "lib" / "pv.lef"
    before = lib_lef.stat().st_mtime_ns if lib_lef.exists() else None
    r = _cli("check", celldir, "--build", tmp_path / "b")
    assert r.returncode == 0, r.stdout + r.stderr
    assert (tmp_path / "b" / "gds" / "pv_inv_1.gds").exists()
    assert (tmp_path / "b" / "lef" / "pv.lef").exists()
    rep = (tmp_path / "b" / "reports" / "pv_inv_1.txt").read_text()
    assert "pin_access PASS" in rep and "FAIL" not in rep
    assert "| pv_tap_1 |" in (tmp_path / "b" / "reports" / "check_summary.md").read_text()
    assert (lib_lef.stat().st_mtime_ns if lib_lef.exists() else None) == before   # lib/ untouched
    # checking the built views directly
    r = _cli("check", "--template", celldir / "template.toml", "--gds-dir", tmp_path / "b" / "gds",
             "--lef", tmp_path / "b" / "lef" / "pv.lef", "--build", tmp_path / "c")
    assert r.returncode == 0, r.stdout + r.stderr


def test_cli_bad_cells_one_line_others_checked(celldir, tmp_path):
    (celldir / "pv_bad_1.py").write_text("def build(t)\n    return None\n")
    (celldir / "pv_bad_1.cdl").write_text(".subckt pv_bad_1\n.ends\n")
    shutil.copy(ROOT / "cells" / "pv_inv_2.py", celldir)          # no pv_inv_2.cdl
    b = tmp_path / "b"
    (b / "gds").mkdir(parents=True)
    (b / "gds" / "pv_bad_1.gds").write_text("stale")              # a previous run's output
    r = _cli("check", celldir, "--build", b)
    assert r.returncode == 1
    assert "Traceback" not in r.stderr + r.stdout
    errs = [l for l in r.stderr.splitlines() if l.strip()]
    assert len(errs) == 2, r.stderr
    assert any("pv_bad_1.py:1: syntax error" in l for l in errs)
    assert any("pv_inv_2.cdl: missing CDL" in l for l in errs)
    assert not (b / "gds" / "pv_bad_1.gds").exists()
    assert "build FAIL" in (b / "reports" / "pv_bad_1.txt").read_text()
    assert "pin_access PASS" in (b / "reports" / "pv_inv_1.txt").read_text()
    assert "build error" in (b / "reports" / "check_summary.md").read_text()


def test_cli_violation_exit_code_and_report(celldir, tmp_path):
    src = (CASES / "pin_off_track.py").read_text()
    # the case as a cell source of its own directory
    (celldir / "pv_inv_1.py").write_text(
        f"import sys\nsys.path.insert(0, {str(CASES)!r})\n" + src)
    r = _cli("check", celldir, "--build", tmp_path / "b")
    assert r.returncode == 1 and "Traceback" not in r.stderr
    rep = (tmp_path / "b" / "reports" / "pv_inv_1.txt").read_text()
    assert "pin_access FAIL" in rep and "pv_inv_1 pin_access.off_track li1.label (0.190,0.850)" in rep


@pytest.mark.parametrize("content,what", [
    ("[library\nprefix = 1\n", "not valid TOML"),
    ("[library]\nprefix = 'pv_'\n", "missing key"),
    (None, "not found"),
])
def test_cli_broken_template(celldir, tmp_path, content, what):
    tp = celldir / "template.toml"
    if content is None:
        tp.unlink()
    else:
        tp.write_text(content)
    r = _cli("check", celldir, "--build", tmp_path / "b")
    assert r.returncode == 2
    assert "Traceback" not in r.stderr
    errs = [l for l in r.stderr.splitlines() if l.strip()]
    assert len(errs) == 1 and str(tp) in errs[0] and what in errs[0]


def test_cli_bad_lef_and_usage(celldir, tmp_path):
    bad = tmp_path / "bad.lef"
    bad.write_text("MACRO x\n  SIZE 1 BY 2 ;\n")
    (tmp_path / "g").mkdir()
    r = _cli("check", celldir, "--gds-dir", tmp_path / "g", "--lef", bad, "--build", tmp_path / "b")
    assert r.returncode == 2 and "Traceback" not in r.stderr
    assert len(r.stderr.strip().splitlines()) == 1 and "bad.lef" in r.stderr
    r = _cli("check", celldir, "--lef", bad)
    assert r.returncode == 2 and "go together" in r.stderr


def test_cli_unreadable_gds_is_a_failing_cell(celldir, tmp_path):
    r = _cli("check", celldir, "--build", tmp_path / "b")
    assert r.returncode == 0
    (tmp_path / "b" / "gds" / "pv_fill_1.gds").write_bytes(b"junk")
    r = _cli("check", "--template", celldir / "template.toml", "--gds-dir", tmp_path / "b" / "gds",
             "--lef", tmp_path / "b" / "lef" / "pv.lef", "--build", tmp_path / "c")
    assert r.returncode == 1 and "Traceback" not in r.stderr
    rep = (tmp_path / "c" / "reports" / "pv_fill_1.txt").read_text()
    assert "read.gds" in rep and "not a GDS stream" in rep
    assert "FAIL" not in (tmp_path / "c" / "reports" / "pv_inv_1.txt").read_text()

"""Datasheets (pavelint.views.datasheet): generated into a temporary folder for
pv_inv_1 and pv_fa_ama5 and checked against an independent reading of the
CDL (own parser and own conduction evaluator below, not pavelint.arith), the
built cell's width, and the PNG file itself."""
from __future__ import annotations

import itertools
import re
import struct
from pathlib import Path

import pytest

from pavelint import template
from pavelint.build import load_cell
from pavelint.views import datasheet

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
NAMES = ("pv_inv_1", "pv_fa_ama5")
ROW_UM = 2.38


# --- independent CDL reading and evaluation ----------------------------------

def _read_cdl(path: Path, name: str):
    """(pins, [(kind, d, g, s)]) of a flat .subckt; '+' continuations joined."""
    lines, cur = [], None
    for raw in path.read_text().splitlines():
        s = raw.split("$")[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    pins, devs = None, []
    for s in lines:
        tok = s.split()
        if tok[0].lower() == ".subckt":
            cur = tok[1]
            if cur == name:
                pins = [t for t in tok[2:] if "=" not in t]
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur == name and tok[0][0] in "xXmM":
            pos = [t for t in tok[1:] if "=" not in t]
            model = pos[-1].lower()
            assert "fet" in model, f"{path}: unexpected instance {s}"
            devs.append(("n" if "nfet" in model else "p", pos[0], pos[1], pos[2]))
    assert pins is not None, f"{path}: no .subckt {name}"
    return pins, devs


def _eval(devs, fixed: dict[str, int]) -> dict[str, int | None]:
    """A free node connected through ON transistors (a fixed node is a source,
    never a path through) to sources of one value only takes that value, else
    None; repeated until the gates stop changing."""
    val: dict[str, int | None] = dict(fixed)
    for _ in range(50):
        parent: dict[str, str] = {}

        def find(x):
            parent.setdefault(x, x)
            while parent[x] != x:
                x = parent[x]
            return x

        on = [(d, s) for k, d, g, s in devs
              if val.get(g) is not None and (val[g] == 1) == (k == "n")]
        for d, s in on:
            if d not in fixed and s not in fixed:
                parent[find(d)] = find(s)
        src: dict[str, set] = {}
        for d, s in on:
            for a, b in ((d, s), (s, d)):
                if b in fixed and a not in fixed:
                    src.setdefault(find(a), set()).add(fixed[b])
        new = dict(fixed)
        for k, d, g, s in devs:
            for n in (d, s):
                if n not in fixed:
                    vs = src.get(find(n), set())
                    new[n] = next(iter(vs)) if len(vs) == 1 else None
        if new == val:
            break
        val = new
    return val


def _expected_rows(name: str, ins, outs):
    pins, devs = _read_cdl(CELLS / f"{name}.cdl", name)
    assert set(ins) | set(outs) <= set(pins)
    rows = []
    for vec in itertools.product((0, 1), repeat=len(ins)):
        fixed = {"VPWR": 1, "VGND": 0, **dict(zip(ins, vec))}
        v = _eval(devs, fixed)
        rows.append((vec, tuple(v.get(o) for o in outs)))
    return rows, len(devs)


# --- reading the generated Markdown --------------------------------------------

def _section(md: str, title: str) -> list[str]:
    m = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## |\Z)", md, re.S | re.M)
    assert m, f"no section {title}"
    return m.group(1).splitlines()


def _table(lines: list[str]) -> tuple[list[str], list[list[str]]]:
    rows = [[c.strip() for c in l.strip().strip("|").split("|")] for l in lines if l.startswith("|")]
    return rows[0], [r for r in rows[2:]]


def _png_info(p: Path):
    b = p.read_bytes()
    assert b[:8] == b"\x89PNG\r\n\x1a\n", f"{p} is not a PNG"
    assert b[12:16] == b"IHDR"
    w, h = struct.unpack(">II", b[16:24])
    return w, h, len(b)


@pytest.fixture(scope="module")
def out(tmp_path_factory):
    d = tmp_path_factory.mktemp("datasheets")
    assert datasheet.main(["--out", str(d), *NAMES]) == 0
    return d


@pytest.mark.parametrize("name", NAMES)
def test_truth_table_matches_cdl(out, name):
    md = (out / f"{name}.md").read_text()
    hdr, rows = _table(_section(md, "Truth table"))
    t = template.load(CELLS / "template.toml")
    cell = load_cell(CELLS / f"{name}.py", t)
    ins = [p.name for p in cell.pins if p.use == "SIGNAL" and p.direction == "INPUT"]
    outs = [p.name for p in cell.pins if p.use == "SIGNAL" and p.direction == "OUTPUT"]
    assert sorted(hdr) == sorted(ins + outs)
    ins = [h for h in hdr if h in ins]
    outs = [h for h in hdr if h in outs]
    expected, n_dev = _expected_rows(name, ins, outs)
    assert all(None not in e[1] for e in expected), f"{name}: independent evaluation left an output unknown"
    got = [(tuple(int(r[hdr.index(i)]) for i in ins),
            tuple(int(r[hdr.index(o)].rstrip("w")) for o in outs)) for r in rows]
    assert got == expected
    phys = dict(r[:2] for r in _table(_section(md, "Physical"))[1])
    assert int(phys["transistors"]) == n_dev


@pytest.mark.parametrize("name", NAMES)
def test_area_is_width_times_row(out, name):
    md = (out / f"{name}.md").read_text()
    phys = dict(r[:2] for r in _table(_section(md, "Physical"))[1])
    t = template.load(CELLS / "template.toml")
    cell = load_cell(CELLS / f"{name}.py", t)
    w_um = float(phys["width"].split()[0])
    sites = float(re.search(r"\((\S+) sites", phys["width"]).group(1))
    area = float(phys["area"].split()[0])
    assert w_um == pytest.approx(cell.width / 1000, abs=1e-9)
    assert sites == pytest.approx(cell.width / 460)
    assert area == pytest.approx(w_um * ROW_UM, abs=1e-4)
    assert area == pytest.approx(sites * 0.46 * ROW_UM, abs=1e-4)


@pytest.mark.parametrize("name", NAMES)
def test_png(out, name):
    md = (out / f"{name}.md").read_text()
    assert f"({name}.png)" in md
    w, h, size = _png_info(out / f"{name}.png")
    assert 400 <= w <= 600 and 100 <= h <= 600
    assert size <= 60_000


def test_liberty_values_and_not_characterised(out, tmp_path):
    # pv_inv_1 is in the committed Liberty: its mid-point delay is the table's [2][2]
    md = (out / "pv_inv_1.md").read_text()
    lib = datasheet.read_liberty(ROOT / "lib" / "pv_tt_025C_1v80.lib")
    d = datasheet.corner_data(lib, "pv_inv_1")
    if d is None:
        pytest.skip("pv_inv_1 not in the committed tt Liberty")
    assert d.delays and f"{max(d.worst_delay[3], d.worst_delay[4]):.4g} ns" in md
    # with no Liberty at all the sheet still comes out and says so
    empty = tmp_path / "nolib"
    empty.mkdir()
    assert datasheet.main(["--out", str(tmp_path), "--lib", str(empty), "pv_inv_1"]) == 0
    assert "not characterised" in (tmp_path / "pv_inv_1.md").read_text()


def test_deterministic(out, tmp_path):
    assert datasheet.main(["--out", str(tmp_path), *NAMES]) == 0
    for n in NAMES:
        for ext in ("md", "png"):
            assert (tmp_path / f"{n}.{ext}").read_bytes() == (out / f"{n}.{ext}").read_bytes()


def test_broken_cell_is_skipped(tmp_path, capsys):
    cells = tmp_path / "cells"
    cells.mkdir()
    for f in ("template.toml", "pv_inv_1.py", "pv_inv_1.cdl"):
        (cells / f).write_text((CELLS / f).read_text())
    (cells / "pv_bad_1.py").write_text("def build(t):\n    raise RuntimeError('no layout yet')\n")
    (cells / "pv_bad_1.cdl").write_text(".subckt pv_bad_1 A Y VGND VNB VPB VPWR\n.ends\n")
    out = tmp_path / "ds"
    assert datasheet.main(["--cells", str(cells), "--out", str(out)]) == 0
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "pv_bad_1" in err[0] and "no layout yet" in err[0]
    assert sorted(p.name for p in out.iterdir()) == ["README.md", "pv_inv_1.md", "pv_inv_1.png"]
    readme = (out / "README.md").read_text()
    assert "[pv_inv_1](pv_inv_1.md)" in readme and "pv_bad_1" in readme


def test_liberty_parser_small():
    lib = datasheet.parse_liberty('''library ("x") { /* c */
        cell ("c1") { area : 1.5; cell_leakage_power : 0.25;
          pin ("A") { direction : "input"; capacitance : 0.002; }
          pin ("Y") { direction : "output"; function : "(!A)";
            timing () { related_pin : "A";
              cell_rise ("t") { index_1("1, 2, 3"); index_2("4, 5, 6");
                values("1, 2, 3", \\
                       "4, 5, 6", \\
                       "7, 8, 9"); }
              cell_fall ("t") { index_1("1, 2, 3"); index_2("4, 5, 6");
                values("1, 1, 1", "1, 9.5, 1", "1, 1, 1"); } } } } }''')
    d = datasheet.corner_data(lib, "c1")
    assert d.area == 1.5 and d.leakage == 0.25 and d.caps == {"A": 0.002}
    assert d.functions == {"Y": "(!A)"}
    assert d.delays == [("A", "Y", "", 5.0, 9.5, 2.0, 5.0)]
    assert datasheet.corner_data(lib, "nope") is None

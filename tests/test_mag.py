"""pavelint.views.mag against real Magic: what Magic reads from our .mag must
equal what it reads from our GDS.

For every cell: our GDS -> Magic (gds read) -> gds write, and our .mag ->
Magic (load) -> gds write.  The two Magic-written GDS files must XOR to
nothing on every layer and carry the same labels; both extractions
(ext2spice lvs) must give the same devices and the same .subckt ports.
A negative control (one licon deleted before writing the .mag) must differ.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from pavelint.geom import Cell, Rect, write_gds
from pavelint.views.mag import mag_text, write_mag

ROOT = Path(__file__).resolve().parent.parent
PDK = os.environ.get("PDK_ROOT", "")
MAGICRC = Path(PDK) / "sky130A/libs.tech/magic/sky130A.magicrc"

pytestmark = pytest.mark.skipif(
    shutil.which("magic") is None or not MAGICRC.is_file(),
    reason="needs magic and $PDK_ROOT/sky130A",
)


# --------------------------------------------------------------------------
# our own test cells (2.38 um template, drawn here; nothing from the kit)

def _frame(c: Cell) -> None:
    W, H = c.width, c.height
    c.box("met1", 0, -240, W, 240)
    c.box("met1", 0, H - 240, W, H + 240)
    c.box("li1", 0, -85, W, 85)
    c.box("li1", 0, H - 85, W, H + 85)
    for x in range(230, W, 460):
        c.box("mcon", x - 85, -85, x + 85, 85)
        c.box("mcon", x - 85, H - 85, x + 85, H + 85)
    c.box("nwell", -190, 1050, W + 190, 2570)
    c.box("hvtp", 0, 1050, W, H)
    c.box("areaid.standardc", 0, 0, W, H)
    c.box("prBoundary", 0, 0, W, H)


def _rails(c: Cell) -> None:
    m1 = c.on("met1")
    c.pin("VGND", m1[0], c.width // 2, 0, direction="INOUT", use="GROUND")
    c.pin("VPWR", m1[1], c.width // 2, c.height, direction="INOUT", use="POWER")
    c.pin("VPB", c.on("nwell")[0], c.width // 2, 2000, direction="INOUT", use="POWER")
    c.pin("VNB", Rect("pwell", 0, 0, c.width, 500), c.width // 2, 250,
          direction="INOUT", use="GROUND", layer="pwell")


def inverter(name="t_inv") -> Cell:
    """nfet W 0.42 / pfet_01v8_hvt W 0.64 (two licons a side on the pfet,
    closer than licon spacing, so Magic merges them into one contact area);
    Y is a two-shape pin."""
    c = Cell(name, 1380, 2380)
    _frame(c)
    c.box("nsdm", 0, -190, 1380, 780)
    c.box("psdm", 0, 1230, 1380, 2570)
    c.box("diff", 325, 235, 1050, 655)
    c.box("diff", 325, 1355, 1050, 1995)
    c.box("poly", 610, 105, 760, 2125)
    c.box("poly", 310, 870, 640, 1140)
    c.box("npc", 0, 820, 1380, 1190)
    c.box("licon1", 385, 360, 555, 530)
    c.box("licon1", 820, 360, 990, 530)
    for y in (1500, 1760):
        c.box("licon1", 385, y, 555, y + 170)
        c.box("licon1", 820, y, 990, y + 170)
    c.box("licon1", 390, 920, 560, 1090)
    a = c.box("li1", 310, 905, 640, 1105)
    y = c.box("li1", 820, 280, 990, 2010)
    y2 = c.box("li1", 990, 1060, 1200, 1240)
    c.box("li1", 380, 0, 560, 600)
    c.box("li1", 380, 1450, 560, 2380)
    c.pin("A", a, 475, 1005)
    c.pin("Y", [y, y2], 905, 1145, direction="OUTPUT")
    _rails(c)
    return c


def tap(name="t_tap") -> Cell:
    c = Cell(name, 460, 2380, cls="CORE WELLTAP")
    _frame(c)
    c.box("nsdm", 0, -190, 460, 190)
    c.box("nsdm", 0, 1160, 460, 2190)
    c.box("psdm", 0, 190, 460, 850)
    c.box("psdm", 0, 2190, 460, 2570)
    c.box("tap", 140, 315, 320, 725)
    c.box("licon1", 145, 435, 315, 605)
    c.box("tap", 145, 1285, 315, 2065)
    c.box("licon1", 145, 1590, 315, 1760)
    c.box("li1", 145, 0, 315, 725)
    c.box("li1", 145, 1285, 315, 2380)
    _rails(c)
    return c


def minus_one_licon(c: Cell, name: str) -> Cell:
    """The negative control: the same cell with its first licon1 deleted."""
    i = next(i for i, r in enumerate(c.shapes) if r.layer == "licon1")
    return Cell(name, c.width, c.height, c.cls, c.shapes[:i] + c.shapes[i + 1:], list(c.pins))


def lead_cells() -> list[Cell]:
    """The library's real cells (cells/*.py), if they build."""
    tfile = ROOT / "cells" / "template.toml"
    if not tfile.is_file():
        return []
    try:
        from pavelint import template
        from pavelint.build import cell_sources, load_cell
        t = template.load(tfile)
        out = []
        for src in cell_sources(ROOT / "cells"):
            try:
                out.append(load_cell(src, t))
            except Exception:
                continue      # a broken cell source is another test's business
        return out
    except Exception:
        return []


# --------------------------------------------------------------------------
# tool runs

def _magic(script: str, cwd: Path) -> str:
    (cwd / "run.tcl").write_text(script + "quit -noprompt\n")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "run.tcl"],
                       cwd=cwd, capture_output=True, text=True, timeout=120)
    (cwd / "run.log").write_text(p.stdout + p.stderr)
    return p.stdout + p.stderr


_OUT = """\
select top cell
gds write {out}/{name}.gds
extract all
ext2spice lvs
ext2spice -o {out}/{name}.spice
"""

_KLAYOUT = r"""
import json, sys
import klayout.db as db
pairs = json.loads(sys.argv[1])
res = {}
def texts(ly, top):
    out = set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.add((info.layer, info.datatype, t.string, t.x, t.y))
            it.next()
    return sorted(out)
for key, (fa, fb) in pairs.items():
    la, lb = db.Layout(), db.Layout()
    la.read(fa); lb.read(fb)
    ta, tb = la.top_cell(), lb.top_cell()
    keys = {(la.get_info(i).layer, la.get_info(i).datatype) for i in la.layer_indexes()}
    keys |= {(lb.get_info(i).layer, lb.get_info(i).datatype) for i in lb.layer_indexes()}
    xor, count = {}, {}
    for ln, dt in sorted(keys):
        ia, ib = la.find_layer(ln, dt), lb.find_layer(ln, dt)
        ra = db.Region(ta.begin_shapes_rec(ia)) if ia is not None else db.Region()
        rb = db.Region(tb.begin_shapes_rec(ib)) if ib is not None else db.Region()
        ra.merge(); rb.merge()
        x = ra ^ rb
        count[f"{ln}/{dt}"] = ra.area()
        if not x.is_empty():
            xor[f"{ln}/{dt}"] = x.area()
    res[key] = {"xor": xor, "area": count, "texts_a": texts(la, ta), "texts_b": texts(lb, tb)}
print("JSON" + json.dumps(res))
"""


def _klayout_compare(pairs: dict) -> dict:
    try:
        import klayout.db  # noqa: F401
        py = sys.executable
    except ImportError:
        py = next((p for p in (os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python3")
                   if p and shutil.which(p)), None)
        if py is None:
            pytest.skip("no python with klayout.db")
    p = subprocess.run([py, "-c", _KLAYOUT, json.dumps(pairs)], capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stderr
    line = next(ln for ln in p.stdout.splitlines() if ln.startswith("JSON"))
    return json.loads(line[4:])


def _devices(spice: Path, name: str):
    """(.subckt ports, sorted (model, w, l) of the devices) of ext2spice lvs output."""
    text = spice.read_text().replace("\n+", " ")
    ports, devs, inside = None, [], False
    for ln in text.splitlines():
        w = ln.split()
        if not w:
            continue
        if w[0].lower() == ".subckt" and w[1] == name:
            ports, inside = [x for x in w[2:] if "=" not in x], True
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and w[0][0] in "XxMm":
            model = next(x for x in w[1:] if x.startswith("sky130_fd_pr__"))
            kv = dict(x.split("=", 1) for x in w if "=" in x)
            devs.append((model, kv.get("w"), kv.get("l")))
    assert ports is not None, f"{spice}: no .subckt {name}"
    return ports, sorted(devs)


# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def roundtrip():
    cells = [inverter(), tap()] + lead_cells()
    neg = minus_one_licon(inverter(), "t_inv_neg")
    tmp = Path(tempfile.mkdtemp(prefix="pv_mag_"))
    src_g, src_m, out_g, out_m = (tmp / d for d in ("src_gds", "src_mag", "from_gds", "from_mag"))
    for d in (src_g, src_m, out_g, out_m):
        d.mkdir()
    sg, sm = "", ""
    for c in cells:
        write_gds([c], str(src_g / f"{c.name}.gds"))
        write_mag(c, src_m / f"{c.name}.mag")
        sg += f"gds read {src_g}/{c.name}.gds\nload {c.name}\n" + _OUT.format(out=out_g, name=c.name)
        sm += f"load {src_m}/{c.name}\n" + _OUT.format(out=out_m, name=c.name)
    write_mag(neg, src_m / f"{neg.name}.mag")
    sm += f"load {src_m}/{neg.name}\n" + _OUT.format(out=out_m, name=neg.name)
    logs = (_magic(sg, out_g), _magic(sm, out_m))
    pairs = {c.name: [str(out_g / f"{c.name}.gds"), str(out_m / f"{c.name}.gds")] for c in cells}
    pairs["NEG"] = [str(out_g / "t_inv.gds"), str(out_m / "t_inv_neg.gds")]
    for f in (v for pr in pairs.values() for v in pr):
        assert Path(f).is_file(), f"magic wrote no {f}\n" + "\n".join(x[-3000:] for x in logs)
    yield cells, _klayout_compare(pairs), out_g, out_m
    shutil.rmtree(tmp, ignore_errors=True)


def test_mag_header_and_syntax():
    text = mag_text(inverter())
    lines = text.splitlines()
    assert lines[:3] == ["magic", "tech sky130A", "magscale 1 2"]
    assert lines[-1] == "<< end >>"
    assert "string FIXED_BBOX 0 0 276 476" in lines
    # standard-cell device types, diff/poly contacts, mcon as viali
    for sec in ("nwell", "pwell", "scnmos", "scpmoshvt", "ndiff", "pdiff", "ndiffc",
                "pdiffc", "poly", "polycont", "locali", "viali", "metal1"):
        assert f"<< {sec} >>" in lines, sec
    assert "flabel locali s 62 181 128 221 0 FreeSans 200 0 0 0 A" in lines
    assert lines[lines.index("flabel locali s 62 181 128 221 0 FreeSans 200 0 0 0 A") + 1] \
        == "port 1 nsew signal input"
    tap_text = mag_text(tap())
    assert "<< psubdiffcont >>" in tap_text and "<< nsubdiffcont >>" in tap_text


def test_xor_empty_on_all_layers(roundtrip):
    cells, res, _, _ = roundtrip
    bad = {c.name: res[c.name]["xor"] for c in cells if res[c.name]["xor"]}
    assert not bad, f"Magic-from-.mag differs from Magic-from-GDS: {bad}"
    # and the comparison is not vacuous: devices, contacts and metal came out
    a = res["t_inv"]["area"]
    for lay in ("65/20", "66/20", "66/44", "67/20", "67/44", "68/20", "64/20"):
        assert a.get(lay, 0) > 0, lay


def test_same_labels(roundtrip):
    cells, res, _, _ = roundtrip
    for c in cells:
        r = res[c.name]
        assert r["texts_a"] == r["texts_b"], c.name
        assert {t[2] for t in r["texts_b"]} == {p.name for p in c.pins}, c.name


def test_negative_control_differs(roundtrip):
    _, res, _, _ = roundtrip
    assert "66/44" in res["NEG"]["xor"], res["NEG"]["xor"]


def test_extraction_same_devices_and_ports(roundtrip):
    cells, _, out_g, out_m = roundtrip
    for c in cells:
        pa, da = _devices(out_g / f"{c.name}.spice", c.name)
        pb, db_ = _devices(out_m / f"{c.name}.spice", c.name)
        assert pa == pb, c.name
        assert da == db_, c.name
        assert pb, c.name
    _, d = _devices(out_m / "t_inv.spice", "t_inv")
    assert [m for m, _, _ in d] == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]


def test_port_class_and_use_read_back(tmp_path):
    """Magic keeps the port class/use we write (it cannot get them from GDS)."""
    write_mag(inverter(), tmp_path / "t_inv.mag")
    log = _magic(f"load {tmp_path}/t_inv\nselect top cell\n"
                 "foreach n {A Y VGND} {findlabel $n; puts \"PORT $n [port class] [port use] [port index]\"}\n",
                 tmp_path)
    got = dict((m.group(1), m.group(2)) for m in re.finditer(r"^PORT (\S+) (.*)$", log, re.M))
    assert got == {"A": "input signal 1", "Y": "output signal 2", "VGND": "bidirectional ground 3"}, log[-2000:]

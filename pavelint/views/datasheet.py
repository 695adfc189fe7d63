"""One-page Markdown datasheet per cell: ``python3 -m pavelint.views.datasheet``.

For every cells/NAME.py that builds, writes ``reports/datasheets/NAME.md`` and
``reports/datasheets/NAME.png`` (layout picture rendered from the cell's GDS)
plus an index ``reports/datasheets/README.md``.  A cell that fails to build is
skipped with a one-line error.

Sources, all read at run time:

* layout: ``pavelint.build.load_cell`` (width, height, pins, shapes); the
  picture is the GDS written by ``pavelint.build.write_cell_gds`` rendered by
  KLayout (``klayout.lay.LayoutView``) with the kit's layer properties
  ($PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp); without the klayout
  Python module or the kit file the rectangles are drawn with matplotlib;
* function and truth table: the cell's CDL through the switch-level
  evaluator (``pavelint.arith.cdl.read_cell`` + ``pavelint.arith.switch``);
* timing, power, leakage, pin capacitance: the committed Liberty files
  (``lib/pv_tt_025C_1v80.lib``, ``lib/pv_ss_100C_1v60.lib``) through the small
  Liberty reader below; a cell missing there is "not characterised";
* DRC/LVS and checker results, if ``reports/signoff.md`` /
  ``reports/check_summary.md`` list the cell.

The output depends only on these inputs (no dates, no run times), so re-running
gives identical files.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from pavelint import template as templatemod
from pavelint.arith import cdl as cdlmod
from pavelint.arith import switch
from pavelint.build import BuildError, cell_sources, load_cell, write_cell_gds
from pavelint.char.functions import minimal_sop

ROOT = Path(__file__).resolve().parent.parent.parent
CORNERS = (("tt", "pv_tt_025C_1v80.lib", "tt, 25 C, 1.80 V"),
           ("ss", "pv_ss_100C_1v60.lib", "ss, 100 C, 1.60 V"))
PNG_WIDTH = 480
PNG_MIN_HEIGHT = 200
PNG_MAX_HEIGHT = 400
MAX_TRUTH_INPUTS = 6


# ---------------------------------------------------------------------------
# Liberty reader (groups, simple and complex attributes)

class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, object] = field(default_factory=dict)   # name -> str | list[str]
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def sub(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]

    def first(self, kind: str) -> "Group | None":
        gs = self.sub(kind)
        return gs[0] if gs else None


_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+')


def _tokens(text: str):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ").replace("\\\r\n", " ")
    for m in _TOKEN.finditer(text):
        yield m.group(0)


def _unq(s: str) -> str:
    return s[1:-1] if len(s) >= 2 and s[0] == s[-1] == '"' else s


def parse_liberty(text: str, path: str = "<liberty>") -> Group:
    """Parse Liberty text into the top group (usually ``library``)."""
    toks = list(_tokens(text))
    pos = 0

    def expect(t):
        nonlocal pos
        if pos >= len(toks) or toks[pos] != t:
            got = toks[pos] if pos < len(toks) else "end of file"
            raise LibertyError(f"{path}: expected '{t}', got '{got}'")
        pos += 1

    def args():
        nonlocal pos
        expect("(")
        out = []
        while pos < len(toks) and toks[pos] != ")":
            if toks[pos] != ",":
                out.append(_unq(toks[pos]))
            pos += 1
        expect(")")
        return out

    def body(g: Group):
        nonlocal pos
        while pos < len(toks) and toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if pos < len(toks) and toks[pos] == ":":
                pos += 1
                val = []
                while pos < len(toks) and toks[pos] not in (";", "}"):
                    val.append(_unq(toks[pos]))
                    pos += 1
                if pos < len(toks) and toks[pos] == ";":
                    pos += 1
                g.attrs[name] = " ".join(val)
            elif pos < len(toks) and toks[pos] == "(":
                a = args()
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    child = Group(name, a)
                    body(child)
                    expect("}")
                    g.groups.append(child)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.attrs[name] = a
            else:
                raise LibertyError(f"{path}: cannot read near '{name}'")

    top = Group("", [])
    body(top)
    if pos != len(toks):
        raise LibertyError(f"{path}: unbalanced '}}'")
    if len(top.groups) != 1:
        raise LibertyError(f"{path}: expected one library group, found {len(top.groups)}")
    return top.groups[0]


def read_liberty(path) -> Group:
    p = Path(path)
    return parse_liberty(p.read_text(), str(p))


def _floats(v) -> list[float]:
    if isinstance(v, list):
        v = ",".join(v)
    return [float(x) for x in str(v).replace(",", " ").split()]


def _table(g: Group):
    """(index_1, index_2, values rows) of a 2-D Liberty table group."""
    vals = g.attrs.get("values", [])
    rows = [_floats(r) for r in (vals if isinstance(vals, list) else [vals])]
    return _floats(g.attrs.get("index_1", [])), _floats(g.attrs.get("index_2", [])), rows


def _mid(g: Group):
    """Value at the middle table point, with the (slew, load) there."""
    i1, i2, rows = _table(g)
    i, j = len(rows) // 2, len(rows[0]) // 2
    return rows[i][j], (i1[i] if i1 else None), (i2[j] if i2 else None)


@dataclass
class CornerData:
    area: float | None = None
    leakage: float | None = None                          # nW
    caps: dict[str, float] = field(default_factory=dict)  # input pin -> pF
    functions: dict[str, str] = field(default_factory=dict)
    # (input, output, when, rise_ns, fall_ns, slew_ns, load_pF)
    delays: list[tuple] = field(default_factory=list)
    # (input, output, when, rise_pJ, fall_pJ)
    energies: list[tuple] = field(default_factory=list)

    @property
    def worst_delay(self):
        if not self.delays:
            return None
        return max(self.delays, key=lambda d: (max(d[3], d[4]), d[0], d[1]))


def corner_data(lib: Group | None, cell: str) -> CornerData | None:
    """The cell's data in one Liberty, None if the Liberty (or the cell in it) is missing."""
    if lib is None:
        return None
    cg = next((g for g in lib.sub("cell") if g.name == cell), None)
    if cg is None:
        return None
    d = CornerData()
    if "area" in cg.attrs:
        d.area = float(cg.attrs["area"])
    if "cell_leakage_power" in cg.attrs:
        d.leakage = float(cg.attrs["cell_leakage_power"])
    for pin in cg.sub("pin"):
        if pin.attrs.get("direction") == "input" and "capacitance" in pin.attrs:
            d.caps[pin.name] = float(pin.attrs["capacitance"])
        if "function" in pin.attrs:
            d.functions[pin.name] = pin.attrs["function"]
        for tg in pin.sub("timing"):
            cr, cf = tg.first("cell_rise"), tg.first("cell_fall")
            if cr is None or cf is None:
                continue
            r, slew, load = _mid(cr)
            f, _, _ = _mid(cf)
            d.delays.append((tg.attrs.get("related_pin", "?"), pin.name, tg.attrs.get("when", ""),
                             r, f, slew, load))
        for pg in pin.sub("internal_power"):
            rp, fp = pg.first("rise_power"), pg.first("fall_power")
            r = _mid(rp)[0] if rp else None
            f = _mid(fp)[0] if fp else None
            d.energies.append((pg.attrs.get("related_pin", "?"), pin.name, pg.attrs.get("when", ""), r, f))
    return d


# ---------------------------------------------------------------------------
# truth table from the CDL

@dataclass
class Truth:
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    rows: list[tuple[tuple[int, ...], tuple[str, ...]]]   # inputs, output levels ('0','1w',...)
    n_transistors: int
    functions: dict[str, str]


def truth(cdl_path: Path, name: str, in_pins, out_pins) -> Truth:
    """Switch-level truth table of the CDL; pins in CDL port order."""
    sub = cdlmod.read_cell(cdl_path, name)
    sig = sub.signal_pins
    ins = tuple(p for p in sig if p in set(in_pins))
    outs = tuple(p for p in sig if p in set(out_pins))
    rows = []
    if outs and len(ins) <= MAX_TRUTH_INPUTS:
        rows = [(tuple(r.inputs), tuple(r.outputs)) for r in switch.truth_table(sub, ins, outs)]
    funcs = {}
    for k, o in enumerate(outs):
        if not rows or any(v[k] not in switch.LOGIC for _, v in rows):
            continue
        funcs[o] = minimal_sop(ins, sorted(i for i, v in rows if switch.LOGIC[v[k]]))
    return Truth(ins, outs, rows, len(sub.transistors), funcs)


# ---------------------------------------------------------------------------
# layout picture

def _lyp() -> Path | None:
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    base = Path(root) / "sky130A" / "libs.tech" / "klayout"
    for p in (base / "tech" / "sky130A.lyp", base / "sky130A.lyp"):
        if p.is_file():
            return p
    found = sorted(base.rglob("*.lyp")) if base.is_dir() else []
    return found[0] if found else None


def _png_size(cell) -> tuple[int, int]:
    """Fixed width; height follows the cell's aspect (nwell overhang included),
    clamped so that narrow cells (fill, tap) sit in white space instead of
    making a tall picture.  The renderers keep the aspect ratio."""
    xs = [r.x0 for r in cell.shapes] + [0]
    xe = [r.x1 for r in cell.shapes] + [cell.width]
    ys = [r.y0 for r in cell.shapes] + [0]
    ye = [r.y1 for r in cell.shapes] + [cell.height]
    w, h = max(xe) - min(xs), max(ye) - min(ys)
    return PNG_WIDTH, min(PNG_MAX_HEIGHT, max(PNG_MIN_HEIGHT, round(PNG_WIDTH * h / w)))


def render_klayout(gds: Path, png: Path, size: tuple[int, int], lyp: Path) -> None:
    import klayout.db as kdb
    import klayout.lay as klay
    v = klay.LayoutView()
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    v.set_config("text-visible", "true")
    v.set_config("default-text-size", "0.15")
    v.load_layout(str(gds), True)
    v.load_layer_props(str(lyp))
    v.max_hier()
    v.zoom_fit()
    v.save_image_with_options(str(png), size[0], size[1], 0, 0, 0, kdb.DBox(), False)


_COLOURS = {  # layer -> (face colour, alpha, z order), drawing order bottom to top
    "nwell": ("#c8e6c9", 0.5, 1), "pwell.pin": ("#ffffff", 0.0, 1),
    "diff": ("#4caf50", 0.55, 2), "tap": ("#2e7d32", 0.55, 2),
    "nsdm": ("#90caf9", 0.15, 2), "psdm": ("#ffcc80", 0.15, 2), "hvtp": ("#ce93d8", 0.12, 2),
    "npc": ("#fff59d", 0.2, 2), "poly": ("#e53935", 0.6, 3), "licon1": ("#212121", 0.8, 4),
    "li1": ("#8d6e63", 0.45, 5), "mcon": ("#000000", 0.8, 6), "met1": ("#3949ab", 0.4, 7),
    "via": ("#000000", 0.8, 8), "met2": ("#00897b", 0.35, 9),
}


def render_matplotlib(cell, png: Path, size: tuple[int, int]) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle
    dpi = 100
    fig = plt.figure(figsize=(size[0] / dpi, size[1] / dpi), dpi=dpi)
    ax = fig.add_axes([0, 0, 1, 1])
    for r in sorted(cell.shapes, key=lambda r: (_COLOURS.get(r.layer, ("", 0, 0))[2], r)):
        col = _COLOURS.get(r.layer)
        if col is None or col[1] == 0:
            continue
        ax.add_patch(Rectangle((r.x0, r.y0), r.w, r.h, facecolor=col[0], alpha=col[1],
                               edgecolor=col[0], linewidth=0.4, zorder=col[2]))
    ax.add_patch(Rectangle((0, 0), cell.width, cell.height, fill=False, edgecolor="#e91e63",
                           linewidth=1.0, zorder=20))
    for p in cell.pins:
        ax.text(p.x, p.y, p.name, fontsize=7, ha="center", va="center", zorder=21)
    xs = [r.x0 for r in cell.shapes] + [0]
    xe = [r.x1 for r in cell.shapes] + [cell.width]
    ys = [r.y0 for r in cell.shapes] + [0]
    ye = [r.y1 for r in cell.shapes] + [cell.height]
    ax.set_xlim(min(xs), max(xe))
    ax.set_ylim(min(ys), max(ye))
    ax.set_aspect("equal", adjustable="datalim")
    ax.set_axis_off()
    fig.savefig(png, dpi=dpi, metadata={"Software": None})
    plt.close(fig)


def render(cell, png: Path) -> str:
    """Write the layout PNG; returns how it was drawn."""
    size = _png_size(cell)
    lyp = _lyp()
    png.parent.mkdir(parents=True, exist_ok=True)
    try:
        import klayout.lay  # noqa: F401
        have_kl = lyp is not None
    except ImportError:
        have_kl = False
    if have_kl:
        with tempfile.TemporaryDirectory() as td:
            gds = Path(td) / f"{cell.name}.gds"
            write_cell_gds(cell, gds)
            render_klayout(gds, png, size, lyp)
        return "KLayout, kit layer properties sky130A.lyp"
    render_matplotlib(cell, png, size)
    return "matplotlib (no KLayout Python module or kit layer properties)"


# ---------------------------------------------------------------------------
# reports that may mention the cell

def _report_row(path: Path, cell: str) -> dict[str, str] | None:
    if not path.is_file():
        return None
    hdr = None
    for line in path.read_text().splitlines():
        if not line.startswith("|"):
            hdr = None if not line.strip() else hdr
            continue
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if hdr is None:
            hdr = cols
            continue
        if cols and cols[0] == cell and len(cols) == len(hdr):
            return dict(zip(hdr[1:], cols[1:]))
    return None


# ---------------------------------------------------------------------------
# the datasheet

def _cell_text(s: str) -> str:
    """Text safe inside a Markdown table cell (GFM: escape the pipe)."""
    return s.replace("|", "\\|")


def _n(x, fmt="{:.4g}") -> str:
    return "-" if x is None else fmt.format(x)


@dataclass
class Sheet:
    name: str
    sites: float
    width_um: float
    height_um: float
    area_um2: float
    transistors: int
    tt_delay: float | None
    function: str
    text: str


def datasheet(src: Path, t, libs: dict, out: Path, reports: Path | None = None) -> Sheet:
    """Build one cell from src, write out/NAME.md and out/NAME.png."""
    cell = load_cell(src, t)
    name = cell.name
    cdl_path = src.with_suffix(".cdl")
    sig = [p for p in cell.pins if p.use == "SIGNAL"]
    ins = [p.name for p in sig if p.direction == "INPUT"]
    outs = [p.name for p in sig if p.direction == "OUTPUT"]
    tr = truth(cdl_path, name, ins, outs)
    data = {k: corner_data(lib, name) for k, lib in libs.items()}

    sites = cell.width / t.site
    w_um, h_um = cell.width / 1000, cell.height / 1000
    area = round(w_um * h_um, 6)
    render_how = render(cell, out / f"{name}.png")

    tt = data.get("tt")
    funcs = {}
    for o in tr.outputs:
        if tt is not None and o in tt.functions:
            funcs[o] = (tt.functions[o], "Liberty")
        elif o in tr.functions:
            funcs[o] = (tr.functions[o], "switch-level CDL")
    func_text = ", ".join(f"{o} = {f}" for o, (f, _) in funcs.items()) or "none (no logic output)"

    L = [f"# {name}", ""]
    L += [f"Class `{cell.cls}`. {len(ins)} input(s), {len(outs)} output(s).", ""]
    L += [f"![{name} layout]({name}.png)", "",
          f"Layout from the built GDS, drawn with {render_how}.", ""]

    L += ["## Function", ""]
    if funcs:
        L += ["| output | function | from |", "|---|---|---|"]
        L += [f"| {o} | `{_cell_text(f)}` | {how} |" for o, (f, how) in funcs.items()]
    else:
        L.append("No logic output.")
    L.append("")

    L += ["## Truth table", ""]
    if tr.rows:
        L += ["Switch-level evaluation of the CDL (`pavelint.arith.switch`); `1w`/`0w` is a "
              "level passed through the weak device type (nfet for 1, pfet for 0).", ""]
        L += ["| " + " | ".join(tr.inputs + tr.outputs) + " |",
              "|" + "---|" * (len(tr.inputs) + len(tr.outputs))]
        for i, o in tr.rows:
            L.append("| " + " | ".join([str(x) for x in i] + list(o)) + " |")
    elif tr.outputs:
        L.append(f"Not enumerated ({len(tr.inputs)} inputs).")
    else:
        L.append("No signal output.")
    L.append("")

    L += ["## Physical", "",
          "| quantity | value |", "|---|---|",
          f"| width | {w_um:.3f} um ({sites:g} sites of {t.site / 1000:.2f} um) |",
          f"| height | {h_um:.2f} um |",
          f"| area | {area:.4f} um2 |",
          f"| transistors | {tr.n_transistors} |", ""]

    L += ["## Pins", ""]
    hdr = "| pin | direction | use | layer | " + " | ".join(f"C {k} (fF)" for k in libs) + " |"
    L += [hdr, "|---|---|---|---|" + "---|" * len(libs)]
    for p in cell.pins:
        caps = []
        for k in libs:
            d = data[k]
            if p.direction != "INPUT" or p.use != "SIGNAL":
                caps.append("-")
            elif d is None:
                caps.append("not characterised")
            else:
                c = d.caps.get(p.name)
                caps.append("-" if c is None else f"{c * 1000:.3f}")
        L.append(f"| {p.name} | {p.direction.lower()} | {p.use.lower()} | {p.layer} | " + " | ".join(caps) + " |")
    L.append("")

    L += ["## Timing and power", ""]
    for k, fname, label in CORNERS:
        if k not in libs:
            continue
        d = data[k]
        L.append(f"### {label} (`lib/{fname}`)")
        L.append("")
        if d is None:
            L += ["not characterised", ""]
            continue
        L.append(f"Leakage (cell_leakage_power): {_n(d.leakage)} nW.")
        L.append("")
        if not d.delays:
            L += ["No timing arcs.", ""]
            continue
        wd = d.worst_delay
        L.append(f"Worst delay at the mid table point: {max(wd[3], wd[4]):.4g} ns "
                 f"({wd[0]} -> {wd[1]}{', when ' + wd[2] if wd[2] else ''}).")
        L.append("")
        L += ["| arc | when | slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) |",
              "|---|---|---|---|---|---|"]
        for a, o, when, r, f, slew, load in d.delays:
            L.append(f"| {a} -> {o} | {when or '-'} | {_n(slew)} | {_n(load)} | {r:.4g} | {f:.4g} |")
        L.append("")
        if d.energies:
            L += ["Internal switching energy per output edge at the mid point (pJ):", "",
                  "| arc | when | rise | fall |", "|---|---|---|---|"]
            for a, o, when, r, f in d.energies:
                L.append(f"| {a} -> {o} | {when or '-'} | {_n(r)} | {_n(f)} |")
            L.append("")

    if reports is not None:
        rows = []
        so = _report_row(reports / "signoff.md", name)
        if so:
            rows += [f"| {k} | {v} |" for k, v in so.items()]
        ck = _report_row(reports / "check_summary.md", name)
        if ck:
            fails = [f"{k}: {v}" for k, v in ck.items() if v != "PASS"]
            rows.append(f"| pavelint check | {'all PASS' if not fails else ', '.join(fails)} |")
        L += ["## Verification", ""]
        if rows:
            L += ["From `reports/signoff.md` and `reports/check_summary.md`.", "",
                  "| check | result |", "|---|---|"] + rows
        else:
            L.append("Not in the sign-off or check reports yet.")
        L.append("")

    text = "\n".join(L).rstrip("\n") + "\n"
    (out / f"{name}.md").write_text(text)
    td = tt.worst_delay if tt is not None else None
    return Sheet(name, sites, w_um, h_um, area, tr.n_transistors,
                 None if td is None else max(td[3], td[4]), func_text, text)


def index(sheets: list[Sheet], errors: list[str], libs: dict) -> str:
    L = ["# pv_ cell datasheets", "",
         "Generated by `python3 -m pavelint.views.datasheet`. tt delay: worst cell_rise/cell_fall "
         "at the mid table point of `lib/pv_tt_025C_1v80.lib`.", "",
         "| cell | sites | um2 | transistors | tt delay (ns) | function |",
         "|---|---|---|---|---|---|"]
    for s in sheets:
        if s.tt_delay is not None:
            dl = f"{s.tt_delay:.4g}"
        elif corner_data(libs.get("tt"), s.name) is not None:
            dl = "no arcs"
        else:
            dl = "not characterised"
        L.append(f"| [{s.name}]({s.name}.md) | {s.sites:g} | {s.area_um2:.4f} | {s.transistors} | "
                 f"{dl} | {_cell_text(s.function)} |")
    if errors:
        L += ["", "## Cells that did not build", ""] + [f"- {e}" for e in errors]
    return "\n".join(L) + "\n"


def load_libs(libdir: Path) -> dict:
    libs = {}
    for k, fname, _ in CORNERS:
        p = libdir / fname
        libs[k] = read_liberty(p) if p.is_file() else None   # None: "not characterised"
    return libs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m pavelint.views.datasheet")
    ap.add_argument("--cells", default=str(ROOT / "cells"))
    ap.add_argument("--lib", default=str(ROOT / "lib"))
    ap.add_argument("--reports", default=str(ROOT / "reports"))
    ap.add_argument("--out", default=str(ROOT / "reports" / "datasheets"))
    ap.add_argument("names", nargs="*", help="cells to do (default: all)")
    a = ap.parse_args(argv)
    t0 = time.perf_counter()
    celldir, out = Path(a.cells), Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    t = templatemod.load(celldir / "template.toml")
    libs = load_libs(Path(a.lib))
    sheets, errors = [], []
    for src in cell_sources(celldir):
        if a.names and src.stem not in a.names:
            continue
        try:
            sheets.append(datasheet(src, t, libs, out, Path(a.reports)))
        except (BuildError, cdlmod.CdlError) as e:
            msg = str(e).replace(f"{ROOT}/", "")
            errors.append(msg)
            print(f"error: {msg}", file=sys.stderr)
        except Exception as e:  # one broken cell must not stop the others
            msg = f"{src.stem}: {type(e).__name__}: {e}".replace(f"{ROOT}/", "").splitlines()[0]
            errors.append(msg)
            print(f"error: {msg}", file=sys.stderr)
    if not a.names:
        (out / "README.md").write_text(index(sheets, errors, libs))
    print(f"{len(sheets)} datasheets in {out}, {len(errors)} cell(s) skipped, "
          f"{time.perf_counter() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

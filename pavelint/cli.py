"""pavelint command line. Subcommands are argparse subparsers; add more
(signoff, char, ...) by writing a _cmd_NAME(args) and registering it in
_parser().

  pavelint check [CELLDIR] [--build DIR] [--template FILE] [--gds-dir DIR --lef FILE]

Exit codes: 0 all clean; 1 a violation or a cell that did not build/read;
2 bad input that stops the run (template, LEF, usage).
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIB_LEF = "pv.lef"


class _Usage(Exception):
    pass


class _Parser(argparse.ArgumentParser):
    def error(self, message):  # one line, exit 2, no usage dump on stderr noise
        raise _Usage(f"{self.prog}: {message}")


def _is_repo_cells(celldir: Path) -> bool:
    try:
        return celldir.resolve() == (ROOT / "cells").resolve()
    except OSError:
        return False


def _report_text(cell: str, build_error: str | None, vs: list, checks: list[str]) -> str:
    lines = [f"cell {cell}"]
    unread = [v for v in vs if v.check not in checks]
    if build_error:
        lines.append(f"build FAIL {build_error}")
    elif unread:
        lines.append("read FAIL")
    else:
        for c in checks:
            lines.append(f"{c} {'FAIL' if any(v.check == c for v in vs) else 'PASS'}")
    if vs:
        lines.append("violations (coordinates in um):")
        lines += [v.line() for v in vs]
    return "\n".join(lines) + "\n"


def _summary_md(rows: dict, checks: list[str], wall: float, source: str) -> str:
    """rows: cell -> (build_error or None, violations)."""
    out = ["# pavelint check summary", "",
           f"Cells: `{source}`. Each entry is PASS or the number of violations.", "",
           "| cell | " + " | ".join(checks) + " |",
           "|---|" + "---|" * len(checks)]
    bad = 0
    for cell, (err, vs) in sorted(rows.items()):
        if err:
            cols = ["build error"] * len(checks)
        else:
            cols = []
            for c in checks:
                n = sum(1 for v in vs if v.check == c)
                cols.append("PASS" if n == 0 else f"FAIL ({n})")
            if any(v.check not in checks for v in vs):
                cols = ["read error"] * len(checks)
        if err or vs:
            bad += 1
        out.append(f"| {cell} | " + " | ".join(cols) + " |")
    out += ["", f"{len(rows)} cells, {len(rows) - bad} clean, {bad} failing.",
            f"Wall time: {wall:.2f} s.", ""]
    return "\n".join(out)


def _write(path: Path, text: str) -> None:
    from .build import atomic_write
    atomic_write(path, lambda p: Path(p).write_text(text))


def _cmd_check(args) -> int:
    from .build import BuildError, atomic_write, cell_sources, load_cell, write_cell_gds
    from .views.mag import write_mag
    from .checks import CHECK_NAMES, run_library
    from .template import TemplateError, load
    from .views.lef import library_lef
    from .views.readers import ReadError

    t0 = time.monotonic()
    celldir = Path(args.celldir)
    build = Path(args.build)
    tpath = Path(args.template) if args.template else celldir / "template.toml"
    if (args.gds_dir is None) != (args.lef is None):
        raise _Usage("pavelint check: --gds-dir and --lef go together")
    try:
        t = load(tpath)
    except TemplateError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    errors: dict[str, str] = {}
    if args.gds_dir is None:
        if not celldir.is_dir():
            print(f"error: {celldir}: cell directory not found", file=sys.stderr)
            return 2
        gds_dir = build / "gds"
        cells = []
        for src in cell_sources(celldir):
            try:
                c = load_cell(src, t)
            except BuildError as e:
                errors[src.stem] = str(e)
                print(f"error: {e}", file=sys.stderr)
                stale = gds_dir / f"{src.stem}.gds"
                if stale.exists():
                    stale.unlink()       # never check a previous run's GDS
                continue
            try:
                write_cell_gds(c, gds_dir / f"{c.name}.gds")
                atomic_write(build / "mag" / f"{c.name}.mag", lambda p, c=c: write_mag(c, p))
            except Exception as e:   # e.g. unwritable build dir: still one line
                errors[c.name] = f"{gds_dir / (c.name + '.gds')}: cannot write GDS ({e})"
                print(f"error: {errors[c.name]}", file=sys.stderr)
                continue
            cells.append(c)
        lef_path = (ROOT / "lib" / LIB_LEF) if _is_repo_cells(celldir) else build / "lef" / LIB_LEF
        _write(lef_path, library_lef(cells, t))
        names = [c.name for c in cells]
        source = str(celldir)
    else:
        gds_dir, lef_path, names = Path(args.gds_dir), Path(args.lef), None
        if not gds_dir.is_dir():
            print(f"error: {gds_dir}: GDS directory not found", file=sys.stderr)
            return 2
        source = f"{gds_dir} + {lef_path}"
    try:
        res = run_library(gds_dir, lef_path, t, names)
    except ReadError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    wall = time.monotonic() - t0
    rows = {n: (None, vs) for n, vs in res.items()}
    for n, e in errors.items():
        rows[n] = (e, [])
    for n, (err, vs) in sorted(rows.items()):
        _write(build / "reports" / f"{n}.txt", _report_text(n, err, vs, CHECK_NAMES))
    summary = _summary_md(rows, CHECK_NAMES, wall, source)
    _write(build / "reports" / "check_summary.md", summary)
    if args.gds_dir is None and _is_repo_cells(celldir):
        _write(ROOT / "reports" / "check_summary.md", summary)
    nviol = sum(len(vs) for _, vs in rows.values())
    for n, (err, vs) in sorted(rows.items()):
        if vs:
            print(f"{n}: FAIL {len(vs)} violation(s), see {build / 'reports' / (n + '.txt')}")
            for v in vs[:args.show]:
                print(f"  {v.line()}")
            if len(vs) > args.show:
                print(f"  ... {len(vs) - args.show} more")
    print(f"pavelint check: {len(rows)} cells, {len(errors)} build error(s), {nviol} violation(s), "
          f"{wall:.2f} s; reports in {build / 'reports'}")
    return 1 if errors or nviol else 0


def _cmd_signoff(args) -> int:
    from .signoff import SignoffError
    from .signoff import run as so
    from .template import TemplateError, load

    celldir, build = Path(args.celldir), Path(args.build)
    try:
        t = load(Path(args.template) if args.template else celldir / "template.toml")
        recs, arrays = so.run(celldir, build, t, jobs=args.jobs, only=args.cells or None)
    except (TemplateError, SignoffError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    text = so.report(recs, arrays, t)
    orig = None
    if not args.no_originality:
        from .signoff import originality
        gds = [build / "gds" / f"{n}.gds" for n in sorted(recs) if (build / "gds" / f"{n}.gds").exists()]
        try:
            orig = originality.compare(gds)
        except (FileNotFoundError, OSError) as e:
            print(f"error: originality check: {e}", file=sys.stderr)
            return 2
        text += "\n" + originality.report(orig).replace("# ", "## ", 1)
    _write(build / "reports" / "signoff.md", text)     # the report this run names, always
    if _is_repo_cells(celldir) and not args.cells:
        _write(ROOT / "reports" / "signoff.md", text)
    for r in sorted(recs.values(), key=lambda r: r.cell):
        print(f"{r.cell}: magic {r.magic_drc} klayout {r.klayout_drc} lvs {r.lvs}")
    clean = so.all_clean(recs, arrays) and not (orig and orig.equal)
    print(f"pavelint signoff: {'CLEAN' if clean else 'FAIL'}; abutment array magic "
          f"{arrays[('magic', 'abut')].count} klayout {arrays[('klayout', 'abut')].count}; "
          f"{arrays['wall_s']:.1f} s; report {build / 'reports' / 'signoff.md'}")
    return 0 if clean else 1


def _parser() -> argparse.ArgumentParser:
    p = _Parser(prog="pavelint", description="QA kit for the pv_ SKY130 standard-cell library")
    sub = p.add_subparsers(dest="cmd", metavar="COMMAND", parser_class=_Parser)
    c = sub.add_parser("check", help="build the cells and run the library checks")
    c.add_argument("celldir", nargs="?", default="cells", help="cell sources (default: cells)")
    c.add_argument("--build", default="build", help="build directory (default: build)")
    c.add_argument("--template", help="template (default: CELLDIR/template.toml)")
    c.add_argument("--gds-dir", help="check these built GDS files instead of building (with --lef)")
    c.add_argument("--lef", help="library LEF for --gds-dir")
    c.add_argument("--show", type=int, default=5, help="violations printed per failing cell")
    c.set_defaults(func=_cmd_check)
    s = sub.add_parser("signoff", help="Magic/KLayout DRC on taps|cell|taps and the abutment array, netgen LVS")
    s.add_argument("celldir", nargs="?", default="cells")
    s.add_argument("--build", default="build")
    s.add_argument("--template")
    s.add_argument("--jobs", type=int, default=0, help="parallel tool runs (default: cores)")
    s.add_argument("--cells", nargs="*", help="only these cells (with the tap cell)")
    s.add_argument("--no-originality", action="store_true", help="skip the XOR against the kit's cells")
    s.set_defaults(func=_cmd_signoff)
    return p


def main(argv=None) -> int:
    p = _parser()
    try:
        args = p.parse_args(argv)
        if not getattr(args, "func", None):
            p.print_help()
            return 2
        return args.func(args)
    except _Usage as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return 130
    except OSError as e:   # unreadable/unwritable paths: one line, no traceback
        print(f"error: {e.filename or ''}: {e.strerror or e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

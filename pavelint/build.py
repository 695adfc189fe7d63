"""Build views from cell sources: cells/NAME.py (build(t) -> Cell) + NAME.cdl.

Errors in one source become a one-line BuildError naming the file; the
caller carries on with the other cells. Outputs are written to a temporary
name and renamed, so a failed build never leaves a file that looks valid.
"""
from __future__ import annotations

import importlib.util
import os
import sys
from pathlib import Path

from .geom import Cell, GeomError, write_gds
from .template import Template


class BuildError(Exception):
    pass


def cell_sources(celldir: Path) -> list[Path]:
    return sorted(p for p in Path(celldir).glob("*.py") if not p.name.startswith("_"))


def load_cell(src: Path, t: Template) -> Cell:
    """Import a cell source and run its build(t); any failure -> BuildError(src: why)."""
    name = src.stem
    cdl = src.with_suffix(".cdl")
    if not cdl.exists():
        raise BuildError(f"{cdl}: missing CDL netlist for cell {name}")
    root = str(Path(__file__).resolve().parent.parent)
    if root not in sys.path:
        sys.path.insert(0, root)
    try:
        spec = importlib.util.spec_from_file_location(f"_pv_cell_{name}", src)
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        if not hasattr(mod, "build"):
            raise BuildError(f"{src}: no build(t) function")
        cell = mod.build(t)
    except BuildError:
        raise
    except GeomError as e:
        raise BuildError(f"{src}: {e}") from None
    except SyntaxError as e:
        raise BuildError(f"{src}:{e.lineno}: syntax error: {e.msg}") from None
    except Exception as e:  # a broken layout source must not stop the library build
        raise BuildError(f"{src}: {type(e).__name__}: {e}") from None
    if not isinstance(cell, Cell):
        raise BuildError(f"{src}: build(t) returned {type(cell).__name__}, not a Cell")
    if cell.name != name:
        raise BuildError(f"{src}: cell is named '{cell.name}', file says '{name}'")
    return cell


def atomic_write(path: Path, writer) -> None:
    """writer(tmp_path) writes the file; it is renamed into place only on success."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp{os.getpid()}")
    try:
        writer(tmp)
        os.replace(tmp, path)
    finally:
        if tmp.exists():
            tmp.unlink()


def write_cell_gds(cell: Cell, path: Path) -> None:
    atomic_write(path, lambda p: write_gds([cell], str(p)))

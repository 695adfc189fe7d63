"""netgen LVS with the kit setup ``sky130A_setup.tcl``.

Trap (toolchain notes section 5): a wrong W/L still prints
"Final result: Circuits match uniquely." followed by "Property errors were
found." -- so ``LvsResult.ok`` also requires no property errors and matching pins.

netgen picks the reader from the file extension and refuses ``.cdl``
("don't know type of file"), so the schematic is always copied/concatenated
into ``workdir/<top>.sch.spice`` first (netgen's SPICE reader reads CDL).
"""
from __future__ import annotations

import os
import re
from pathlib import Path
from typing import Sequence, Union

from . import LvsResult, SignoffError, _clear, _tcl_quote, _input, _run, _tool, _workdir, pdk_file

SETUP = "libs.tech/netgen/sky130A_setup.tcl"

PathLike = Union[str, os.PathLike]


def _concat(sources: Sequence[Path], dest: Path) -> Path:
    tmp = dest.with_name(dest.name + ".tmp")
    with open(tmp, "w") as out:
        for src in sources:
            text = src.read_text(errors="replace")
            out.write(f"* ---- {src}\n{text}")
            if not text.endswith("\n"):
                out.write("\n")
    os.replace(tmp, dest)
    return dest


def parse_report(text: str, path: Path) -> tuple[bool, bool, bool]:
    """-> (match, property_errors, pins_match) from a netgen LVS report."""
    finals = re.findall(r"^Final result:\s*(.*)$", text, re.MULTILINE)
    if not finals:
        raise SignoffError(f"netgen report {path} has no 'Final result' line")
    final = finals[-1]
    match = "Circuits match uniquely" in final
    property_errors = "Property errors" in text or "with property errors" in text
    pins_match = not (
        "failed pin matching" in text or "**Mismatch**" in text
    )
    return match, property_errors, pins_match


def lvs(
    layout_spice: PathLike,
    schematic_cdl: Union[PathLike, Sequence[PathLike]],
    top: str,
    workdir: PathLike,
    *,
    schematic_top: str | None = None,
    timeout: float = 600,
) -> LvsResult:
    """Compare ``.subckt top`` of *layout_spice* with the schematic.

    *schematic_cdl* is one file or a list of files (e.g. cell CDLs plus a
    hierarchical top); they are concatenated into ``workdir/<top>.sch.spice``.
    Report: ``workdir/<top>.lvs.out``."""
    layout = _input(layout_spice, "layout netlist")
    if isinstance(schematic_cdl, (str, os.PathLike)):
        sch_list = [schematic_cdl]
    else:
        sch_list = list(schematic_cdl)
    if not sch_list:
        raise SignoffError("netgen LVS: no schematic file given")
    sources = [_input(s, "schematic") for s in sch_list]
    workdir = _workdir(workdir)
    exe = _tool("netgen")
    setup = pdk_file(SETUP)

    sch = workdir / f"{top}.sch.spice"
    if sch.resolve() == layout:
        raise SignoffError(f"schematic copy {sch} would overwrite the layout netlist")
    _concat(sources, sch)
    tmp = workdir / f"{top}.lvs.out.tmp"
    final = workdir / f"{top}.lvs.out"
    log = workdir / f"{top}.netgen.log"
    _clear(tmp, final)
    cmd = [
        exe, "-batch", "lvs",
        f"{_tcl_quote(layout)} {_tcl_quote(top)}",
        f"{_tcl_quote(sch)} {_tcl_quote(schematic_top or top)}",
        str(setup), str(tmp),
    ]
    rc, logtext, wall = _run(cmd, workdir, log, timeout)
    if not tmp.is_file():
        last = next((ln for ln in reversed(logtext.splitlines()) if ln.strip()), f"exit code {rc}")
        raise SignoffError(f"netgen wrote no report for {layout}: {last.strip()} (log {log})")
    text = tmp.read_text(errors="replace")
    if "Cannot compare" in logtext:
        raise SignoffError(f"netgen could not compare {layout} with {sch}, log {log}")
    match, prop, pins = parse_report(text, tmp)
    os.replace(tmp, final)
    return LvsResult(match, prop, text, pins, final, log, wall)

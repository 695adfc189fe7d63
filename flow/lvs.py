"""netgen LVS of a routed block: Magic-extracted SPICE against the block's
Verilog netlist (OpenROAD ``write_verilog -include_pwr_gnd``, tap/fill cells
removed) plus the cells' hand-written CDLs.

The schematic side is one netgen circuit file: the CDLs are read with
``readnet spice`` and the Verilog is read into the same file index with
``readnet verilog`` (toolchain notes section 5). The report is parsed by
:func:`pavelint.signoff.netgen.parse_report`, so a match with property errors
or mismatched pins is a failure.
"""
from __future__ import annotations

import os
from pathlib import Path
from typing import Sequence

from pavelint.signoff import LvsResult, SignoffError, _clear, _input, _run, _tcl_quote, _tool, _workdir, pdk_file
from pavelint.signoff.netgen import SETUP, _concat, parse_report


def lvs_verilog(layout_spice, verilog, cell_cdls: Sequence, top: str, workdir, timeout: float = 600) -> LvsResult:
    layout = _input(layout_spice, "layout netlist")
    verilog = _input(verilog, "Verilog netlist")
    cdls = [_input(c, "cell CDL") for c in cell_cdls]
    if not cdls:
        raise SignoffError("block LVS: no cell CDL given")
    workdir = _workdir(workdir)
    exe = _tool("netgen")
    setup = pdk_file(SETUP)
    cells = _concat(cdls, workdir / f"{top}.cells.spice")  # netgen refuses the .cdl extension
    out_tmp = workdir / f"{top}.lvs.out.tmp"
    out = workdir / f"{top}.lvs.out"
    log = workdir / f"{top}.netgen.log"
    script = workdir / f"{top}.netgen.tcl"
    _clear(out_tmp, out)
    script.write_text(
        f"set lay [readnet spice {_tcl_quote(layout)}]\n"
        f"set sch [readnet spice {_tcl_quote(cells)}]\n"
        f"readnet verilog {_tcl_quote(verilog)} $sch\n"
        f"lvs [list $lay {_tcl_quote(top)}] [list $sch {_tcl_quote(top)}] "
        f"{_tcl_quote(setup)} {_tcl_quote(out_tmp)}\n"
        "quit\n"
    )
    rc, logtext, wall = _run([exe, "-batch", "source", str(script)], workdir, log, timeout)
    if not out_tmp.is_file():
        raise SignoffError(f"netgen wrote no report for {top} (rc {rc}), log {log}")
    if "Cannot compare" in logtext:
        raise SignoffError(f"netgen could not compare {top}, log {log}")
    text = out_tmp.read_text(errors="replace")
    match, prop, pins = parse_report(text, out_tmp)
    os.replace(out_tmp, out)
    return LvsResult(match, prop, text, pins, out, log, wall)

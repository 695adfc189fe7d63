"""Magic wrappers: full-style DRC, LVS extraction, R+C (parasitic) extraction.

All three run ``magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
script.tcl`` with cwd = *workdir*; the generated Tcl script is kept in *workdir*
next to its log.  Recipes follow /work/shared/notes/toolchain.md sections 2 and 4.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from . import (
    DrcError,
    DrcResult,
    SignoffError,
    _clear,
    _input,
    _run,
    _tcl_quote,
    _tool,
    _workdir,
    pdk_file,
)

MAGICRC = "libs.tech/magic/sky130A.magicrc"
_ERR_TAG = "PAVELINT_ERROR:"
_DONE_TAG = "PAVELINT_DONE"

# Tcl prologue shared by every script: read the GDS, check the top cell exists.
_LOAD = """\
set gds {gds}
set top {top}
gds read $gds
if {{[lsearch -exact [cellname list allcells] $top] < 0}} {{
    error "top cell '$top' not found in $gds"
}}
load $top
select top cell
"""

_WRAP = """\
if {{[catch {{
{body}
}} err]}} {{
    puts "{errtag} [string map {{"\\n" " "}} $err]"
}} else {{
    puts "{donetag}"
}}
quit -noprompt
"""


def _script(gds: Path, top: str, body: str) -> str:
    load = _LOAD.format(gds=_tcl_quote(gds), top=_tcl_quote(top))
    return _WRAP.format(body=load + body, errtag=_ERR_TAG, donetag=_DONE_TAG)


def _run_magic(script_text: str, name: str, workdir: Path, timeout: float) -> tuple[str, float, Path]:
    exe = _tool("magic")
    rc_file = pdk_file(MAGICRC)
    script = workdir / f"{name}.tcl"
    log = workdir / f"{name}.log"
    script.write_text(script_text)
    rc, text, wall = _run(
        [exe, "-dnull", "-noconsole", "-rcfile", str(rc_file), str(script)], workdir, log, timeout
    )
    for line in text.splitlines():
        if line.startswith(_ERR_TAG):
            raise SignoffError(f"magic failed ({line[len(_ERR_TAG):].strip()}), log {log}")
    if _DONE_TAG not in text:
        raise SignoffError(f"magic did not finish script {script} (rc {rc}), log {log}")
    return text, wall, log


# --------------------------------------------------------------------------
# DRC

_DRC_BODY = """\
drc style drc(full)
drc euclidean on
drc check
drc catchup
set res [drc listall why]
set fh [open {tmp} w]
puts $fh "SCALE [cif scale out]"
set n 0
foreach {{why boxes}} $res {{
    foreach b $boxes {{
        puts $fh "ERR\\t[join $b]\\t[string map {{"\\t" " " "\\n" " "}} $why]"
        incr n
    }}
}}
puts $fh "END $n"
close $fh
"""


def _parse_drc_dump(path: Path) -> list[DrcError]:
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise SignoffError(f"magic DRC dump {path} unreadable: {e}")
    if not lines or not lines[0].startswith("SCALE ") or not lines[-1].startswith("END "):
        raise SignoffError(f"magic DRC dump {path} is truncated or malformed")
    try:
        scale = float(lines[0].split()[1])  # um per internal unit (0.005 with scalegrid 1 2)
        n_expected = int(lines[-1].split()[1])
        if not 0 < scale < 1:
            raise ValueError(f"scale {scale}")
        errors = []
        for ln in lines[1:-1]:
            tag, box, why = ln.split("\t", 2)
            x0, y0, x1, y1 = (int(v) for v in box.split())
            errors.append(
                DrcError(why.strip(), tuple(round(v * scale, 6) for v in (x0, y0, x1, y1)))
            )
    except (ValueError, IndexError) as e:
        raise SignoffError(f"magic DRC dump {path} unparsable: {e}")
    if len(errors) != n_expected:
        raise SignoffError(f"magic DRC dump {path}: {len(errors)} errors, END says {n_expected}")
    return errors


def drc(gds: Path, top: str, workdir: Path, timeout: float = 600) -> DrcResult:
    """Magic DRC, style drc(full), euclidean on, on *top* of *gds*.

    Report: ``workdir/<top>.magic_drc.txt`` (one ``ERR<TAB>x0 y0 x1 y1<TAB>why`` line
    per box, internal units; SCALE line gives um per unit)."""
    gds = _input(gds, "GDS")
    workdir = _workdir(workdir)
    tmp = workdir / f"{top}.magic_drc.tmp"
    final = workdir / f"{top}.magic_drc.txt"
    _clear(tmp, final)
    body = _DRC_BODY.format(tmp=_tcl_quote(tmp))
    _, wall, log = _run_magic(_script(gds, top, body), f"{top}.magic_drc", workdir, timeout)
    if not tmp.is_file():
        raise SignoffError(f"magic DRC wrote no result {tmp}, log {log}")
    errors = _parse_drc_dump(tmp)
    os.replace(tmp, final)
    return DrcResult("magic", top, errors, log, wall, final)


# --------------------------------------------------------------------------
# extraction

_SUBCKT_RE = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)


def subckt_ports(netlist: Path, name: str) -> list[str]:
    """Port names of ``.subckt name`` in *netlist* (handles ``+`` continuation lines)."""
    text = Path(netlist).read_text(errors="replace")
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        m = re.match(r"^\s*\.subckt\s+(\S+)(.*)$", ln, re.IGNORECASE)
        if m and m.group(1) == name:
            words = m.group(2).split()
            j = i + 1
            while j < len(lines) and lines[j].lstrip().startswith("+"):
                words += lines[j].lstrip()[1:].split()
                j += 1
            return [w for w in words if "=" not in w]
    raise SignoffError(f"netlist {netlist} has no .subckt {name}")


def _finish_netlist(tmp: Path, final: Path, top: str, log: Path) -> Path:
    if not tmp.is_file() or tmp.stat().st_size == 0:
        raise SignoffError(f"magic wrote no netlist {tmp}, log {log}")
    names = [m.group(1) for m in _SUBCKT_RE.finditer(tmp.read_text(errors="replace"))]
    if top not in names:
        raise SignoffError(f"netlist {tmp} has no .subckt {top} (found {names}), log {log}")
    os.replace(tmp, final)
    return final


_LVS_BODY = """\
extract do local
extract all
ext2spice lvs
ext2spice -o {tmp}
"""


def extract_lvs(gds: Path, top: str, workdir: Path, timeout: float = 600) -> Path:
    """Hierarchical extraction for LVS -> ``workdir/<top>.lvs.spice``."""
    gds = _input(gds, "GDS")
    workdir = _workdir(workdir)
    tmp = workdir / f"{top}.lvs.spice.tmp"
    final = workdir / f"{top}.lvs.spice"
    _clear(tmp, final)
    _, _, log = _run_magic(
        _script(gds, top, _LVS_BODY.format(tmp=_tcl_quote(tmp))), f"{top}.magic_ext_lvs", workdir, timeout
    )
    return _finish_netlist(tmp, final, top, log)


# The flattened copy gets a temporary name, then the original top is deleted and
# the copy renamed back, so the .subckt carries the top's own name and ports.
_FLAT = """\
set flat "${{top}}__pvflat"
flatten $flat
load $flat
cellname delete $top
cellname rename $flat $top
load $top
select top cell
"""

_PEX_BODY = _FLAT + """\
{ignore}extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 1
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {tmp}
"""

# Plain (no R) flat extraction; only its .ext is read, by _alias_ports.
_ALIAS_BODY = _FLAT + """\
extract no resistance
extract all
"""

_EXT_NAME_RE = re.compile(r'^(node|substrate|equiv)\s+"([^"]*)"(?:\s+"([^"]*)")?', re.MULTILINE)


def _alias_ports(gds: Path, top: str, workdir: Path, timeout: float) -> list[str]:
    """Names that the flat .ext of *top* lists only in ``equiv`` lines, not as a
    ``node``/``substrate`` of their own: ports shorted to another port's net.

    Why: in a well tap VPWR-ntap-nwell is one net with VPB and VGND-ptap-substrate
    one with VNB, so the .ext has ``node "VPB"`` + ``equiv "VPB" "VPWR"`` (and
    ``substrate "VNB"`` + ``equiv "VNB" "VGND"``).  Magic 8.3's resistance
    extraction (``extract all`` under ``extract do resistance``, and
    ``extresist all``) makes a node record for the alias port VPWR/VGND from its
    ``port`` line with no location of its own, and segfaults on it
    (ResExtractNet -> DBTreeCopyConnect -> DBSrPaintArea, rc -11).  These names
    are given to ``extresist ignore``: the net itself is still R+C extracted
    under its node name, and ext2spice still writes every port.

    Run as a separate magic process so that the R+C script of a cell without
    aliases (every cell but the taps) is exactly the one it was before."""
    ext = workdir / f"{top}.ext"
    _clear(ext)
    _, _, log = _run_magic(_script(gds, top, _ALIAS_BODY.format()), f"{top}.magic_ext_alias", workdir, timeout)
    try:
        text = ext.read_text(errors="replace")
    except OSError as e:
        raise SignoffError(f"magic wrote no {ext} ({e}), log {log}")
    nodes, aliases = set(), []
    for kind, a, b in _EXT_NAME_RE.findall(text):
        if kind == "equiv":
            aliases += [n for n in (a, b) if n]
        else:
            nodes.add(a)
    return sorted({n for n in aliases if n not in nodes})


def extract_pex(gds: Path, top: str, workdir: Path, timeout: float = 600) -> Path:
    """Flat R+C extraction -> ``workdir/<top>.pex.spice`` (``.subckt <top> <ports>``).

    Order as measured in the toolchain notes: flatten; extract do resistance;
    extract all; ext2sim; extresist; ext2spice lvs *before* cthresh 0 / rthresh 0
    (``lvs`` resets them); extresist on.  Ports shorted to another port (tap
    cells) are first put on ``extresist ignore`` (see _alias_ports)."""
    gds = _input(gds, "GDS")
    workdir = _workdir(workdir)
    tmp = workdir / f"{top}.pex.spice.tmp"
    final = workdir / f"{top}.pex.spice"
    _clear(tmp, final)
    ignore = "".join(f"extresist ignore {_tcl_quote(n)}\n" for n in _alias_ports(gds, top, workdir, timeout))
    _, _, log = _run_magic(
        _script(gds, top, _PEX_BODY.format(tmp=_tcl_quote(tmp), ignore=ignore)),
        f"{top}.magic_ext_pex",
        workdir,
        timeout,
    )
    return _finish_netlist(tmp, final, top, log)

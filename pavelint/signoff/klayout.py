"""KLayout DRC with the kit's ``sky130A_mr.drc`` deck.

Every switch of that deck defaults to *false*; without feol/beol it checks almost
nothing and reports 0 (toolchain notes section 3), so they are always passed
explicitly here.
"""
from __future__ import annotations

import os
import re
import xml.etree.ElementTree as ET
from pathlib import Path

from . import DrcError, DrcResult, SignoffError, _clear, _input, _run, _tool, _workdir, pdk_file

DECK = "libs.tech/klayout/drc/sky130A_mr.drc"

_NUM = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_GEOM_KINDS = ("box", "polygon", "edge-pair", "edge", "path", "text", "label")


def _bbox(value: str):
    """Bounding box of the first geometric value (``box: (x0,y0;x1,y1)``,
    ``polygon: (...)``, ``edge-pair: (..)/(..)``, ``edge: (..)``)."""
    kind, _, rest = value.partition(":")
    if kind.strip() not in _GEOM_KINDS:
        return None
    nums = [float(v) for v in _NUM.findall(rest)]
    if len(nums) < 2 or len(nums) % 2:
        return None
    xs, ys = nums[0::2], nums[1::2]
    return (round(min(xs), 6), round(min(ys), 6), round(max(xs), 6), round(max(ys), 6))


def parse_lyrdb(path: Path) -> list[DrcError]:
    """One :class:`DrcError` per ``<item>``: category name (quotes stripped) and the
    bbox of its first box/edge/polygon value, in um."""
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as e:
        raise SignoffError(f"KLayout report {path} unparsable: {e}")
    if root.tag != "report-database":
        raise SignoffError(f"KLayout report {path} is not a report-database")
    items = root.find("items")
    if items is None:
        raise SignoffError(f"KLayout report {path} has no <items>")
    errors = []
    for it in items.findall("item"):
        cat = (it.findtext("category") or "").strip().strip("'")
        if not cat:
            raise SignoffError(f"KLayout report {path}: item without category")
        box = None
        for v in it.iter("value"):
            box = _bbox(v.text or "")
            if box is not None:
                break
        if box is None:
            raise SignoffError(f"KLayout report {path}: item '{cat}' has no geometry")
        errors.append(DrcError(cat, box))
    return errors


def drc(
    gds: Path,
    top: str,
    workdir: Path,
    *,
    feol: bool = True,
    beol: bool = True,
    offgrid: bool = True,
    floating_met: bool = True,
    threads: int = 2,
    timeout: float = 1200,
) -> DrcResult:
    """Run ``sky130A_mr.drc`` on *top* of *gds*; report ``workdir/<top>.klayout_drc.lyrdb``.

    ``floating_met`` flags every met1..met5 shape not touching a via (m1.x ...);
    a lone metal test shape therefore always reports mN.x with it on."""
    gds = _input(gds, "GDS")
    workdir = _workdir(workdir)
    exe = _tool("klayout")
    deck = pdk_file(DECK)
    tmp = workdir / f"{top}.klayout_drc.tmp.lyrdb"
    final = workdir / f"{top}.klayout_drc.lyrdb"
    log = workdir / f"{top}.klayout_drc.log"
    _clear(tmp, final)
    b = lambda x: "1" if x else "0"  # noqa: E731
    cmd = [
        exe, "-b", "-r", str(deck),
        "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={tmp}",
        "-rd", f"feol={b(feol)}", "-rd", f"beol={b(beol)}",
        "-rd", f"offgrid={b(offgrid)}", "-rd", f"floating_met={b(floating_met)}",
        "-rd", f"thr={int(threads)}",
    ]
    rc, text, wall = _run(cmd, workdir, log, timeout)
    if rc != 0:
        first = next((ln for ln in text.splitlines() if "ERROR" in ln), f"exit code {rc}")
        raise SignoffError(f"klayout DRC failed on {gds}: {first.strip()} (log {log})")
    if not tmp.is_file():
        raise SignoffError(f"klayout DRC wrote no report {tmp}, log {log}")
    errors = parse_lyrdb(tmp)
    os.replace(tmp, final)
    return DrcResult("klayout", top, errors, log, wall, final)

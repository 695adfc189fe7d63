"""Thin wrappers around the sign-off tools (Magic, KLayout, netgen).

Every wrapper runs the real tool in a caller-given work directory (under
``build/``, never inside the repository tree), reads the PDK files from
``$PDK_ROOT`` at run time and parses the result into the dataclasses below.

Any failure -- tool not on PATH, input file missing, tool crashed, output
missing or unparsable -- raises :class:`SignoffError` with a one-line message
naming the file concerned.  Reports are written under a temporary name and
renamed only after they parsed, so a report file with its final name is
always complete.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Optional, Sequence

__all__ = [
    "SignoffError",
    "DrcError",
    "DrcResult",
    "LvsResult",
    "pdk_root",
    "pdk_file",
]


class SignoffError(RuntimeError):
    """A sign-off tool could not be run or its output could not be read."""

    def __init__(self, message: str):
        # keep it one line
        super().__init__(" ".join(str(message).split()))


@dataclass(frozen=True)
class DrcError:
    rule: str  # Magic: full "why" text, e.g. "Metal1 spacing < 0.14um (met1.2)"; KLayout: category, e.g. "m1.2"
    box_um: tuple[float, float, float, float]  # (x0, y0, x1, y1) in um


@dataclass
class DrcResult:
    tool: str  # "magic" | "klayout"
    top: str
    errors: list[DrcError]
    log: Path
    wall_s: float
    report: Optional[Path] = None  # parsed report file (magic: text dump, klayout: lyrdb)

    @property
    def count(self) -> int:
        return len(self.errors)

    @property
    def ok(self) -> bool:
        return not self.errors

    def rules(self) -> dict[str, int]:
        """Error count per rule name."""
        out: dict[str, int] = {}
        for e in self.errors:
            out[e.rule] = out.get(e.rule, 0) + 1
        return out


@dataclass
class LvsResult:
    match: bool  # netgen "Final result: Circuits match uniquely."
    property_errors: bool  # "Property errors were found." (printed even when match is True)
    text: str  # full netgen report
    pins_match: bool = True  # False on "failed pin matching" / pin **Mismatch**
    report: Optional[Path] = None
    log: Optional[Path] = None
    wall_s: float = 0.0

    @property
    def ok(self) -> bool:
        return self.match and not self.property_errors and self.pins_match


# --------------------------------------------------------------------------
# helpers shared by the tool modules


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SignoffError("PDK_ROOT is not set")
    p = Path(root)
    if not p.is_dir():
        raise SignoffError(f"PDK_ROOT {p} is not a directory")
    return p


def pdk_file(rel: str, pdk: str = "sky130A") -> Path:
    p = pdk_root() / pdk / rel
    if not p.is_file():
        raise SignoffError(f"PDK file missing: {p}")
    return p


def _tool(name: str) -> str:
    exe = shutil.which(name)
    if not exe:
        raise SignoffError(f"tool '{name}' not found on PATH")
    return exe


def _input(path, what: str = "input") -> Path:
    p = Path(path)
    if not p.is_file():
        raise SignoffError(f"{what} file missing: {p}")
    return p.resolve()


def _workdir(path) -> Path:
    p = Path(path)
    p.mkdir(parents=True, exist_ok=True)
    return p.resolve()


def _clear(*paths: Path) -> None:
    """Remove stale results so an old file is never mistaken for a new one."""
    for p in paths:
        try:
            p.unlink()
        except FileNotFoundError:
            pass


def _run(cmd: Sequence[str], cwd: Path, log: Path, timeout: float) -> tuple[int, str, float]:
    """Run *cmd* in *cwd*, stdout+stderr to *log*; return (rc, log text, wall s)."""
    t0 = time.perf_counter()
    try:
        with open(log, "w") as fh:
            proc = subprocess.run(
                list(cmd), cwd=cwd, stdin=subprocess.DEVNULL, stdout=fh,
                stderr=subprocess.STDOUT, timeout=timeout,
            )
    except subprocess.TimeoutExpired:
        raise SignoffError(f"{Path(cmd[0]).name} timed out after {timeout:.0f} s, log {log}")
    except OSError as e:
        raise SignoffError(f"cannot run {cmd[0]}: {e}")
    wall = time.perf_counter() - t0
    text = log.read_text(errors="replace")
    return proc.returncode, text, wall


def _tcl_quote(s) -> str:
    """Quote a string as one Tcl word (braces; rejects unbalanced braces)."""
    s = str(s)
    if "{" in s or "}" in s or "\\" in s or "\n" in s:
        raise SignoffError(f"unsupported characters in Tcl argument: {s!r}")
    return "{" + s + "}"


from . import klayout, magic, netgen  # noqa: E402,F401

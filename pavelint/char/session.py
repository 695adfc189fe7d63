"""ngspice sessions: libngspice driven through plain ctypes, one per process.

Models are loaded once per session (``source`` of one deck holding the cells'
R+C subckts and their testbench instances); afterwards sources and loads are
retargeted with ``alter`` and each ``tran``/``op`` takes ~0.1-1 s instead of
the ~6 s model load (toolchain notes, section 6).  Switching the corner inside
one session is slow (16 s), and libngspice is a per-process singleton, so
every session lives in its own *spawned* process (pavelint.char.run): no
libngspice state is ever shared or forked.
"""
from __future__ import annotations

import ctypes
import ctypes.util
import os
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class SimError(RuntimeError):
    """ngspice could not load the deck or an analysis failed."""

    def __init__(self, message: str):
        super().__init__(" ".join(str(message).split()))


@dataclass(frozen=True)
class Corner:
    name: str      # Liberty library suffix, e.g. "tt_025C_1v80"
    models: str    # section of combined/sky130.lib.spice: "tt", "ss", ...
    temp: float    # degC
    vdd: float     # V

    @property
    def lib_name(self) -> str:
        return f"pv_{self.name}"


CORNERS = {
    "tt": Corner("tt_025C_1v80", "tt", 25.0, 1.80),
    "ss": Corner("ss_100C_1v60", "ss", 100.0, 1.60),
    # fast corner for hold checks, as the kit's hd ff_n40C_1v95 Liberty
    "ff": Corner("ff_n40C_1v95", "ff", -40.0, 1.95),
}

MODEL_LIB = "libs.tech/combined/sky130.lib.spice"


def model_lib() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    p = Path(root) / "sky130A" / MODEL_LIB
    if not p.is_file():
        raise SimError(f"model library missing: {p}")
    return p


# ---------------------------------------------------------------------------
# ctypes binding of sharedspice.h (only what is used)

class _VecInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_ERROR_MARKS = ("error", "fatal", "could not find", "unknown subckt", "not found",
                "singular matrix", "timestep too small", "no convergence")


def _find_lib() -> str:
    env = os.environ.get("NGSPICE_LIBRARY_PATH")
    if env:
        return env
    name = ctypes.util.find_library("ngspice")
    if not name:
        raise SimError("libngspice not found (set NGSPICE_LIBRARY_PATH)")
    return name


class NgSpice:
    """A libngspice instance.  Only one per process: libngspice is a singleton."""

    _instances = 0

    def __init__(self, lib_path: str | None = None):
        if NgSpice._instances:
            raise SimError("only one NgSpice per process (libngspice keeps global state)")
        NgSpice._instances += 1
        self.lib = ctypes.CDLL(lib_path or _find_lib())
        self.lines: list[str] = []
        self.exited: int | None = None
        # keep references: ctypes callbacks must outlive the library's use of them
        self._cbs = (
            _SendChar(self._on_char),
            _SendStat(lambda *a: 0),
            _ControlledExit(self._on_exit),
            _SendData(lambda *a: 0),
            _SendInitData(lambda *a: 0),
            _BGThreadRunning(lambda *a: 0),
        )
        self.lib.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit, _SendData,
                                          _SendInitData, _BGThreadRunning, ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.restype = ctypes.c_int
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        self.lib.ngSpice_Init(*self._cbs, None)
        self.n_analyses = 0
        self.sim_seconds = 0.0

    def _on_char(self, text, _id, _user):
        s = text.decode(errors="replace")
        for pre in ("stdout ", "stderr "):
            if s.startswith(pre):
                s = s[len(pre):] if pre == "stdout " else "STDERR " + s[len(pre):]
        self.lines.append(s)
        return 0

    def _on_exit(self, status, unload, quit_, _id, _user):
        self.exited = status
        return 0

    def cmd(self, command: str, check: bool = True) -> list[str]:
        """Run one command; returns its output lines.  check=True raises on error lines."""
        start = len(self.lines)
        rc = self.lib.ngSpice_Command(command.encode())
        out = self.lines[start:]
        if self.exited is not None:
            raise SimError(f"ngspice exited (status {self.exited}) on '{command[:80]}'")
        if check:
            bad = [ln for ln in out if ln.startswith("STDERR") and
                   any(m in ln.lower() for m in _ERROR_MARKS)]
            if rc or bad:
                raise SimError(f"ngspice '{command[:80]}' failed: {(bad or out[-3:] or ['rc %d' % rc])[0]}")
        return out

    def vec(self, name: str) -> np.ndarray:
        p = self.lib.ngGet_Vec_Info(name.encode())
        if not p:
            raise SimError(f"ngspice has no vector '{name}'")
        v = p.contents
        if not v.v_realdata:
            raise SimError(f"vector '{name}' is complex or empty")
        return np.ctypeslib.as_array(v.v_realdata, shape=(v.v_length,)).copy()

    def analysis(self, command: str) -> None:
        """Run tran/op in the foreground, time it, count it."""
        t0 = time.perf_counter()
        self.cmd(command)
        self.sim_seconds += time.perf_counter() - t0
        self.n_analyses += 1


class CornerSession:
    """One corner: a libngspice instance with its circuits (one deck file each,
    models included by every deck) loaded once; ``use`` makes one of them current."""

    def __init__(self, corner: Corner, decks: list[Path] | Path):
        self.corner = corner
        self.decks = [Path(d) for d in (decks if isinstance(decks, list) else [decks])]
        t0 = time.perf_counter()
        self.ng = NgSpice()
        # what combined/spinit sets (toolchain notes section 6), and one thread:
        # the two corners already run in parallel processes.
        for c in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"):
            self.ng.cmd(c, check=False)
        for d in self.decks:
            self.ng.cmd(f"source {d}")
        # ngspice numbers circuits newest first: the deck loaded last is circuit 1
        self.circuit = {d: len(self.decks) - n for n, d in enumerate(self.decks)}
        self.current = self.decks[-1]
        self.load_seconds = time.perf_counter() - t0

    def use(self, deck: Path) -> None:
        """Make the circuit of this deck file the one that alter/tran/op/save act on."""
        deck = Path(deck)
        if deck != self.current:
            self.ng.cmd(f"setcirc {self.circuit[deck]}")
            self.current = deck

    def save(self, names: list[str]) -> None:
        """Restrict stored vectors of the current circuit (memory, speed); call before its first analysis."""
        for k in range(0, len(names), 16):   # 'save' accumulates; keep command lines short
            self.ng.cmd("save " + " ".join(names[k:k + 16]))

    def alter(self, device: str, value: str) -> None:
        self.ng.cmd(f"alter {device} {value}")

    def tran(self, tstep: float, tstop: float, tmax: float) -> None:
        self.ng.cmd("destroy all", check=False)   # keep only the newest plot in memory
        self.ng.analysis(f"tran {tstep:.6g} {tstop:.6g} 0 {tmax:.6g}")

    def op(self) -> None:
        self.ng.cmd("destroy all", check=False)
        self.ng.analysis("op")

    def vec(self, name: str) -> np.ndarray:
        return self.ng.vec(name)

    @property
    def n_sims(self) -> int:
        return self.ng.n_analyses

    @property
    def sim_seconds(self) -> float:
        return self.ng.sim_seconds

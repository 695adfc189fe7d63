"""Small CDL/SPICE subckt reader for the hand-written arithmetic cells.

Understands: '*' comment lines, inline '$' / ';' comments, '+' continuation
lines, ``.subckt NAME pins...`` / ``.ends``, transistor lines (``X...`` or
``M...``: ``name d g s b model w=.. l=..``) and flat subckt instances
(``Xname nodes... SUBCKTNAME``).  Anything else raises ``CdlError`` naming
the file and line, so users see one clear line instead of a traceback.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")

_SUFFIX = {"": 1.0, "u": 1.0, "um": 1.0, "n": 1e-3, "nm": 1e-3, "m": 1e3}


class CdlError(ValueError):
    """Malformed CDL input: carries the path and 1-based line number."""

    def __init__(self, path, line_no: int, message: str):
        self.path = str(path)
        self.line_no = line_no
        self.message = message
        super().__init__(f"{self.path}:{line_no}: {message}")


@dataclass
class Device:
    name: str
    kind: str  # 'nfet', 'pfet' or 'inst'
    model: str
    nodes: tuple[str, ...]  # d g s b for transistors, pins for instances
    params: dict[str, float] = field(default_factory=dict)
    line_no: int = 0

    @property
    def d(self) -> str:
        return self.nodes[0]

    @property
    def g(self) -> str:
        return self.nodes[1]

    @property
    def s(self) -> str:
        return self.nodes[2]

    @property
    def b(self) -> str:
        return self.nodes[3]


@dataclass
class Subckt:
    name: str
    pins: tuple[str, ...]
    devices: list[Device] = field(default_factory=list)
    path: str = ""
    line_no: int = 0
    comments: list[str] = field(default_factory=list)

    @property
    def transistors(self) -> list[Device]:
        return [d for d in self.devices if d.kind in ("nfet", "pfet")]

    @property
    def signal_pins(self) -> tuple[str, ...]:
        return tuple(p for p in self.pins if p.upper() not in SUPPLY_PINS)


def _model_kind(model: str) -> str | None:
    m = model.lower()
    if "nfet" in m or m in ("nmos", "nch"):
        return "nfet"
    if "pfet" in m or m in ("pmos", "pch"):
        return "pfet"
    return None


def _value(text: str, path, line_no: int, key: str) -> float:
    t = text.strip().lower()
    i = len(t)
    while i > 0 and t[i - 1].isalpha():
        i -= 1
    num, suf = t[:i], t[i:]
    if suf not in _SUFFIX:
        raise CdlError(path, line_no, f"parameter {key}={text}: unknown unit '{suf}'")
    try:
        return float(num) * _SUFFIX[suf]
    except ValueError:
        raise CdlError(path, line_no, f"parameter {key}={text} is not a number") from None


def _logical_lines(text: str, path):
    """Yield (line_no, tokens) with comments stripped and '+' lines joined."""
    cur: list[str] | None = None
    cur_no = 0
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw
        for mark in ("$", ";"):
            if mark in line:
                line = line[: line.index(mark)]
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if cur is None:
                raise CdlError(path, no, "continuation line '+' with no line to continue")
            cur.extend(s[1:].split())
            continue
        if cur is not None:
            yield cur_no, cur
        cur, cur_no = s.split(), no
    if cur is not None:
        yield cur_no, cur


def _comment_block(text: str) -> list[str]:
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("*"):
            out.append(s[1:].strip())
    return out


def parse(text: str, path: str | Path = "<string>") -> dict[str, Subckt]:
    """Parse CDL text into {name: Subckt}."""
    subckts: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for no, tok in _logical_lines(text, path):
        head = tok[0].lower()
        if head == ".subckt":
            if cur is not None:
                raise CdlError(path, no, f".subckt inside .subckt {cur.name} (missing .ends?)")
            if len(tok) < 2:
                raise CdlError(path, no, ".subckt without a name")
            pins = tuple(t for t in tok[2:] if "=" not in t)
            if len(set(pins)) != len(pins):
                raise CdlError(path, no, f".subckt {tok[1]}: repeated pin name")
            if tok[1] in subckts:
                raise CdlError(path, no, f".subckt {tok[1]} defined twice")
            cur = Subckt(tok[1], pins, path=str(path), line_no=no)
        elif head == ".ends":
            if cur is None:
                raise CdlError(path, no, ".ends without .subckt")
            if len(tok) > 1 and tok[1] != cur.name:
                raise CdlError(path, no, f".ends {tok[1]} closes .subckt {cur.name}")
            subckts[cur.name] = cur
            cur = None
        elif head in (".end", ".global", ".param", ".option", ".options"):
            continue
        elif head[0] in "xm":
            if cur is None:
                raise CdlError(path, no, f"device {tok[0]} outside any .subckt")
            cur.devices.append(_device(tok, path, no))
        else:
            raise CdlError(path, no, f"cannot read line starting with '{tok[0]}'")
    if cur is not None:
        raise CdlError(path, cur.line_no, f".subckt {cur.name} has no .ends")
    return subckts


def _device(tok: list[str], path, no: int) -> Device:
    name = tok[0]
    params: dict[str, float] = {}
    pos: list[str] = []
    for t in tok[1:]:
        if "=" in t:
            k, _, v = t.partition("=")
            if not k or not v:
                raise CdlError(path, no, f"device {name}: malformed parameter '{t}'")
            params[k.lower()] = _value(v, path, no, k)
        else:
            if params:
                raise CdlError(path, no, f"device {name}: node '{t}' after parameters")
            pos.append(t)
    if len(pos) < 2:
        raise CdlError(path, no, f"device {name}: needs nodes and a model name")
    model, nodes = pos[-1], tuple(pos[:-1])
    kind = _model_kind(model)
    if kind is None:
        if name[0] in "mM":
            raise CdlError(path, no, f"device {name}: unknown transistor model '{model}'")
        return Device(name, "inst", model, nodes, params, no)
    if len(nodes) != 4:
        raise CdlError(path, no, f"transistor {name}: needs 4 nodes (d g s b), got {len(nodes)}")
    for k in ("w", "l"):
        if k not in params:
            raise CdlError(path, no, f"transistor {name}: missing {k}=")
        if params[k] <= 0:
            raise CdlError(path, no, f"transistor {name}: {k} must be positive")
    return Device(name, kind, model, nodes, params, no)


def read(path: str | Path) -> dict[str, Subckt]:
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise CdlError(p, 0, f"cannot read file: {e.strerror}") from None
    subs = parse(text, p)
    comments = _comment_block(text)
    for s in subs.values():
        s.comments = comments
    return subs


def read_cell(path: str | Path, name: str | None = None) -> Subckt:
    """Read one cell file; the subckt is `name` or the file's stem."""
    p = Path(path)
    name = name or p.stem
    subs = read(p)
    if name not in subs:
        raise CdlError(p, 0, f"no .subckt {name} in file (found: {', '.join(subs) or 'none'})")
    return flatten(subs[name], subs)


def flatten(sub: Subckt, lib: dict[str, Subckt], _depth: int = 0) -> Subckt:
    """Return a copy of `sub` with instances of subckts from `lib` expanded."""
    if _depth > 20:
        raise CdlError(sub.path, sub.line_no, f"instance nesting too deep in {sub.name}")
    out = Subckt(sub.name, sub.pins, [], sub.path, sub.line_no, sub.comments)
    for d in sub.devices:
        if d.kind != "inst":
            out.devices.append(d)
            continue
        if d.model not in lib:
            raise CdlError(sub.path, d.line_no, f"instance {d.name}: unknown subckt '{d.model}'")
        child = flatten(lib[d.model], lib, _depth + 1)
        if len(child.pins) != len(d.nodes):
            raise CdlError(sub.path, d.line_no,
                           f"instance {d.name}: {d.model} has {len(child.pins)} pins, got {len(d.nodes)}")
        m = dict(zip(child.pins, d.nodes))
        for cd in child.devices:
            nodes = tuple(m.get(n, f"{d.name}/{n}") for n in cd.nodes)
            out.devices.append(Device(f"{d.name}/{cd.name}", cd.kind, cd.model, nodes,
                                      dict(cd.params), d.line_no))
    return out


def cdl_path(cells_dir, name: str) -> Path:
    """A cell's netlist: cells/NAME.cdl, or cells/pending/NAME.cdl for a netlist whose
    layout is not drawn yet (it is still enumerated and used by the error analysis)."""
    base = Path(cells_dir)
    p = base / f"{name}.cdl"
    return p if p.exists() else base / "pending" / f"{name}.cdl"

"""The kit's device models cut down to the devices a deck uses, written at run time.

``.lib sky130.lib.spice tt`` parses every device of the kit (20 V, ESD, BJTs,
resistors, capacitors, SONOS, ...): about 6 s per ngspice process, more than
most decks then simulate.  This writes, into the build folder, the same corner
section with only

* its ``.param`` lines and its parameter includes (fet, res, cap corners),
* ``models_global.spice`` (the global switches the device models read),
* the ``.subckt`` blocks of ``continuous/models_fet.spice`` that the deck
  instantiates (e.g. sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt),
  together with everything of that file outside any subckt (its ``.param`` lines),

all read from $PDK_ROOT at run time, never copied into the repository.  The
model cards are the kit's, unchanged, so simulations give the same numbers
(tests/test_models.py compares a transient against the full library); the
load drops to ~0.1 s.
"""
from __future__ import annotations

import re
from pathlib import Path

from .session import SimError, model_lib

FET_MODELS = "continuous/models_fet.spice"


def _section(corner_models: str) -> list[str]:
    text = model_lib().read_text().splitlines()
    try:
        i = text.index(f".lib {corner_models}")
        j = text.index(f".endl {corner_models}", i)
    except ValueError:
        raise SimError(f"{model_lib()}: no section '.lib {corner_models}'") from None
    return text[i + 1:j]


def _fet_blocks(devices: set[str]) -> tuple[list[str], set[str]]:
    """Lines of models_fet.spice: all outside subckts plus the wanted subckt blocks."""
    out, cur, block, found = [], None, [], set()
    for ln in (model_lib().parent / FET_MODELS).read_text().splitlines():
        w = ln.split()
        if w and w[0].lower() == ".subckt":
            cur, block = w[1], [ln]
            continue
        if cur is not None:
            block.append(ln)
            if w and w[0].lower() == ".ends":
                if cur in devices:
                    out += block
                    found.add(cur)
                cur = None
            continue
        out.append(ln)
    return out, found


def devices_of(netlists: list[str | Path]) -> set[str]:
    """sky130_fd_pr device names instantiated (X lines) in the given netlists."""
    names = set()
    for n in netlists:
        names |= set(re.findall(r"\b(sky130_fd_pr__\w+)", Path(n).read_text()))
    return names


def write(corner_models: str, devices: set[str], outdir: Path) -> Path:
    """Model file for one corner and these devices in outdir; returns its path.
    A device that is not a subckt of models_fet.spice is an error naming it."""
    lib = model_lib()
    fets, found = _fet_blocks(devices)
    missing = devices - found
    if missing:
        raise SimError(f"{lib.parent / FET_MODELS}: no model for {sorted(missing)}")
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    fet_file = outdir / f"models_fet_{'_'.join(sorted(d.split('__')[-1] for d in devices))}.spice"
    fet_file.write_text(f"* from {lib.parent / FET_MODELS}: outside-subckt lines and "
                        f"{', '.join(sorted(devices))}\n" + "\n".join(fets) + "\n")
    body = [f"* from {lib} section {corner_models}: parameters, global models, {', '.join(sorted(devices))}"]
    for ln in _section(corner_models):
        w = ln.split()
        if ln.startswith(".param"):
            body.append(ln)
        elif w[:1] == [".include"]:
            inc = w[1].strip('"')
            if "/parameters_" in f"/{inc}" or inc.endswith("models_global.spice"):
                body.append(f'.include "{lib.parent / inc}"')
            elif inc == FET_MODELS:
                body.append(f'.include "{fet_file}"')
    out = outdir / f"models_{corner_models}.spice"
    out.write_text("\n".join(body) + "\n")
    return out

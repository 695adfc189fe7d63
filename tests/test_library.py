"""The whole library through every gate, for real: pavelint check, Magic DRC
(full) and the kit's KLayout deck on tap|cell|tap and the abutment array,
netgen LVS against the hand-written CDLs; and the committed LEF equals the
one regenerated from the sources."""
import subprocess
import sys
from pathlib import Path

import pytest

from pavelint.build import cell_sources, load_cell
from pavelint.signoff import run as so
from pavelint.template import load
from pavelint.views.lef import library_lef

ROOT = Path(__file__).resolve().parent.parent
T = load(ROOT / "cells" / "template.toml")


def _committed(rel: str) -> str:
    """The file as committed (HEAD), so a test run that rewrites it cannot hide drift."""
    r = subprocess.run(["git", "show", f"HEAD:{rel}"], cwd=ROOT, capture_output=True, text=True)
    return r.stdout if r.returncode == 0 else (ROOT / rel).read_text()


def test_every_cell_source_has_a_cdl_and_every_cdl_a_source():
    py = {p.stem for p in cell_sources(ROOT / "cells")}
    cdl = {p.stem for p in (ROOT / "cells").glob("*.cdl")}
    assert py == cdl, f"layout without CDL: {py - cdl}; CDL without layout: {cdl - py}"


def test_committed_lef_equals_regenerated():
    cells = [load_cell(s, T) for s in cell_sources(ROOT / "cells")]
    assert library_lef(cells, T) == _committed("lib/pv.lef")


def test_pavelint_check_library_clean(tmp_path):
    r = subprocess.run([sys.executable, "-m", "pavelint", "check", str(ROOT / "cells"),
                        "--build", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stdout + r.stderr


@pytest.fixture(scope="module")
def signoff(tmp_path_factory):
    return so.run(ROOT / "cells", tmp_path_factory.mktemp("signoff"), T)


def test_every_cell_drc_clean_between_taps(signoff):
    recs, _ = signoff
    bad = {n: (r.magic_drc, r.klayout_drc) for n, r in recs.items() if r.magic_drc or r.klayout_drc}
    assert not bad, bad
    assert all(r.magic_drc == 0 and r.klayout_drc == 0 for r in recs.values())


def test_abutment_array_drc_clean(signoff):
    _, arrays = signoff
    assert arrays[("magic", "abut")].count == 0, arrays[("magic", "abut")].errors[:5]
    assert arrays[("klayout", "abut")].count == 0, arrays[("klayout", "abut")].errors[:5]


def test_every_cell_lvs_matches(signoff):
    recs, _ = signoff
    bad = {n: r.lvs for n, r in recs.items() if not r.lvs.startswith("match")}
    assert not bad, bad

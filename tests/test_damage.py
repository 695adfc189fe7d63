"""CI guard: damaged copies of clean cells must each be caught by the right
gate (DRC, LVS, extracted functional check, pavelint). Every run is real."""
from pathlib import Path

import pytest

from pavelint import damage
from pavelint.build import load_cell, write_cell_gds
from pavelint.char import functional
from pavelint.signoff import magic
from pavelint.signoff import run as so
from pavelint.template import load

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
T = load(CELLS / "template.toml")
VERILOG = ROOT / "lib" / "pv_cells.v"


def cell(name):
    return load_cell(CELLS / f"{name}.py", T)


def _is_xroute(s):   # pv_buf_2's inner node X: the met1 run from the X strip to stage 2's gate pads
    return (s.y0, s.y1) == (1385, 1615) and s.w > 1000


def _is_mirror_sn_run(s):   # pv_fa_mirror's SN: its lane-c run (y 1.445..1.615) to the S inverter's pad
    return (s.y0, s.y1) == (1445, 1615) and s.x0 < 1000 < s.x1 < 3000


# (damage id, family, damaged cell factory, gates that must catch it)
DAMAGES = [
    ("spacing", "inverter", lambda: damage.spacing_cut(cell("pv_inv_1"), "Y", -30), {"magic", "klayout"}),
    ("contact", "inverter", lambda: damage.remove_pin_contact(cell("pv_inv_1"), "A"), {"lvs"}),
    ("contact", "tie", lambda: damage.remove_pin_contact(cell("pv_tielo_1"), "LO"), {"lvs"}),
    ("inner_cut", "buffer", lambda: damage.cut_shape(cell("pv_buf_2"), _is_xroute, "met1"), {"lvs", "functional"}),
    ("swap", "adder", lambda: damage.swap_pins(cell("pv_fa_ama5"), "A", "B"), {"lvs", "functional"}),
    ("swap", "eta", lambda: damage.swap_pins(cell("pv_eta_xor"), "A", "CTL"), {"lvs", "functional"}),
    ("contact", "xor", lambda: damage.remove_pin_contact(cell("pv_xor2"), "A"), {"lvs"}),
    ("contact", "gate", lambda: damage.remove_pin_contact(cell("pv_nand2_1"), "B"), {"lvs"}),
    ("contact", "mux", lambda: damage.remove_pin_contact(cell("pv_mux2_1"), "S"), {"lvs"}),
    ("contact", "mirror adder", lambda: damage.remove_pin_contact(cell("pv_fa_mirror"), "CI"), {"lvs"}),
    ("inner_cut", "mirror adder", lambda: damage.cut_shape(cell("pv_fa_mirror"), _is_mirror_sn_run),
     {"lvs", "functional"}),
]


@pytest.fixture(scope="module")
def caught(tmp_path_factory):
    """Run every gate on every damaged cell once; return {(id, cell): set of gates that fired}."""
    work = tmp_path_factory.mktemp("damage")
    tap = cell(T.tap_cell)
    out, functional_nets = {}, {}
    for i, (kind, family, make, _) in enumerate(DAMAGES):
        d = make()
        b = work / f"{i}_{kind}_{d.name}"
        recs, _ = so.run_cells([tap, d], {d.name: CELLS / f"{d.name}.cdl", tap.name: CELLS / f"{tap.name}.cdl"}, b, T)
        r = recs[d.name]
        fired = set()
        if r.magic_drc:
            fired.add("magic")
        if r.klayout_drc:
            fired.add("klayout")
        if not r.lvs.startswith("match"):
            fired.add("lvs")
        out[(kind, d.name)] = fired
        if "functional" in DAMAGES[i][3]:
            gds = b / "gds" / f"{d.name}.gds"
            functional_nets[(kind, d.name)] = magic.extract_pex(gds, d.name, b / "pex")
    # one ngspice run (tt) for all damaged cells that the functional check must catch
    report = ["# Damage caught per gate", "", "| damage | cell | gates that fired |", "|---|---|---|"]
    res = functional.check({name: net for (_, name), net in functional_nets.items()}, CELLS, VERILOG,
                           work / "functional", corners=("tt",))
    for (kind, name) in functional_nets:
        if any(not r.ok for r in res if r.cell == name):
            out[(kind, name)].add("functional")
    report += [f"| {k} | {n} | {', '.join(sorted(g))} |" for (k, n), g in out.items()]
    (ROOT / "build" / "reports").mkdir(parents=True, exist_ok=True)
    (ROOT / "build" / "reports" / "damage.md").write_text("\n".join(report) + "\n")
    return out


@pytest.mark.parametrize("kind,family,make,gates", DAMAGES, ids=[f"{d[0]}-{d[1]}" for d in DAMAGES])
def test_damage_is_caught_by_the_right_gate(caught, kind, family, make, gates):
    name = make().name
    fired = caught[(kind, name)]
    assert gates <= fired, f"{kind} on {name}: expected {sorted(gates)} to fire, fired {sorted(fired)}"


def test_every_damage_kind_present():
    kinds = {d[0] for d in DAMAGES}
    assert {"spacing", "contact", "swap", "inner_cut"} <= kinds

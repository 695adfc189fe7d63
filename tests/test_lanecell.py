"""lanecell pin columns: the two placements that would short nets are rejected."""
import pytest

from pavelint.lanecell import LaneError, check_pins, parse

# inverter on A -> Y, then a NAND-ish column with a bridge: h:B c:n1/Y h:B
COLS = "c:GND g:A c:Y/Y g:C c:n1/Y h:B c:n2/VPWR h:B"


def _spec(pins):
    s = parse("t", COLS, [(n, d) for n, _, d in pins])
    s.pins = list(pins)
    return s


def test_good_pins_pass():
    check_pins(_spec([("A", 1, "INPUT"), ("Y", 2, "OUTPUT")]))


def test_output_pin_on_mixed_contact_is_rejected():
    with pytest.raises(LaneError, match="output pin Y on column 4"):
        check_pins(_spec([("A", 1, "INPUT"), ("Y", 4, "OUTPUT")]))


def test_input_pin_on_bridge_pad_is_rejected():
    with pytest.raises(LaneError, match="input pin B on column 6"):
        check_pins(_spec([("B", 6, "INPUT"), ("Y", 2, "OUTPUT")]))


def test_tight_pins_never_wider():
    """_place_pin tries every track for a pin label; it never places a pin column
    further right than the tolerance-window placement."""
    from pathlib import Path
    from pavelint import lanecell
    from pavelint.template import load
    t = load(Path(__file__).resolve().parent.parent / "cells/template.toml")
    text = "c:GND g:A c:Y/Y g:C c:n1/Y h:B c:n2/VPWR h:B"
    pins = {"A": 1, "C": 3, "Y": 2}
    xs = {}
    for tight in (False, True):
        s = parse("t", text, [("A", "INPUT"), ("C", "INPUT"), ("Y", "OUTPUT")])
        lanecell.build(t, s, pins, tight_pins=tight)
        xs[tight] = lanecell.compact(s, t)
        for _, c, _ in s.pins:
            assert abs(s.pin_e[c]) <= lanecell.PIN_TOL
    assert all(a <= b for a, b in zip(xs[True], xs[False]))

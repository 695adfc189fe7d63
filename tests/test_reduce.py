"""Parasitic reduction (pavelint.char.reduce): tiny resistors shorted, nothing else."""
from pavelint.char.reduce import R_MIN, short_small_resistors, value

BODY = [
    "R0 A n1 5",                  # tiny: n1 becomes A (a port keeps its name)
    "R1 n1 n2 1.2k",              # real resistance: kept
    "R2 n2 n3 0.5",               # tiny, both internal: n3 -> n2 (smaller name)
    "C0 n1 VGND 0.1f",            # moves to A
    "C1 A n1 0.01f",              # across the shorted resistor: nothing left
    "R3 A Y 1",                   # two ports are never shorted together
    "X0 n3 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
]


def test_small_resistors_are_shorted_and_ports_kept():
    out = short_small_resistors(BODY, ["A", "Y", "VGND", "VNB"])
    assert "R1 A n2 1.2k" in out
    assert "C0 A VGND 0.1f" in out
    assert not any(ln.startswith(("R0", "R2", "C1")) for ln in out)
    assert "R3 A Y 1" in out
    assert "X0 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in out


def test_nothing_below_threshold_leaves_the_netlist_unchanged():
    body = ["R0 A n1 100", "C0 n1 VGND 1f"]
    assert short_small_resistors(body, ["A", "VGND"]) == body
    assert value("1.5k") == 1500.0 and value("20") == R_MIN


def test_value_rejects_garbage():
    import pytest
    with pytest.raises(ValueError):
        value("abc")

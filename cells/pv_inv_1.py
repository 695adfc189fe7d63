"""pv_inv_1: Y = !A, one finger (nfet 0.42 / pfet_01v8_hvt 0.64), 3 sites."""
from pavelint.families import inverter


def build(t):
    return inverter(t, "pv_inv_1", 1)

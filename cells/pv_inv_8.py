"""pv_inv_8: Y = !A, 8 fingers sharing diffusion, one poly bar to all gates."""
from pavelint.families import inverter


def build(t):
    return inverter(t, "pv_inv_8", 8)

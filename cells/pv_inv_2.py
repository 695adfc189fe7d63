"""pv_inv_2: Y = !A, 2 fingers sharing diffusion, one poly bar to all gates."""
from pavelint.families import inverter


def build(t):
    return inverter(t, "pv_inv_2", 2)

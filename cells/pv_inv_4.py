"""pv_inv_4: Y = !A, 4 fingers sharing diffusion, one poly bar to all gates."""
from pavelint.families import inverter


def build(t):
    return inverter(t, "pv_inv_4", 4)

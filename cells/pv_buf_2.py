"""pv_buf_2: Y = A, input inverter then a 2-finger output inverter."""
from pavelint.families import buffer


def build(t):
    return buffer(t, "pv_buf_2", 2)

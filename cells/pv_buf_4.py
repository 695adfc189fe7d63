"""pv_buf_4: Y = A, input inverter then a 4-finger output inverter."""
from pavelint.families import buffer


def build(t):
    return buffer(t, "pv_buf_4", 4)

"""pv_buf_1: Y = A, x1 input inverter then a x1 output inverter."""
from pavelint.families import buffer


def build(t):
    return buffer(t, "pv_buf_1", 1, in_fingers=1)

"""pv_buf_8: Y = A, 2-finger input inverter then an 8-finger output inverter."""
from pavelint.families import buffer


def build(t):
    return buffer(t, "pv_buf_8", 8, in_fingers=2)

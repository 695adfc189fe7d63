"""pv_fill_1: filler, 1 site(s): rails, wells, hvtp and logic implants only."""
from pavelint.stdcell import frame


def build(t):
    return frame(t, "pv_fill_1", 1, cls="CORE SPACER")

"""pv_fill_2: filler, 2 site(s): rails, wells, hvtp and logic implants only."""
from pavelint.stdcell import frame


def build(t):
    return frame(t, "pv_fill_2", 2, cls="CORE SPACER")

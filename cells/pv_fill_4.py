"""pv_fill_4: filler, 4 site(s): rails, wells, hvtp and logic implants only."""
from pavelint.stdcell import frame


def build(t):
    return frame(t, "pv_fill_4", 4, cls="CORE SPACER")

"""pv_tap_1: well tap, 1 site. ptap (0.18 x 0.41, psd.10b area) to VGND,
ntap (0.17 x 0.78) in the nwell to VPWR; tap implant profile."""
from pavelint.stdcell import frame


def build(t):
    c = frame(t, "pv_tap_1", 1, kind="tap", cls="CORE WELLTAP")
    c.box("tap", 140, 315, 320, 725)              # ptap: licon.7 0.12 along y
    c.box("licon1", 145, 435, 315, 605)
    c.box("li1", 145, 0, 315, 685)                 # to the VGND li1 rail
    c.box("tap", 145, 1285, 315, 2065)             # ntap, 0.235 inside the nwell (difftap.10)
    c.box("licon1", 145, 1405, 315, 1575)
    c.box("licon1", 145, 1745, 315, 1915)
    c.box("li1", 145, 1325, 315, t.height)         # to the VPWR li1 rail
    return c

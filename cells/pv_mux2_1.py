"""pv_mux2_1: X = S ? A1 : A0; 9 sites (4.14 x 2.38 = 9.85 um2).

Static CMOS, 12T, full swing and restoring on every input (inputs see gates only):
  SB = !S;  Y = !(A1.S + A0.SB)  (AOI22);  X = !Y  (output inverter).
Chosen over a transmission-gate mux (10T: S inverter, two TGs, 2-inverter buffer):
by column count that needs 8 sites before its wiring (the TG gates cross S/SB and the
A0/A1 contacts cross each other in the gap), and it puts A0/A1 on diffusion, so their
load is the internal node. This one takes 9 sites with inputs on gates only.

Two diffusion strips (gate columns left to right):
  C2 G(Y) C1.hi G(S) C0 | Q0 G(S) Q1.p.hi G(A1) Q2 G(A0) Q3.p G(SB) Q4
  n: X -Y- VGND -S- SB | VGND -S- n1 -A1- Y -A0- n2 -SB- VGND
  p: X -Y- VPWR -S- SB | p1 -S- VPWR -A1- p1 -A0- Y -SB- p1
S: one poly bridge in the gap from the inverter gate to the AOI S gate, under the SB
strip, contact over Q0. SB: C0 strip, met1 along the bottom to the SB pad over Q4.
Y: Q3 strip down to the n licon row, bar to Q2 n; met1 from Q3 along y~1.5 to the
output inverter's pad (widened over C1). p1: Q0-Q2 along the lower p licon row (under
Q1's VPWR strap), Q2-Q4 through met1 along the top. X: C2 licons joined by a strip
jogged to the left edge. In-cell met1 is LEF OBS.
"""
from pavelint.stdcell import NLICON_Y, NPC_Y, PCON_Y, PLICON_HI, PLICON_LO, dedupe, frame, gnd_strap, mos_strip, pwr_strap

LC = 170


def build(t):
    c = frame(t, "pv_mux2_1", 9)
    cols = mos_strip(c, t, "C2@300 G C1.hi G C0 | Q0 G Q1.p.hi G Q2@2990 G Q3.p G Q4", wp=790)
    c2, ky, c1, ks, c0, _, q0, hs, q1, ha1, q2, ha0, q3, hsb, q4 = cols
    li = lambda *a: c.box("li1", *a)
    mcon = lambda x, y: c.box("mcon", x, y, x + LC, y + LC)
    lo0, lo1 = PCON_Y["low"]
    # rails
    li(c1.x0, 0, c1.x1, NLICON_Y[1] + 80)                               # C1 straps, y-enclosed
    li(c1.x0, PLICON_HI[0] - 80, c1.x1, t.height)                       # (clear of the X islands)
    gnd_strap(c, q0)
    pwr_strap(c, t, q1)
    gnd_strap(c, q4)
    # X: C2 n (x-enclosed) and p licons joined by a strip jogged to the left edge
    li(c2.x0 - 80, NLICON_Y[0], c2.x1 + 80, NLICON_Y[1])
    li(85, NLICON_Y[0], 255, PLICON_LO[1])
    xp = li(c2.x0 - 80, PLICON_LO[0], c2.x1 + 80, PLICON_HI[1] + 80)
    # Y pad of the output inverter: high lane, centred on its gate, widened right over C1
    hi0, hi1 = PCON_Y["high"]
    c.box("poly", ky.x0 - 60, hi0 - 80, ky.x1 + 60, hi1 + 80)
    c.box("licon1", ky.x0 - 10, hi0, ky.x1 + 10, hi1)
    li(ky.x0 - 10, hi0 - 80, c1.x1, hi1 + 80)
    mcon(c1.x0, hi0)
    # SB: C0 strip
    li(c0.x0, NLICON_Y[0] - 80, c0.x1, PLICON_HI[1] + 80)
    # S: poly bridge from the inverter gate to the AOI S gate, contact over Q0
    c.box("poly", ks.x0, lo0 - 80, hs.x1, lo1 + 80)
    c.box("licon1", q0.x0, lo0, q0.x1, lo1)
    s_pad = li(1525, lo0 - 80, q0.x1, lo1 + 80)
    # A1: pad centred on its gate, widened left to the x=2.07 track
    c.box("poly", ha1.x0 - 60, lo0 - 80, ha1.x1 + 60, lo1 + 80)
    c.box("licon1", ha1.x0 - 10, lo0, ha1.x1 + 10, lo1)
    a1 = li(1985, lo0 - 80, ha1.x1 + 10, lo1 + 80)
    # A0: pad over Q2 (on the x=2.99 track)
    c.box("poly", q2.x0 - 50, lo0 - 80, ha0.x1, lo1 + 80)
    c.box("licon1", q2.x0, lo0, q2.x1, lo1)
    a0 = li(q2.x0, lo0 - 80, q2.x1, lo1 + 80)
    # SB pad over Q4
    c.box("poly", hsb.x0, lo0 - 80, q4.x1 + 50, lo1 + 80)
    c.box("licon1", q4.x0, lo0, q4.x1, lo1)
    li(q4.x0, lo0 - 80, q4.x1, lo1 + 80)
    c.box("npc", 0, NPC_Y[0], c.width, NPC_Y[1])
    # Y: Q3 strip to the n licon row, bar to Q2 n (x-enclosed)
    li(q2.x0 - 80, NLICON_Y[0], q3.x1, NLICON_Y[1])
    li(q3.x0, NLICON_Y[0], q3.x1, PLICON_HI[1] + 80)
    # p1: Q0..Q2 along the lower p row; Q0, Q2, Q4 strips; Q2-Q4 in met1 along the top
    li(q0.x0 - 80, PLICON_LO[0], q2.x1 + 80, PLICON_LO[1])
    for q in (q0, q2):
        li(q.x0, PLICON_LO[0], q.x1, PLICON_HI[1] + 80)
    li(q4.x0, PLICON_LO[0] - 80, q4.x1, PLICON_HI[1] + 80)
    mcon(q2.x0, PLICON_HI[0])
    mcon(q4.x0, PLICON_HI[0])
    c.box("met1", q2.x0 - 60, PLICON_HI[0] - 30, q4.x1 + 60, PLICON_HI[1] + 30)
    # met1 Y: Q3 strip -> along y 1.445..1.585 -> down to the inverter pad mcon over C1
    mcon(q3.x0, 1385)
    c.box("met1", q3.x0 - 60, 1355, q3.x1 + 60, 1585)
    c.box("met1", c1.x0 - 60, 1445, q3.x1 + 60, 1585)
    c.box("met1", c1.x0 - 60, hi0 - 30, c1.x1 + 60, 1585)
    # met1 SB: C0 n -> along the bottom -> up to the SB pad over Q4
    mcon(c0.x0, 410)
    c.box("met1", c0.x0 - 60, 380, c0.x1 + 60, 610)
    c.box("met1", c0.x0 - 60, 380, q4.x1 + 60, 520)
    mcon(q4.x0, lo0)
    c.box("met1", q4.x0 - 60, 380, q4.x1 + 60, lo1 + 30)
    c.pin("A0", a0, 2990, 850, "INPUT")
    c.pin("A1", a1, 2070, 850, "INPUT")
    c.pin("S", s_pad, 1610, 850, "INPUT")
    c.pin("X", xp, 230, 1530, "OUTPUT")
    return dedupe(c)

"""pv_fa_ama2: CO = maj(A, B, CI), S = !CO (mirror carry stage + 2 inverters, 14T);
13 sites (5.98 x 2.38 = 14.23 um2).

Columns left to right (three diffusion segments):
  x0 B1 x1 A2 x2 A3 . B4 x4 CI x5 | r6 GC c7 | r8 GS s9
  n: G -B- n2 -A- G -A- n1 -B- CON -CI- n2 | G -CON- CO | G -CO- S
  p: V -B- p2 -A- V -A- p1 -B- CON -CI- p2 | V -CON- CO | V -CO- S
The two A gates share one poly bridge with its contact over the rail column x2.
li1: B from the B1 pad up its gate column, along the lower p row (raised past the
A pin) and down the B4 column to the B4 pad; CON strip x4, along the lower p row to
the GC column and down to the GC pad; CI by a poly bridge from its gate across x5
to a contact over r6; CO strip jogged right, along the gap to the GS pad over r8.
met1 (LEF OBS): n2 joins x1 n and x5 n along the bottom, p2 joins x1 p and x5 p
along the top.
"""
from pavelint.stdcell import NLICON_Y, PLICON_HI, PLICON_LO, Pen, dedupe, frame

LC = 170
LOW = (845, 1015)
HIGH = (950, 1120)


def build(t):
    c = frame(t, "pv_fa_ama2", 13)
    li = lambda *a: c.box("li1", *a)
    pen = Pen(c, t)
    lic, gate, pad, mcon, diff, rail = pen.lic, pen.gate, pen.pad, pen.mcon, pen.diff, pen.rail

    # ---- segment 1: mirror carry stage
    X0, B1, X1, A2, X2, A3, B4, X4, CI, X5 = 185, 405, 685, 905, 1185, 1405, 2335, 2665, 2885, 3085
    diff(X0, X5 + LC)
    for x in (X0, X2):
        lic(x, n=True, hi=True)
        rail(x)
    lic(X1, n=True, hi=True)
    lic(X5, n=True, hi=True)
    lic(X4, n=True, lo=True, hi=True)
    for g in (B1, A2, A3, B4, CI):
        gate(g)
    # ---- segment 2: CO inverter; segment 3: S inverter
    R6, GC, C7 = 3605, 4175, 4375
    diff(R6, C7 + LC)
    lic(R6, n=True, hi=True)
    lic(C7, n=True, hi=True)
    rail(R6)
    gate(GC)
    R8, GS, S9 = 4925, 5145, 5345
    diff(R8, S9 + LC)
    lic(R8, n=True, hi=True)
    lic(S9, n=True, hi=True)
    rail(R8)
    gate(GS)
    # ---- n2 (bottom) and p2 (top) met1 straps between x1 and x5
    for x in (X1, X5):
        li(x, NLICON_Y[0] - 80, x + LC, NLICON_Y[1] + 80)
        li(x - 80, PLICON_HI[0], x + LC + 80, PLICON_HI[1])
        mcon(x, 410)
        mcon(x, PLICON_HI[0])
    c.box("met1", X1 - 60, 380, X5 + LC + 60, 610)
    c.box("met1", X1 - 60, PLICON_HI[0] - 30, X5 + LC + 60, PLICON_HI[1] + 30)
    # ---- B: B1 pad (high lane) with pin li to the 230 track, lower p row to B4
    pad(B1 - 10, HIGH, B1 - 60, B1 + 210)
    b = li(145, HIGH[0] - 80, B1 + 160, 1275)
    li(B1 - 10, HIGH[0] - 80, B1 + 160, PLICON_LO[1])
    li(B1 - 10, PLICON_LO[0], 1800, PLICON_LO[1])
    li(1525, PLICON_LO[0] + 30, B4 + 160, PLICON_LO[1] + 30)       # raised past the A pin
    pad(B4 - 10, LOW, B4 - 60, B4 + 210)
    li(B4 - 10, LOW[0] - 80, B4 + 160, PLICON_LO[1] + 30)
    # ---- A: bridge A2..A3 with the contact over x2; li along the gap to the 2070 track
    pad(X2, LOW, A2, A3 + 150)
    li(X2, LOW[0] - 80, 2155, LOW[1] + 80)
    a = li(1985, LOW[0] - 80, 2155, 1275)
    # ---- CON: x4 strip, lower p row to the GC column, down to the GC pad
    li(X4, NLICON_Y[0] - 80, X4 + LC, PLICON_HI[1] + 80)
    li(X4, PLICON_LO[0], GC + 160, PLICON_LO[1])
    pad(GC - 10, LOW, GC - 60, GC + 210)
    li(GC - 10, LOW[0] - 80, GC + 160, PLICON_LO[1])
    # ---- CI: poly bridge from the CI gate to a contact over r6; pin on the 3910 track
    pad(R6, LOW, CI, R6 + LC + 50)
    ci = li(R6, LOW[0] - 80, 3995, LOW[1] + 80)
    # ---- CO: c7 n + p hi, strip jogged right, gap li to the GS pad over r8
    ox = GC + 160 + 170
    li(C7 - 80, NLICON_Y[0], ox + LC, NLICON_Y[1])
    li(C7 - 80, PLICON_HI[0], ox + LC, PLICON_HI[1])
    li(ox, NLICON_Y[0], ox + LC, PLICON_HI[1])
    pad(R8, LOW, R8 - 50, GS + 150)
    co = li(ox, LOW[0] - 80, R8 + LC, LOW[1] + 80)
    # ---- S: s9 strip, widened right to the 5750 track
    li(S9, NLICON_Y[0] - 80, S9 + LC, PLICON_HI[1] + 80)
    s = li(S9, 1105, 5835, 1275)
    c.pin("A", a, 2070, 1190, "INPUT")
    c.pin("B", b, 230, 1190, "INPUT")
    c.pin("CI", ci, 3910, 850, "INPUT")
    c.pin("CO", co, 4830, 850, "OUTPUT")
    c.pin("S", s, 5750, 1190, "OUTPUT")
    return dedupe(c)

"""pv_fa_ama4: CO = A, S = A.B.CI + CI.!A (13T: CON = !A, CO = !CON,
SN = !(CI.(A.B + CON)) with pull-up pCI || pB-pCON, S = !SN); 10 sites (4.60 x 2.38 = 10.95 um2).

Columns left to right (two diffusion segments):
  c0 Ga R Aa k | j0 Ab j1 B j2 Gb j3 CI j4 SG s
  n: CO -CON- G -A- CON | n2 -A- n3 -B- SN -CON- n2 -CI- G -SN- S
  p: CO -CON- V -A- CON |       V -B- p2 -CON- SN -CI- V -SN- S
The sum-stage nA (Ab) has no p partner: it is an n-only gate at the start of the
second segment, whose p diffusion starts at j1. The two A gates share one poly
bridge in the gap (under the CON strip k) with its contact over j0.
li1: CON from k along the upper gap lane to the Ga pad; SN up j2, along the lower
p row over j3 p to the SG column and down to the SG pad; CO and S strips jogged
outwards. met1 (LEF OBS): CON from k along the top to the Gb pad; n2 joins j0 n and
j3 n along the bottom.
"""
from pavelint.stdcell import NLICON_Y, PLICON_HI, PLICON_LO, Pen, dedupe, frame

LC = 170
LOW = (845, 1015)
HIGH = (950, 1120)


def build(t):
    c = frame(t, "pv_fa_ama4", 10)
    li = lambda *a: c.box("li1", *a)
    ny0, ny1 = t.ndiff_y
    py0, py1 = t.pdiff_y[0], t.pdiff_y[0] + 640

    pen = Pen(c, t)
    lic, gate, pad, mcon = pen.lic, pen.gate, pen.pad, pen.mcon

    # ---- segment 1: CO inverter (gate Ga = CON) and CON inverter (gate Aa = A) share R
    C0, GA, R, AA, K = 215, 435, 635, 855, 1055
    c.box("diff", C0 - 40, ny0, K + LC + 40, ny1)
    c.box("diff", C0 - 40, py0, K + LC + 40, py1)
    lic(C0, n=True, hi=True)
    lic(R, n=True, hi=True)
    lic(K, n=True, lo=True, hi=True)
    gate(GA)
    gate(AA)
    # ---- segment 2: sum stage + S inverter
    J0, AB, J1, B, J2, GB, J3, CI, J4, SG, S = 1575, 1795, 1995, 2215, 2545, 2895, 3095, 3375, 3575, 3855, 4075
    c.box("diff", J0 - 40, ny0, S + LC + 40, ny1)
    c.box("diff", J1 - 40, py0, S + LC + 40, py1)
    lic(J0, n=True)
    lic(J1, hi=True)
    lic(J2, n=True)
    lic(J3, n=True, lo=True)
    lic(J4, n=True, hi=True)
    lic(S, n=True, hi=True)
    gate(AB, p=False, ytop=HIGH[0])
    for x in (B, GB, CI, SG):
        gate(x)
    # ---- rails
    li(R, 0, R + LC, NLICON_Y[1] + 80)                       # y-enclosed straps on R
    li(R, PLICON_HI[0] - 80, R + LC, t.height)
    li(J1 - 80, PLICON_HI[0], J1 + LC + 80, t.height)
    li(J4 - 80, 0, J4 + LC + 80, NLICON_Y[1])
    li(J4 - 80, PLICON_HI[0], J4 + LC + 80, t.height)
    # ---- CO: c0 n + p hi, strip jogged left; pin on the p pad
    li(C0 - 80, NLICON_Y[0], C0 + LC + 80, NLICON_Y[1])
    co = li(C0 - 80, PLICON_HI[0], C0 + LC + 80, 2015)
    li(85, NLICON_Y[0], 255, PLICON_HI[1])
    # ---- CON: k strip, upper lane to the Ga pad; met1 along the top to the Gb pad
    li(K, NLICON_Y[0] - 80, K + LC, 2015)
    pad(GA - 10, HIGH, GA - 60, GA + 210)
    li(GA - 10, HIGH[0] - 80, K + LC, HIGH[1] + 80)
    pad(GB - 10, HIGH, GB - 60, GB + 210)
    li(GB - 10, HIGH[0] - 80, GB + 160, HIGH[1] + 80)
    mcon(K, PLICON_HI[0])
    mcon(GB - 10, HIGH[0])
    c.box("met1", K - 60, PLICON_HI[0] - 30, GB + 190, PLICON_HI[1] + 30)
    c.box("met1", GB - 40, HIGH[0] - 60, GB + 190, PLICON_HI[1] + 30)
    # ---- A: bridge Aa..Ab in the upper lane, contact over j0; pin li reaching the 1610 track
    pad(J0, HIGH, AA, AB + 150)
    a = li(1525, HIGH[0] - 80, J0 + LC, 1275)
    # ---- B: centred pad, pin li reaching the 2070 track
    pad(B - 10, LOW, B - 60, B + 210)
    b = li(1985, LOW[0] - 80, B + 160, 1275)
    # ---- CI: centred pad on the 3450 track
    pad(CI - 10, LOW, CI - 60, CI + 210)
    ci = li(CI - 10, LOW[0] - 80, CI + 160, LOW[1] + 80)
    # ---- SN: j2 strip, lower p row over j3 p to the SG column, down to the SG pad
    li(J2, NLICON_Y[0] - 80, J2 + LC, PLICON_LO[1])
    li(J2, PLICON_LO[0], SG + 160, PLICON_LO[1])
    pad(SG - 10, LOW, SG - 60, SG + 210)
    li(SG - 10, LOW[0] - 80, SG + 160, PLICON_LO[1])
    # ---- n2: j0 n and j3 n through met1 along the bottom
    li(J0, NLICON_Y[0] - 80, J0 + LC, NLICON_Y[1] + 80)
    li(J3 - 160, NLICON_Y[0] - 80, J3 + LC, NLICON_Y[1] + 80)
    mcon(J0, 410)
    mcon(J3 - 160, 410)
    c.box("met1", J0 - 60, 380, J3 + 70, 610)
    # ---- S: s n + p hi, strip jogged right; pin on the 4370 track
    sx = SG + 160 + 170
    li(S - 80, NLICON_Y[0], sx, NLICON_Y[1])
    li(S - 80, PLICON_HI[0], sx, PLICON_HI[1])
    s = li(sx, NLICON_Y[0], 4455, PLICON_HI[1])
    c.pin("A", a, 1610, 1190, "INPUT")
    c.pin("B", b, 2070, 1190, "INPUT")
    c.pin("CI", ci, 3450, 850, "INPUT")
    c.pin("CO", co, 230, 1870, "OUTPUT")
    c.pin("S", s, 4370, 1190, "OUTPUT")
    return dedupe(c)

"""pv_fa_ama1: CO = B | A.CI, S = A.B.CI + CI.!CO (18T: carry stage CON,
sum stage SN, output inverters CO and S); 15 sites (6.90 x 2.38 = 16.42 um2).

Columns left to right (two diffusion segments):
  a INV c3 Bc c2 CIc c1 Ac c0 | k0 As k1 Bs k2 CONs k3 CIs k4 SG s
  n: CO -CON- G -B- CON -CI- n1 -A- G | n2 -A- n3 -B- SN -CON- n2 -CI- G -SN- S
  p: CO -CON- V -B- p1 -CI- CON -A- p1 | p2 -A- V -B- p2 -CON- SN -CI- V -SN- S
The two A gates share one poly bridge in the low gap lane (pad and pin over c0).
li1: CON along the lower p row from the INV pad (c2 strip down to c2 n, c1 p lo);
p1 on the upper p row c2 -> c0; p2 on the lower p row k0 -> k2; SN from k2 n
out right, up to the lower p row, over k3 p lo and k4 to the SG column and pad;
B from a stub after the break along the gap to the Bs pad.
met1 (LEF OBS): CON from c1 along a mid track (1.12-1.335) to the CONs pad;
CI from the CIc pad along the top (1.77-2.00) to the CIs pad; B from the Bc pad
along the bottom (0.38-0.58) to the stub (2.845-3.135); n2 along the bottom
(0.38-0.58) k0 -> k3. The bars leave 0.54 um around the y=0.85 track at the A
(2.53) and B (3.91) pins, room for the router's via1 landing (0.32 x 0.26 met1)
with 0.14 on each side (pin_access.escape; the 0.51 um slot of the first
drawing boxed A and B in: 5 router DRVs in the all_cells block).
"""
from pavelint.stdcell import NLICON_Y, PLICON_HI, PLICON_LO, Pen, dedupe, frame

LC = 170
LOW = (845, 1015)
HIGH = (950, 1120)


def build(t):
    c = frame(t, "pv_fa_ama1", 15)
    li = lambda *a: c.box("li1", *a)
    m1 = lambda *a: c.box("met1", *a)
    ny0, ny1 = t.ndiff_y
    py0, py1 = t.pdiff_y[0], t.pdiff_y[0] + 640

    pen = Pen(c, t)
    lic, gate, pad, mcon = pen.lic, pen.gate, pen.pad, pen.mcon

    # ---- segment 1: CO inverter + carry stage
    A0, INV, C3, BC, C2, CIC, C1, AC, C0 = 185, 405, 605, 1015, 1345, 1565, 2115, 2335, 2535
    c.box("diff", A0 - 40, ny0, C0 + LC + 40, ny1)
    c.box("diff", A0 - 40, py0, C0 + LC + 40, py1)
    lic(A0, n=True, lo=True, hi=True)
    lic(C3, n=True, hi=True)
    lic(C2, n=True, hi=True)
    lic(C1, lo=True)
    lic(C0, n=True, hi=True)
    for x in (INV, BC, CIC, AC):
        gate(x)
    # ---- segment 2: sum stage + S inverter
    K0, AS, K1, BS, K2, CONS, K3, CIS, K4, SG, S = (3175, 3395, 3595, 3815, 4015, 4235, 4695,
                                                    5125, 5325, 6100, 6345)
    c.box("diff", K0 - 40, ny0, S + LC + 40, ny1)
    c.box("diff", K0 - 40, py0, S + LC + 40, py1)
    lic(K0, n=True, lo=True)
    lic(K1, hi=True)
    lic(K2, n=True, lo=True)
    lic(K3, n=True, lo=True)
    lic(K4, n=True, hi=True)
    lic(S, n=True, lo=True, hi=True)
    for x in (AS, BS, CONS, CIS, SG):
        gate(x)
    # ---- rails
    for x in (C3, C0, K4):
        li(x - 80, 0, x + LC + 80, NLICON_Y[1])
    for x in (C3, K1, K4):
        li(x - 80, PLICON_HI[0], x + LC + 80, t.height)
    # ---- CO: strip on a, widened left for the pin
    co = li(145, 280, A0 + LC, 2015)
    # ---- CON (carry): INV pad, column up to the lower p row, row to c1; c2 strip
    pad(525, LOW, INV, 745)
    li(525, LOW[0] - 80, 525 + LC, PLICON_LO[1])
    li(525, PLICON_LO[0], C1 + LC + 80, PLICON_LO[1])
    li(C2, 280, C2 + LC, PLICON_LO[1])
    # ---- p1: upper p row c2 -> c0
    li(C2 - 80, PLICON_HI[0], C0 + LC + 80, PLICON_HI[1])
    # ---- CON (met1): c1 -> mid track -> CONs pad
    mcon(C1, PLICON_LO[0])
    m1(C1 - 60, 1120, C1 + LC + 60, PLICON_LO[1] + 30)
    m1(C1 - 60, 1120, 4925, 1335)
    pad(4695, HIGH, CONS, 4915)
    li(4695, HIGH[0] - 80, 4695 + LC, HIGH[1] + 80)
    mcon(4695, 1030)
    m1(4635, 1000, 4925, 1335)
    # ---- B: Bc pad -> met1 bottom -> stub after the break -> li along the gap -> Bs pad
    pad(1005, LOW, 955, 1225)
    li(1005, LOW[0] - 80, 1005 + LC, LOW[1] + 80)
    mcon(1005, LOW[0])
    m1(945, 380, 1235, LOW[1] + 30)
    m1(945, 380, 3135, 580)
    m1(2845, 380, 3135, 965)
    mcon(2905, 765)
    b = li(2875, 765, 3995, 935)
    pad(3805, LOW, 3755, 4025)
    li(3805, LOW[0] - 80, 3805 + LC, LOW[1] + 80)
    # ---- CI: CIc pad -> met1 top -> CIs pad; pin li out to the 5750 track
    pad(1685, HIGH, CIC, 1905)
    li(1685, HIGH[0] - 80, 1685 + LC, HIGH[1] + 80)
    mcon(1685, 1030)
    m1(1625, 1000, 1915, 2000)
    m1(1625, 1770, 5405, 2000)
    m1(5115, 815, 5405, 2000)
    pad(5175, LOW, CIS, 5395)
    li(5175, LOW[0] - 80, 5175 + LC, LOW[1] + 80)
    mcon(5175, LOW[0])
    ci = li(5175, 765, 5835, 935)
    # ---- A: bridge Ac..As in the low lane, contact over c0
    pad(2445, LOW, AC, AS + 150)
    a = li(2445, LOW[0] - 80, 2445 + LC, LOW[1] + 80)
    # ---- n2: k0 n (li out right) and k3 n through met1 along the bottom
    li(K0 - 80, NLICON_Y[0], 3535, 580)
    mcon(3335, 410)
    m1(3275, 380, 3565, 610)
    m1(3275, 380, 4925, 580)
    li(K3, 280, K3 + LC, 610)
    mcon(K3, 410)
    m1(4635, 380, 4925, 610)
    # ---- p2: lower p row k0 -> k2
    li(K0 - 80, PLICON_LO[0], K2 + LC, PLICON_LO[1])
    li(K2, PLICON_LO[0] - 80, K2 + LC, PLICON_LO[1] + 80)
    # ---- SN: k2 n out right, up to the lower p row, over k3 to the SG column and pad
    li(K2 - 80, NLICON_Y[0], 4525, NLICON_Y[1])
    li(4355, NLICON_Y[0], 4525, PLICON_LO[1])
    li(4355, PLICON_LO[0], 6175, PLICON_LO[1])
    pad(6005, HIGH, 5955, SG + 150)
    li(6005, HIGH[0] - 80, 6175, PLICON_LO[1])
    # ---- S: strip on s, stub right to the 6670 track
    li(S, 280, S + LC, 2015)
    s = li(S, 1105, 6755, 1275)
    c.pin("A", a, 2530, 850, "INPUT")
    c.pin("B", b, 3910, 850, "INPUT")
    c.pin("CI", ci, 5750, 850, "INPUT")
    c.pin("CO", co, 230, 850, "OUTPUT")
    c.pin("S", s, 6670, 1190, "OUTPUT")
    return dedupe(c)

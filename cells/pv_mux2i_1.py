"""pv_mux2i_1: Y = !(S ? A1 : A0), inverting 2:1 mux; 7 sites (3.22 x 2.38 = 7.66 um2).

Static CMOS, 10T, full swing, inputs on gates only:
  SB = !S;  Y = !(A1.S + A0.SB)  (AOI22).

Columns left to right (one diffusion break):
  K0  G(S)  R.hi  G(S)  N1.p.hi  G(A1)  Y0.hi  |  P0.hi  G(SB)  N2.p  G(A0)  Y1.hi
  n: SB -S- VGND -S- n1 -A1- Y  |  VGND -SB- n2 -A0- Y
  p: SB -S- VPWR -S- p1 -A1- VPWR  |  p1 -SB- Y -A0- p1
The two S gates (inverter and AOI) share one poly bridge with its pad over the rail
column R. SB: the K0 strip, then a bar across the top of the gap (over the S pad, N1, the
A1 pad and the break) to the SB pad (high lane, over P0). Y: N2 strip down to the n
licon row, bar to Y1 n; Y0 n joins N2 through a met1 bar along the bottom that stops
short of the A0 access point. p1: N1, P0 and Y1 upper p licons through a met1 bar along
the top. Both met1 bars are LEF OBS. Pads: A1 low lane over Y0, widened left to the
x=1.15 track (its access pad keeps 0.14 from the Y bar); A0 low lane over Y1.
"""
from pavelint.stdcell import NLICON_Y, PLICON_HI, dedupe, frame, gnd_strap, mos_strip, poly_contact, pwr_strap

LC = 170


def build(t):
    c = frame(t, "pv_mux2i_1", 7)
    cols = mos_strip(c, t, "K0 G R.hi G N1.p.hi G Y0.hi | P0.hi G N2.p@2530 G Y1.hi", wp=790)
    k0, gs1, r, gs2, n1, ga1, y0, _, p0, gsb, n2, ga0, y1 = cols
    li = lambda *a: c.box("li1", *a)
    mcon = lambda x, y: c.box("mcon", x, y, x + LC, y + LC)
    gnd_strap(c, r)
    pwr_strap(c, t, r)
    pwr_strap(c, t, y0)
    gnd_strap(c, p0)
    # SB: K0 strip, bar across the top of the gap, SB pad over P0
    li(k0.x0, NLICON_Y[0] - 80, k0.x1, PLICON_HI[1] + 80)
    sbpad = poly_contact(c, p0.x0, "high", (gsb.x0, gsb.x1))
    li(k0.x0, 1265, sbpad.x1, 1435)
    li(sbpad.x0, sbpad.y0, sbpad.x1, 1435)
    # S: one poly bridge over R, pad on it
    s = poly_contact(c, r.x0, "low", (gs1.x0, gs2.x1))
    # A1: pad over Y0, widened left to the x=1.15 track; A0: pad over Y1
    a1 = poly_contact(c, y0.x0, "low", (ga1.x0, ga1.x1), li_x=(1065, y0.x1))
    a0 = poly_contact(c, y1.x0, "low", (ga0.x0, ga0.x1), li_x=(y1.x0, 3075))
    # Y: N2 strip, n licon row bar to Y1 n (x-enclosed), Y0 n (x-enclosed, 0.17 below
    # the A1 pad) and a met1 bar Y0 -> N2
    ys = li(n2.x0, NLICON_Y[0], n2.x1, PLICON_HI[1] + 80)
    li(n2.x0, NLICON_Y[0], y1.x1 + 80, NLICON_Y[1])
    li(y0.x0 - 80, NLICON_Y[0], y0.x1 + 80, 595)
    mcon(y0.x0, 410)
    mcon(n2.x0, 410)
    c.box("met1", y0.x0 - 60, 380, n2.x1 + 60, 610)
    # p1: upper p licons of N1, P0, Y1 and a met1 bar along the top
    for k in (n1, p0, y1):
        li(k.x0, PLICON_HI[0] - 80, k.x1, PLICON_HI[1] + 80)
        mcon(k.x0, PLICON_HI[0])
    c.box("met1", n1.x0 - 60, PLICON_HI[0] - 30, y1.x1 + 60, PLICON_HI[1] + 30)
    c.pin("A0", a0, 2990, 850, "INPUT")
    c.pin("A1", a1, 1150, 850, "INPUT")
    c.pin("S", s, 690, 850, "INPUT")
    c.pin("Y", ys, 2530, 1190, "OUTPUT")
    return dedupe(c)

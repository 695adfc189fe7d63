"""pv_fa_ama5: S = B, CO = A (two buffers; CI is a pin with no device). 8 sites (3.68 x 2.38 = 8.76 um2).

Columns, left to right (three diffusion segments):
  R G(A) na | CO G(na) R G(nb) S | nb G(B) R
The first-stage inverters sit at the cell ends with their input pads over the rail
columns (A pin left, B pin right). The two output inverters share the middle rail
column; each output gate's poly runs in the n/p gap under the CO (S) strip into the
diffusion break, where its poly contact joins the na (nb) strip in li1.
"""
from pavelint.stdcell import (PCON_Y, RULE, dedupe, drain_strip, frame, gnd_strap,
                              mos_strip, poly_contact, pwr_strap)


def build(t):
    c = frame(t, "pv_fa_ama5", 8)
    cols = mos_strip(c, t, "R.hi G na@680 | CO@1230 G R.hi G S@2070 | nb@2620 G R.hi", x_start=175)
    r3, ga, na, _, co, gna, rm, gnb, s, _, nb, gb, r1 = cols
    for r in (r3, rm, r1):
        gnd_strap(c, r)
        pwr_strap(c, t, r)
    na_s = drain_strip(c, na)
    co_s = drain_strip(c, co)
    s_s = drain_strip(c, s)
    nb_s = drain_strip(c, nb)
    ly0, ly1 = PCON_Y["low"]
    e = RULE["li_licon_1d"]
    # input pads over the end rail columns
    a = poly_contact(c, r3.x0, "low", (ga.x0, ga.x1), li_x=(145, r3.x1))
    b = poly_contact(c, r1.x0, "low", (gb.x0, gb.x1), li_x=(2905, r1.x1))
    # na: pad in the left break, poly under the CO strip to gna
    xl = na.x1 + RULE["diff_licon"]
    poly_contact(c, xl, "low", (gna.x0, gna.x1))
    c.box("li1", na.x0, ly0 - e, xl + RULE["licon"], ly1 + e)
    # nb: pad in the right break, poly under the S strip to gnb
    xl = nb.x0 - RULE["diff_licon"] - RULE["licon"]
    poly_contact(c, xl, "low", (gnb.x0, gnb.x1))
    c.box("li1", xl, ly0 - e, nb.x1, ly1 + e)
    # CO pin on track x=1150: widen the strip locally on the p side
    co_pin = c.box("li1", 1065, 1785, co.x1, 1955)
    c.pin("A", a, 230, 850, "INPUT")
    c.pin("B", b, 2990, 850, "INPUT")
    c.pin("CI", c.box("li1", 3365, 1020, 3535, 1360), 3450, 1190, "INPUT")
    c.pin("S", s_s, 2070, 1190, "OUTPUT")
    c.pin("CO", [co_pin, co_s], 1150, 1870, "OUTPUT")
    return dedupe(c)

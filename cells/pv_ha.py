"""pv_ha: S = A ^ B, CO = A & B (16T, both outputs from inverters); 11 sites (5.06 x 2.38 = 12.04 um2).

  N  = nand(A, B)                     4T
  CO = not N                          2T
  X  = oai21(A, B; N) = xnor(A, B)    6T   pull-down (A || B) - N, pull-up (A - B) || N
  S  = not X                          4T   two fingers
Every pfet is 0.79 um (the template's full pdiff band 1.355-2.145), every nfet 0.42 um.

Three diffusion strips (columns left to right):
  c0 GV  X  c2 S  X  c4 GV  N  c6 CO | c7 X  N  c9  A  c11  B  c13 | c14  B  c16  A  c18 GV
  n: G -X- S -X- G -N- CO            | X -N- n2 -A- G -B- n2         | N -B- n1 -A- G
  p: V -X- S -X- V -N- CO            | X -N- V -A- p1 -B- X          | V -B- N -A- V
Poly bridges in the n/p gap join the two X gates (pad over c0), the two N gates across
c6 | c7 (pad leaning left of the N gate in the OAI) and the two B gates across c13 | c14
(pad leaning right of the NAND's B gate); the OAI's A gate has a centred pad, the NAND's
A gate a pad over c18.
li1: S and CO are drain strips (CO with a stub to its pin track); X joins c7 (through a
strip in the break) and c13 along the lower p row; N joins c14 (strip in the break) and
c16 along the lower p row.  met1 (LEF OBS): X from c7 along the bottom to its pad at c0;
n2 c9 - c13 along the bottom; N from c16 along the top to its pad; A from the OAI pad
along the lower p row to the strip over c18 that carries the NAND's A pad.
"""
from pavelint.stdcell import dedupe, frame

LC = 170                     # licon / mcon size
GL = 150                     # gate length
NL = (340, 510)              # n diffusion licon row
NLI = (260, 590)             # its li1 (0.08 along y)
PDIFF = (1355, 2145)         # pfet W 0.79: the template's whole pdiff band
PLO = (1415, 1585)           # lower p licon row
PHI = (1765, 1935)           # upper p licon row
PAD = (845, 1015)            # poly licon lane in the n/p gap
PADLI = (765, 1095)          # its li1 (0.08 along y)
PADPOLY = (765, 1095)        # its poly (0.08 along y)
MB = (380, 610)              # met1 bottom lane (mcon 410..580 on the n row li1)
MLO = (1385, 1615)           # met1 over the lower p row
MHI = (1770, 2000)           # met1 top lane (mcon 1800..1970)


def build(t):
    W = 11 * t.site
    c = frame(t, "pv_ha", 11)
    box = c.box
    ny0, ny1 = t.ndiff_y
    # column left edges: contacts 170 wide, gates 150, contact-gate 50
    x = {}
    pos = 175
    for name in ("c0", "g1", "c2", "g3", "c4", "g5", "c6"):
        x[name] = pos
        pos += LC + 50 if name[0] == "c" else GL + 50
    pos = x["c6"] + LC + 360
    for name in ("c7", "g8", "c9", "g10", "c11", "g12", "c13"):
        x[name] = pos
        pos += LC + 50 if name[0] == "c" else GL + 50
    pos = x["c13"] + LC + 350
    for name in ("c14", "g15", "c16"):
        x[name] = pos
        pos += LC + 50 if name[0] == "c" else GL + 50
    x["g17"] = x["c16"] + LC + 110
    x["c18"] = x["g17"] + GL + 50

    def X0(n):
        return x[n]

    def X1(n):
        return x[n] + (LC if n[0] == "c" else GL)

    # ---- diffusion and gates
    for a, b in (("c0", "c6"), ("c7", "c13"), ("c14", "c18")):
        box("diff", X0(a) - 40, ny0, X1(b) + 40, ny1)
        box("diff", X0(a) - 40, PDIFF[0], X1(b) + 40, PDIFF[1])
    for g in ("g1", "g3", "g5", "g8", "g10", "g12", "g15", "g17"):
        box("poly", X0(g), ny0 - 130, X1(g), PDIFF[1] + 130)

    def nlic(cn):
        box("licon1", X0(cn), NL[0], X1(cn), NL[1])

    def plic(cn, row):
        box("licon1", X0(cn), row[0], X1(cn), row[1])

    def mcon(x0, y0):
        box("mcon", x0, y0, x0 + LC, y0 + LC)

    def gnd(cn):
        nlic(cn)
        box("li1", X0(cn) - 80, 0, X1(cn) + 80, NL[1])

    def pwr(cn):
        plic(cn, PHI)
        box("li1", X0(cn) - 80, PHI[0], X1(cn) + 80, t.height)

    def pad(xl, poly_x0, poly_x1):
        """Poly licon at x = xl in the gap lane on poly spanning poly_x0..poly_x1; li1 0.08 along y."""
        box("poly", poly_x0, PADPOLY[0], poly_x1, PADPOLY[1])
        box("licon1", xl, PAD[0], xl + LC, PAD[1])
        return box("li1", xl, PADLI[0], xl + LC, PADLI[1])

    box("npc", 0, 745, W, 1220)

    # ---- rails
    for cn in ("c0", "c4", "c18"):
        gnd(cn)
        pwr(cn)
    gnd("c11")
    pwr("c9")
    pwr("c14")

    jx = X0("c7") - 190                                       # X strip in the break
    # ---- X: pad over c0 on the X bridge; met1 from c7 n along the bottom, up at c0
    pad(X0("c0"), X0("c0") - 50, X1("g3"))
    mcon(X0("c0"), PAD[0])
    box("met1", X0("c0") - 30, MB[0], X1("c0") + 30, PAD[1] + 60)
    box("met1", X0("c0") - 30, MB[0], jx + LC + 60, MB[1])
    nlic("c7")
    plic("c7", PLO)
    plic("c7", PHI)
    box("li1", jx, NLI[0], X1("c7"), NLI[1])
    box("li1", jx, NLI[0], jx + LC, PLO[1])
    box("li1", jx, PLO[0] - 80, X1("c7"), PLO[1])
    box("li1", jx, PLO[0], X1("c13"), PLO[1])
    box("li1", X0("c7"), PLO[0] - 80, X1("c7"), PHI[1] + 80)
    mcon(jx, 410)
    plic("c13", PLO)
    plic("c13", PHI)
    box("li1", X0("c13"), PLO[0] - 80, X1("c13"), PHI[1] + 80)

    # ---- S: drain strip at c2 (over the X bridge), pin on the lower p row
    nlic("c2")
    plic("c2", PLO)
    plic("c2", PHI)
    box("li1", X0("c2"), NLI[0], X1("c2"), PHI[1] + 80)
    s = box("li1", X0("c2"), PLO[0] - 80, X1("c2") + 10, PLO[1] + 80)

    # ---- CO: drain strip at c6, stub in the gap to the 1150 track
    nlic("c6")
    plic("c6", PLO)
    plic("c6", PHI)
    box("li1", X0("c6"), NLI[0], X1("c6"), PHI[1] + 80)
    co = box("li1", 1065, 1105, X1("c6"), 1275)

    # ---- N: bridge g5..g8, pad leaning left of g8; NAND: c14 n -> strip in the break -> lower p row -> c16
    box("poly", X0("g5"), PADPOLY[0], X1("g8"), PADPOLY[1])
    npx = X0("g8") - 70
    pad(npx, npx - 50, X1("g8"))
    mcon(npx, PAD[0])
    box("met1", npx - 30, PAD[0] - 60, npx + LC + 30, MHI[1])
    nlic("c14")
    kx = X0("c14") - 70
    box("li1", kx, NLI[0], X1("c14"), NLI[1])
    box("li1", kx, NLI[0], kx + LC, PLO[1])
    box("li1", kx, PLO[0], X1("c16"), PLO[1])
    plic("c16", PLO)
    plic("c16", PHI)
    box("li1", X0("c16"), PLO[0] - 80, X1("c16"), PHI[1] + 80)
    mcon(X0("c16"), 1800)
    box("met1", npx - 30, MHI[0], X1("c16") + 60, MHI[1])

    # ---- n2: c9 n and c13 n along the bottom
    nlic("c9")
    box("li1", X0("c9"), NLI[0], X1("c9"), NLI[1])
    mcon(X0("c9"), 410)
    nlic("c13")
    box("li1", X0("c13"), NLI[0], X1("c13"), NLI[1])
    mcon(X0("c13"), 410)
    box("met1", X0("c9") - 60, MB[0], X1("c13") + 60, MB[1])

    # ---- B: bridge g12..g15 across the break, pad leaning right of g15
    bpx = X0("g15") + 50
    box("poly", X0("g12"), PADPOLY[0], X1("g15"), PADPOLY[1])
    pad(bpx, X0("g15"), bpx + LC + 50)
    b = box("li1", bpx, PADLI[0], X0("c18") - 170, PADLI[1])

    # ---- A: centred pad on g10, pad over c18 for g17; met1 along the lower p row
    apx = X0("g10") - 10
    pad(apx, apx - 50, apx + LC + 50)
    mcon(apx, PAD[0])
    box("met1", apx - 30, PAD[0] - 60, apx + LC + 30, MLO[1])
    pad(X0("c18"), X0("g17"), X1("c18") + 50)
    box("li1", X0("c18"), PADLI[0], X1("c18"), 1595)
    a = box("li1", X0("c18"), PADLI[0], 4915, PADLI[1])
    mcon(X0("c18"), 1415)
    box("met1", apx - 30, MLO[0], X1("c18") + 60, MLO[1])

    c.pin("A", a, 4830, 850, "INPUT")
    c.pin("B", b, 4370, 850, "INPUT")
    c.pin("CO", co, 1150, 1190, "OUTPUT")
    c.pin("S", s, 690, 1530, "OUTPUT")
    return dedupe(c)

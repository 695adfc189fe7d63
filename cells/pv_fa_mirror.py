"""pv_fa_mirror: exact full adder, the 28T conventional mirror adder (24T + output inverters).
S = A ^ B ^ CI, CO = maj(A, B, CI).

One diffusion strip per side follows an Euler path shared by the n and p networks
(n node / p node per contact; GND is VGND below and VPWR above):

  S -SN- GND -A- n5 -CI- GND -CI- . -A- . -B- SN -CON- n5 -B- GND -B- n2 -CI- CON -B- . -A- GND -A- n2 | GND -CON- CO
  '---S inv---'  '------------------ sum stage (14T) -----------------' '------------- carry stage (10T) ----------'   '-CO inv-'

Same-net gates around a rail column (CI, B, A) share one poly bridge with its pad over
that column. Which lane carries which net was found by pavelint.lanecell's router
(negotiated congestion over every choice of pin pad); the compactor places every
column at the smallest legal x. The search over Euler paths that chose this order is
described in cells/DRAWING.md.
"""
from pavelint import lanecell

ORDER = ("c:S g:SN c:GND g:A c:n5/p5 h:CI c:GND h:CI g:A g:B c:SN g:CON c:n5/p5 h:B c:GND h:B "
         "c:n2/p2 g:CI c:CON g:B h:A c:GND h:A c:n2/p2 | c:GND g:CON c:CO")
PINS = [("A", "INPUT"), ("B", "INPUT"), ("CI", "INPUT"), ("CO", "OUTPUT"), ("S", "OUTPUT")]
PIN_COLUMNS = {"A": 3, "B": 19, "CI": 17, "CO": 27, "S": 0}
PAD_LEAN = {1: -60, 3: 0, 8: 60, 9: 60, 11: 60, 17: 0, 19: -60, 26: 0}


def build(t):
    spec = lanecell.parse("pv_fa_mirror", ORDER, PINS)
    return lanecell.build(t, spec, PIN_COLUMNS, adj=8.0, seed=0, pad_dx=PAD_LEAN)

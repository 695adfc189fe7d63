"""pv_fa_mirror: exact full adder, the 28T conventional mirror adder (24T + output inverters).
S = A ^ B ^ CI, CO = maj(A, B, CI).

One diffusion strip per side follows an Euler path shared by the n and p networks
(n node / p node per contact; GND is VGND below and VPWR above):

  S -SN- GND -A- n5 -CI- GND -CI- . -A- . -B- SN -CON- n5 -B- GND -B- n2 -A- GND -A- . -B- CON -CI- n2 | GND -CON- CO
  '---S inv---'  '------------------ sum stage (14T) -----------------' '------------- carry stage (10T) ----------'   '-CO inv-'
17 sites = 7.82 x 2.38 um = 18.61 um2 (sky130_fd_sc_hd__fa_1: 16 hd sites = 20.02 um2).

Same-net gates around a rail column (CI, B, A) share one poly bridge with its pad over
that column. Which lane carries which net was found by pavelint.lanecell's router
(negotiated congestion over every choice of pin pad); the compactor places every
column at the smallest legal x, and each pin column at the smallest x that puts some
track within reach of its label (tight_pins). The search over Euler paths that chose this
order is described in cells/DRAWING.md; the route table was then improved by
tools/fa_mirror_anneal.py (rip-up and reroute of one or two nets at a time, scored by
the exact compaction), which took the cell from 18 to 17 sites.
"""
from pavelint import lanecell

ORDER = ("c:S g:SN c:GND g:A c:n5/p5 h:CI c:GND h:CI g:A g:B c:SN g:CON c:n5/p5 h:B c:GND h:B "
         "c:n2/p2 h:A c:GND h:A g:B c:CON g:CI c:n2/p2 | c:GND g:CON c:CO")
PINS = [("A", "INPUT"), ("B", "INPUT"), ("CI", "INPUT"), ("CO", "OUTPUT"), ("S", "OUTPUT")]
PIN_COLUMNS = {'A': 3, 'B': 20, 'CI': 22, 'CO': 27, 'S': 0}
PAD_LEAN = {1: 60, 3: 60, 8: 60, 9: 60, 11: 60, 20: 60, 22: 0, 26: -60}
# lane -> net per column ('.' free, '*' mcon on that li1 lane); found by tools/fa_mirror_anneal.py
ROUTE = {
    'T1': '. . . . n5 n5 n5 n5 n5 n5 n5 n5 n5 . . . n2 n2 n2 n2 n2 n2 n2 n2 . . . .',
    'Mlo': '. . . . . . CI CI CI CI CI CI CI CI CI CI CI CI CI CI CI CI CI CI CI . . .',
    'Mmid': '. . . . . . CI . A B B B B B B . A A A . . . . . CI . . .',
    'Mhi': '. . . . p5 p5 p5 . A A A A A A A A A . . . . . . . . . . .',
    'T4': '. . . . p5 . p5 p5 p5 p5 p5 p5 p5 . . . p2 p2 p2 p2 p2 p2 p2 p2 . . . .',
    'nli': '. . . . .* . . . . . . . .* . . . .* . . CON CON . . .* . . . .',
    'a': 'S . . A A A A A A . SN CON CON CON CON CON CON CON CON CON . CON CON CON CON CON CON CO',
    'b': 'S . . . . . .* . .* .* SN . . . .* . . . .* . . . . CI CI* . . CO',
    'c': 'S SN SN SN SN SN SN SN SN . SN . . . B B B B B B B CON CON CON CON CON CON CO',
    'pli': '. . . . .* . . . SN SN . . .* . . . .* . . . . . . .* . . . .',
}


def build(t):
    spec = lanecell.parse("pv_fa_mirror", ORDER, PINS)
    return lanecell.build(t, spec, PIN_COLUMNS, pad_dx=PAD_LEAN, table=ROUTE, tight_pins=True)

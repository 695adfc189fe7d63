"""pv_xor3_1: X = A ^ B ^ C, static full-swing CMOS (26T): the sum half of the mirror
adder and an output inverter.
  CON = not maj(A, B, C)                 carry stage, 10T (mirror: n and p networks alike)
  SN  = not(A.B.C + CON.(A + B + C))     sum stage, 14T (mirror)
  X   = not SN                           2T
Every output is driven through a complementary network to a rail for every input (no
pass transistors, no ratioed logic); nfets 0.42, pfets 0.64, single fingers.

One diffusion strip per side follows an Euler path shared by the n and p networks
(n node / p node per contact; GND is VGND below and VPWR above):

  X -SN- GND -A- n5 -C- GND -C- . -A- . -B- SN -CON- n5 -B- GND -B- . -A- CON -C- n2 -A- GND -B- n2
  '-X inv-'  '------------------- sum stage (14T) ----------------'  '------- carry stage (10T) ------'
16 sites = 7.36 x 2.38 um = 17.52 um2 (sky130_fd_sc_hd__xor3_1: 8.74 x 2.72 = 23.77 um2, so 0.74x).

Same-net gates around a rail column (C, B) share one poly bridge with its pad over that
column. Drawn by pavelint.lanecell; the order, pins and route table were found by
tools/xor3_search.py (every Euler order of the two stages, routed with every choice of
pin pad) and the route improved by rip-up and re-route against the exact compaction
(tools/fa_mirror_anneal.py's improve()).
"""
from pavelint import lanecell

ORDER = ("c:X g:SN c:GND g:A c:n5/p5 h:C c:GND h:C g:A g:B c:SN g:CON c:n5/p5 h:B c:GND h:B "
         "g:A c:CON g:C c:n2/p2 g:A c:GND g:B c:n2/p2")
PINS = [("A", "INPUT"), ("B", "INPUT"), ("C", "INPUT"), ("X", "OUTPUT")]
PIN_COLUMNS = {'A': 3, 'B': 9, 'C': 18, 'X': 0}
PAD_LEAN = {1: 60, 3: 60, 8: 60, 9: 60, 11: 60, 16: 60, 18: -60, 20: 0, 22: 0}
ROUTE = {
    'T1': '. . . . n5 n5 n5 n5 n5 n5 n5 n5 n5 . C C C CON CON CON CON CON CON CON',
    'Mlo': '. . . . . . C C C C C C C C C . B B B B B B . CON',
    'Mmid': '. . . . . A C A . . . . CON . B B B . . . . B . CON',
    'Mhi': '. . . . . A A A . . . . CON CON CON . . CON CON CON CON CON CON CON',
    'T4': '. . . . . p5 p5 p5 p5 p5 p5 p5 p5 . CON CON CON CON . p2 p2 p2 p2 p2',
    'nli': '. . . . .* . . . SN SN . . .* . . . C* .* . . n2 . . .',
    'a': 'X SN SN SN SN SN SN SN SN B B B B B B . C C C . n2 n2 n2 n2',
    'b': 'X . . . A A* .* A* . . . . CON* . .* . . . . . . B* . .',
    'c': 'X SN SN SN SN SN SN SN A A A A A A A A A A A A A . . .',
    'pli': '. . . . . p5* . SN SN SN . . .* . . . . .* . .* . . . .*',
}


def build(t):
    spec = lanecell.parse("pv_xor3_1", ORDER, PINS)
    return lanecell.build(t, spec, PIN_COLUMNS, pad_dx=PAD_LEAN, table=ROUTE, tight_pins=True)

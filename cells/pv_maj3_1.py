"""pv_maj3_1: X = maj(A, B, C) = A.B + C.(A + B); 8 sites (3.68 x 2.38 = 8.76 um2).

Mirror-style inverting majority stage (10T, the carry stage of a mirror adder) and an
output inverter (2T):  XN = !(A.B + C.(A + B));  X = !XN.
  pull-down  nA-nB series  ||  (nA || nB) series nC
  pull-up    pA-pB series  ||  (pA || pB) series pC        (mirror of the pull-down)
One diffusion strip per side on the Euler path shared by both networks:

  n: X -XN- VGND -A- s -B- XN -C- n2 -A- VGND -B- n2
  p: X -XN- VPWR -A- s' -B- XN -C- p2 -A- VPWR -B- p2

The output inverter shares the rail column with the series A-B stack. Drawn by
pavelint.lanecell: XN in met1 along the top and bottom from its contact to the
inverter's pad, n2 and p2 likewise between the two end contacts, the two A gates joined
along lane a and the two B gates along lane c. The order and the route table were found
by enumerating every Euler path of the pull-down network and routing each with every
choice of input pad (inputs on gate pads, the output on its own full-height contact).
"""
from pavelint import lanecell

ORDER = "c:X/X g:XN c:GND g:A g:B c:XN/XN g:C c:n2/p2 g:A c:GND g:B c:n2/p2"
PINS = [("A", "INPUT"), ("B", "INPUT"), ("C", "INPUT"), ("X", "OUTPUT")]
PIN_COLUMNS = {"A": 3, "B": 4, "C": 6, "X": 0}
PAD_LEAN = {1: 0, 3: -60, 4: 60, 6: -60, 8: 0, 10: 60}
ROUTE = {
    'T1': '. XN XN XN XN XN . n2 n2 n2 n2 n2',
    'Mlo': '. . . . . . . . . . . .',
    'Mmid': '. . . . . . . . . . . .',
    'Mhi': '. . . . . . . . . . . .',
    'T4': '. XN XN XN XN XN . p2 p2 p2 p2 p2',
    'nli': '. XN* . . . .* . .* . . . .*',
    'a': 'X XN . A A A A A A . . .',
    'b': 'X . . . . . . . . . . .',
    'c': 'X XN . . B B B B B B B .',
    'pli': '. XN* . . . .* . .* . . . .*',
}


def build(t):
    spec = lanecell.parse("pv_maj3_1", ORDER, PINS)
    return lanecell.build(t, spec, PIN_COLUMNS, pad_dx=PAD_LEAN, table=ROUTE)

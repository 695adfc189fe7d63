"""pv_cmp42: exact 4:2 compressor, two 28T mirror full adders in one row (56 transistors).
  FA a: (X1, X2, X3) -> S1 (internal), COUT      FA b: (S1, X4, CIN) -> SUM, CARRY
  X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT); COUT does not depend on CIN.
38 sites = 17.48 x 2.38 um = 41.60 um2 (2 x sky130_fd_sc_hd__fa_1 = 40.04 um2).

Each adder is pv_fa_mirror's Euler order (FA a mirrored, so that S1 meets FA b in the
middle), drawn by pavelint.lanecell. The route table was found by the lane router over
random choices of pin pads (search script in tools/fa_mirror_search.py's manner) and is
stored here, so the cell does not depend on the router's heuristics.
"""
from pavelint import lanecell

ORDER = ('c:COUT g:CON_a c:GND | c:n2_a/p2_a g:X3 c:CON_a g:X2 h:X1 c:GND h:X1 c:n2_a/p2_a h:X2 '
         'c:GND h:X2 c:n5_a/p5_a g:CON_a c:SN_a g:X2 g:X1 h:X3 c:GND h:X3 c:n5_a/p5_a g:X1 c:GND '
         'g:SN_a c:S1 | c:SUM g:SN_b c:GND g:S1 c:n5_b/p5_b h:CIN c:GND h:CIN g:S1 g:X4 c:SN_b '
         'g:CON_b c:n5_b/p5_b h:X4 c:GND h:X4 c:n2_b/p2_b h:S1 c:GND h:S1 g:X4 c:CON_b g:CIN '
         'c:n2_b/p2_b | c:GND g:CON_b c:CARRY')
PINS = [("X1", "INPUT"), ("X2", "INPUT"), ("X3", "INPUT"), ("X4", "INPUT"), ("CIN", "INPUT"),
        ("SUM", "OUTPUT"), ("CARRY", "OUTPUT"), ("COUT", "OUTPUT")]
PIN_COLUMNS = {'X1': 24, 'X2': 18, 'X3': 5, 'X4': 38, 'CIN': 51, 'SUM': 29, 'CARRY': 56, 'COUT': 0}
PAD_LEAN = {1: 60, 5: 0, 7: -60, 16: -60, 18: -60, 19: 0, 24: 60, 26: -60, 30: -60, 32: 60, 37: 0, 38: 60, 40: 60, 49: 60, 51: 60, 55: -60}
ROUTE = {
    'T1': '. . . . n2_a n2_a n2_a n2_a n2_a n2_a n2_a n2_a . . . n5_a n5_a n5_a n5_a n5_a n5_a n5_a n5_a n5_a . . . S1 . . . . . n5_b n5_b n5_b n5_b n5_b n5_b n5_b n5_b n5_b CIN CIN CIN CIN CIN CIN CIN CIN CON_b . n2_b n2_b n2_b . .',
    'Mlo': '. . . X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 . . . . . S1 S1 S1 S1 S1 . . . CIN CIN CIN CIN CIN CIN CIN CIN . CON_b CON_b CON_b CON_b CON_b CON_b CON_b CON_b CON_b CON_b n2_b . .',
    'Mmid': '. . . X3 . . . . . X1 . . . . . . . . . . X1 X3 X1 . . . . S1 . . . S1 S1 . . CIN S1 . . . CON_b CON_b CON_b CON_b CON_b . . S1 n2_b . . . . CON_b n2_b . .',
    'Mhi': '. . . . . . . . . X1 X1 X1 X1 X1 X1 X1 X1 X1 X1 X1 X1 X1 X1 . . . . S1 . . . . S1 S1 S1 S1 S1 S1 S1 S1 S1 S1 S1 S1 S1 S1 S1 S1 n2_b n2_b n2_b n2_b n2_b n2_b n2_b . .',
    'T4': '. . . . p2_a p2_a p2_a p2_a p2_a p2_a p2_a p2_a . . . p5_a p5_a p5_a p5_a p5_a p5_a p5_a p5_a p5_a . . . S1 . . . . . p5_b p5_b p5_b p5_b p5_b p5_b p5_b p5_b p5_b . . . p2_b p2_b p2_b p2_b p2_b p2_b p2_b p2_b . . . .',
    'nli': '. . . . .* CON_a . . . . . .* . . . .* . . SN_a SN_a SN_a . . .* . . . .* . . . . . .* . . SN_b SN_b SN_b . . .* . . . . . . . CIN* .* . .* . . . .',
    'a': 'COUT CON_a CON_a CON_a CON_a CON_a . X2 X2 X2 X2 X2 . X2 X2 X2 X2 X2 X2 . SN_a SN_a SN_a SN_a SN_a SN_a SN_a . . SUM SN_b SN_b SN_b SN_b SN_b SN_b SN_b . . . . . . . . n2_b n2_b n2_b n2_b CIN CIN CIN . . . . CARRY',
    'b': 'COUT . . X3* X3 . . . . .* . X2 X2 . . CON_a . . . . X1* .* X1* X1 . . . . . SUM . . .* SN_b . .* S1* . . . .* . X4 . . . . .* n2_b* . . . . CON_b* CON_b . CARRY',
    'c': 'COUT CON_a CON_a CON_a CON_a CON_a . . CON_a CON_a CON_a CON_a CON_a CON_a CON_a CON_a . . . . SN_a SN_a SN_a SN_a SN_a SN_a SN_a . . SUM . . . SN_b SN_b SN_b SN_b . X4 X4 X4 X4 X4 X4 X4 X4 X4 X4 X4 X4 . CON_b CON_b CON_b . . CARRY',
    'pli': '. . . . .* CON_a . CON_a CON_a . . .* . . . .* . . SN_a SN_a SN_a . . .* . . . .* . . . . . .* . . SN_b SN_b SN_b . . .* . . . .* . . . . . CON_b .* . . . .',
}


def build(t):
    spec = lanecell.parse("pv_cmp42", ORDER, PINS)
    return lanecell.build(t, spec, PIN_COLUMNS, pad_dx=PAD_LEAN, table=ROUTE)

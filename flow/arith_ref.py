"""Reference arithmetic of the blocks, from the cells' specified functions
(pavelint.arith.functions), independent of any Verilog model."""
from __future__ import annotations

from pavelint.arith.functions import fa_ama5, fa_exact

RCA8_APPROX_BITS = 4   # bits 0..3 on pv_fa_ama5, bits 4..7 on pv_fa_mirror


def rca8_approx(a: int, b: int) -> int:
    """Ripple of the cells' functions: bits 0-3 AMA5 (S = B, CO = A), bits 4-7 exact, carry-in 0."""
    c, s = 0, 0
    for i in range(8):
        fa = fa_ama5 if i < RCA8_APPROX_BITS else fa_exact
        si, c = fa((a >> i) & 1, (b >> i) & 1, c)
        s |= si << i
    return s | (c << 8)


def rca8_error_stats() -> dict:
    """Over all 2^16 inputs: error rate, mean error, mean |error|, worst |error| vs a + b."""
    n = err = 0
    tot = tot_abs = worst = 0
    for a in range(256):
        for b in range(256):
            e = rca8_approx(a, b) - (a + b)
            n += 1
            err += e != 0
            tot += e
            tot_abs += abs(e)
            worst = max(worst, abs(e))
    return {"error_rate": err / n, "mean_error": tot / n, "mean_abs_error": tot_abs / n, "max_abs_error": worst}

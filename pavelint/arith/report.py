"""Write reports/arith.md and reports/arith_*.png.

    python3 -m pavelint.arith.report [--cells DIR] [--out DIR]
"""
from __future__ import annotations

import argparse
import sys
from itertools import product
from pathlib import Path

from .cdl import CdlError, cdl_path, read_cell
from .error import (CELLS_DIR, closed_form_mean, enumerate_cell, eta_accuracy,
                    exhaustive_stats, fa_tables, normalised_error, propagated_stats)
from .functions import APPROX_CELLS, CELLS, paper_row

ROOT = Path(__file__).resolve().parents[2]

NE_SAMPLES, NE_SEED = 20000, 3
ETA_SAMPLES, ETA_SEED = 50000, 2


def _fmt(x) -> str:
    return f"{float(x):.6g}"


def cell_section(cells_dir: Path):
    lines = ["## Cells (switch-level enumeration of cells/*.cdl)", "",
             "| cell | transistors | rows | clean | degraded rows | matches expected |",
             "|---|---|---|---|---|---|"]
    rows_by_cell = {}
    problems = []
    for name, spec in CELLS.items():
        sub = read_cell(cdl_path(cells_dir, name), name)
        rows = enumerate_cell(name, cells_dir)
        rows_by_cell[name] = rows
        clean = all(r.clean for r in rows)
        ok = clean and all(r.logic() == spec.expected(r.inputs) for r in rows)
        deg = sum(r.degraded for r in rows)
        if not ok or (deg and not spec.degraded_ok):
            problems.append(name)
        lines.append(f"| {name} | {len(sub.transistors)} | {len(rows)} | {'yes' if clean else 'NO'} "
                     f"| {deg} | {'yes' if ok else 'NO'} |")
    lines += ["", "Values: 0/1 full level, 0w/1w degraded (0 through a pfet, 1 through an nfet),",
              "Z floating, X fight or unknown.", ""]
    # full adders side by side
    fas = ["pv_fa_mirror"] + list(APPROX_CELLS.values()) + ["pv_fa_9t"]
    head = "| A B CI | " + " | ".join(n.replace("pv_fa_", "") + " S,CO" for n in fas) + " |"
    lines += [head, "|---" * (len(fas) + 1) + "|"]
    for i in range(8):
        vec = rows_by_cell[fas[0]][i].inputs
        cells = [",".join(rows_by_cell[n][i].outputs) for n in fas]
        lines.append(f"| {' '.join(map(str, vec))} | " + " | ".join(cells) + " |")
    lines.append("")
    for name in ("pv_ha", "pv_xor2", "pv_xnor2", "pv_eta_xor", "pv_eta_csgc", "pv_cmp42"):
        spec = CELLS[name]
        rows = rows_by_cell[name]
        cols = []
        for j, o in enumerate(spec.outputs):
            cols.append(f"{o}=" + " ".join(r.outputs[j] for r in rows))
        lines.append(f"- {name} ({','.join(spec.inputs)} = 0..{len(rows) - 1}): " + "; ".join(cols))
    lines.append("")
    return lines, problems


def table1_section(cells_dir: Path):
    lines = ["## Approximations vs reference 001 Table I / Table II (choice 2)", "",
             "Per row A B Cin: enumerated S,CO; `x` marks an output that differs from the exact",
             "adder; `!` would mark a row where the enumeration differs from the paper's table.", "",
             "| A B Cin | exact | " + " | ".join(f"ama{i}" for i in APPROX_CELLS) + " |",
             "|---" * (len(APPROX_CELLS) + 2) + "|"]
    rows = {i: enumerate_cell(n, cells_dir) for i, n in APPROX_CELLS.items()}
    exact = enumerate_cell("pv_fa_mirror", cells_dir)
    summary = []
    diffs = {i: 0 for i in APPROX_CELLS}
    errs = {i: [0, 0] for i in APPROX_CELLS}
    for r in range(8):
        ex = exact[r].logic()
        cells = []
        for i in APPROX_CELLS:
            got = rows[i][r].logic()
            mark = ""
            for j in (0, 1):
                if got[j] != ex[j]:
                    errs[i][j] += 1
            if got != paper_row(i, r):
                diffs[i] += 1
                mark = "!"
            cells.append(",".join(f"{v}{'x' if v != e else ''}" for v, e in zip(got, ex)) + mark)
        lines.append(f"| {' '.join(map(str, exact[r].inputs))} | {ex[0]},{ex[1]} | " + " | ".join(cells) + " |")
    for i in APPROX_CELLS:
        summary.append(f"ama{i}: {8 - diffs[i]}/8 rows agree with the paper; "
                       f"errors S {errs[i][0]}, CO {errs[i][1]}")
    lines += [""] + ["- " + s for s in summary] + [""]
    return lines, diffs


def error_section(out: Path, cells_dir: Path, plots: bool):
    t = fa_tables(cells_dir)
    ex = t["exact"]
    lines = ["## Mean error and variance of an RCA with k approximate LSBs", "",
             "e = approximate - exact over the (n+1)-bit result, carry-in 0, uniform operands.",
             "n = 8: exhaustive over all 2^16 operand pairs (bit-sliced, exact fractions).",
             "n = 16, 32: exact probability propagation of the (approximate carry, exact carry)",
             "state with the first and second error moments per state (no sampling).", "",
             "| k | " + " | ".join(f"ama{i} mean / var" for i in APPROX_CELLS) + " |",
             "|---" * (len(APPROX_CELLS) + 1) + "|"]
    mean8 = {}
    for k in range(1, 9):
        cells = []
        for i in APPROX_CELLS:
            m, v = exhaustive_stats(8, k, t[i], ex)
            mean8[(i, k)] = m
            cells.append(f"{m} / {_fmt(v)}")
        lines.append(f"| {k} | " + " | ".join(cells) + " |")
    # n = 16 / 32 by propagation
    prop = {}
    for n, ks in ((16, (8, 12, 16)), (32, (8, 16, 24, 32))):
        for i in APPROX_CELLS:
            for k in ks:
                prop[(n, i, k)] = propagated_stats(n, k, t[i], ex)
    for i in APPROX_CELLS:
        for k in range(1, 9):
            if propagated_stats(32, k, t[i], ex)[0] != mean8[(i, k)]:
                raise AssertionError(f"propagation and exhaustive disagree: ama{i} k={k}")
    lines += ["", "Propagated (exact) values; n = 16 and n = 32 give the same numbers for the",
              "same k (the upper exact part only passes the carry on), and for k <= 8 they equal the",
              "exhaustive n = 8 table above (checked).", "",
              "| n | k | " + " | ".join(f"ama{i} mean / var" for i in APPROX_CELLS) + " |",
              "|---" * (len(APPROX_CELLS) + 2) + "|"]
    for (n, ks) in ((16, (12, 16)), (32, (24, 32))):
        for k in ks:
            lines.append(f"| {n} | {k} | " + " | ".join(
                f"{_fmt(prop[(n, i, k)][0])} / {_fmt(prop[(n, i, k)][1])}" for i in APPROX_CELLS) + " |")
    # closed forms
    lines += ["", "### Reference 001 appendix closed forms", "",
              "Final lines compared (y = k): approximation 1 `= 0.`, 2 `= \\frac{y}{4}.`,",
              "3 `= 1 - 2^{-y}.`, 4 `= \\frac{1-2^{y-1}}{4}.`, 5 `= \\frac{1}{2}.`", ""]
    agree = []
    for i in APPROX_CELLS:
        bad = [k for k in range(1, 17)
               if propagated_stats(16, k, t[i], ex)[0] != closed_form_mean(i, k)]
        agree.append(f"- ama{i}: final closed form {'agrees exactly for k = 1..16' if not bad else 'DISAGREES at k = ' + str(bad)}")
    lines += agree + [
        "- The intermediate lines do not all reduce to those finals. Approximation 1's middle line",
        "  `-\\frac{1}{6} (2^y - 1) - \\frac{2}{3} (1 - 2^{-y}) + (\\frac{2^y}{6} - \\frac{1}{3 \\cdot 2^{2y-1}} + \\frac{1}{2})`",
        "  equals (2/3)(2^-y - 2^-2y) (1/6 at y = 1), not 0; approximation 3's middle line equals",
        "  1 - 2^-y/3 - (2/3)2^-2y (2/3 at y = 1, the exact value is 1/2); approximation 4's first line",
        "  `-\\frac{1}{2} + \\frac{1}{8} \\sum_{x=1}^{y-1} 2^x + ...` grows as +2^(y-3) while the final and the",
        "  enumeration fall as -2^(y-3): the sum's sign is flipped in the printed step. The printed",
        "  finals are right; the steps leading to them carry transcription/sign slips.",
        "- The paper gives no variance closed form (its Fig. 15 is missing from the text), so the",
        "  variances above are not compared.", ""]
    # NE
    ks = list(range(0, 33))
    ne, used = normalised_error(ks, t[5], ex, samples=NE_SAMPLES, seed=NE_SEED)
    lines += ["## Normalised error, 32-bit RCA, approximation 5 in k LSBs (reference 003)", "",
              f"NE(%) = 100 |y - y_app| / y; Monte Carlo, N = {used} uniform operand pairs, "
              f"random.Random({NE_SEED}).", "",
              "| k | " + " | ".join(str(k) for k in (4, 8, 11, 12, 16, 20, 24, 28, 32)) + " |",
              "|---" * 10 + "|",
              "| mean NE % | " + " | ".join(f"{ne[k][0]:.3g}" for k in (4, 8, 11, 12, 16, 20, 24, 28, 32)) + " |",
              "| max NE % | " + " | ".join(f"{ne[k][1]:.3g}" for k in (4, 8, 11, 12, 16, 20, 24, 28, 32)) + " |",
              "", "Reference 003 settles on k <= 11 for its FIR data; on uniform 32-bit operands the mean NE",
              f"at k = 11 is {ne[11][0]:.2g} %, and the mean NE roughly doubles per extra bit.", ""]
    # ETA
    ap, macc = eta_accuracy(12, 20, (0.95, 0.99, 0.999), samples=ETA_SAMPLES, seed=ETA_SEED,
                            cells_dir=cells_dir)
    lines += ["## ETA accuracy (reference 002), 32 bits split 12 exact / 20 inaccurate", "",
              "Built bit by bit from the enumerated pv_eta_csgc, pv_eta_xor and pv_fa_mirror tables.",
              "Accuracy of one addition = 1 - |y_eta - y| / y (reference 002 names the minimum acceptable",
              "accuracy and the share of inputs reaching it, \"at least 98% of all possible inputs reaching",
              "an accuracy of better than 95%\", but the extracted text has no formula; this is ours).",
              f"Monte Carlo N = {ETA_SAMPLES}, random.Random({ETA_SEED}), uniform 32-bit operands.", "",
              "| MAA | 95% | 99% | 99.9% |", "|---|---|---|---|",
              f"| share of inputs reaching MAA | {ap[0.95]:.5f} | {ap[0.99]:.5f} | {ap[0.999]:.5f} |",
              "", f"Mean accuracy {macc:.6f}. Reference 002's example (16 bits split 8/8,",
              "45978 + 26899 -> 72863) is reproduced by the cell-level model (tested).", ""]
    if plots:
        _plots(out, t, ne)
        lines += ["Plots: arith_mean_error.png, arith_variance.png, arith_ne.png.", ""]
    return lines


def _plots(out: Path, t, ne):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ex = t["exact"]
    ks = list(range(0, 17))
    fig, ax = plt.subplots(figsize=(6, 4))
    fig2, ax2 = plt.subplots(figsize=(6, 4))
    for i in APPROX_CELLS:
        st = [propagated_stats(16, k, t[i], ex) for k in ks]
        ax.plot(ks, [float(m) for m, _ in st], marker="o", ms=3, label=f"ama{i}")
        ax.plot(ks[1:], [float(closed_form_mean(i, k)) for k in ks[1:]], ls="none", marker="x",
                color=ax.lines[-1].get_color())
        ax2.semilogy(ks[1:], [float(v) for _, v in st[1:]], marker="o", ms=3, label=f"ama{i}")
    ax.set_yscale("symlog", linthresh=1)
    ax.set(xlabel="approximate LSBs k (n = 16)", ylabel="mean error (x: ref. 001 closed form)")
    ax.legend(fontsize=8)
    ax2.set(xlabel="approximate LSBs k (n = 16)", ylabel="error variance")
    ax2.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "arith_mean_error.png", dpi=100)
    fig2.tight_layout()
    fig2.savefig(out / "arith_variance.png", dpi=100)
    fig3, ax3 = plt.subplots(figsize=(6, 4))
    k3 = [k for k in sorted(ne) if k > 0]
    ax3.semilogy(k3, [ne[k][0] for k in k3], marker="o", ms=3, label="mean NE")
    ax3.semilogy(k3, [ne[k][1] for k in k3], marker=".", ms=3, label="max NE")
    ax3.set(xlabel="approximate LSBs k (32-bit RCA, ama5)", ylabel="NE %")
    ax3.legend(fontsize=8)
    fig3.tight_layout()
    fig3.savefig(out / "arith_ne.png", dpi=100)
    plt.close("all")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    ap.add_argument("--cells", type=Path, default=CELLS_DIR)
    ap.add_argument("--out", type=Path, default=ROOT / "reports")
    ap.add_argument("--no-plots", action="store_true")
    args = ap.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        cl, problems = cell_section(args.cells)
        tl, diffs = table1_section(args.cells)
        el = error_section(args.out, args.cells, not args.no_plots)
    except CdlError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except ValueError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    text = ["# Arithmetic cells: enumeration and error report", "",
            "Generated by `python3 -m pavelint.arith.report`.", ""] + cl + tl + el
    (args.out / "arith.md").write_text("\n".join(text))
    print(f"wrote {args.out / 'arith.md'}")
    if problems:
        print("cells not matching their expected function: " + ", ".join(problems), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

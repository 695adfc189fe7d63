"""The committed Liberty and Verilog equal the ones regenerated from the
sources on this run (full extraction + characterisation, nothing cached), by
the normalised comparison of :mod:`pavelint.char.libdiff`: identical text with
numbers masked, every number within 2 % (simulation results differ in their
last printed digits between CPUs)."""
import subprocess
import sys
from pathlib import Path

from pavelint.char import libdiff

ROOT = Path(__file__).resolve().parent.parent
FILES = ["pv_tt_025C_1v80.lib", "pv_ss_100C_1v60.lib", "pv_ff_n40C_1v95.lib", "pv_cells.v"]


def _committed(rel):
    r = subprocess.run(["git", "show", f"HEAD:{rel}"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, f"{rel} is not committed"
    return r.stdout


def test_normalised_comparison_flags_a_changed_number_and_text():
    text = 'cell ("pv_inv_1") {\n values("0.10000, 0.2");\n}\n'
    assert libdiff.compare(text, text) == ([], 0.0)
    assert libdiff.compare(text, text.replace("0.10000", "0.10010"))[0] == []     # 0.1 %: noise
    bad, _ = libdiff.compare(text, text.replace("0.10000", "0.10500"))           # 5 %
    assert bad and "line 2" in str(bad[0])
    bad, _ = libdiff.compare(text, text.replace("pv_inv_1", "pv_inv_2"))
    assert bad and "text differs" in str(bad[0])


def test_liberty_and_verilog_regenerate(tmp_path):
    lib = tmp_path / "lib"
    r = subprocess.run([sys.executable, "-m", "pavelint.char.run", "--build", str(tmp_path / "build"),
                        "--lib", str(lib), "--reports", str(tmp_path / "reports")],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr[-2000:]
    bad = []
    for f in FILES:
        mism, worst = libdiff.compare(_committed(f"lib/{f}"), (lib / f).read_text())
        print(f"lib/{f}: largest deviation {100 * worst:.3f} %")
        bad += [f"lib/{f} {m}" for m in mism]
    assert not bad, "regenerated files differ from the committed ones:\n" + "\n".join(bad)

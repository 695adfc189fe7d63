"""The committed Liberty and Verilog equal the ones regenerated from the
sources on this run (full extraction + characterisation, nothing cached)."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILES = ["pv_tt_025C_1v80.lib", "pv_ss_100C_1v60.lib", "pv_cells.v"]


def _committed(rel):
    r = subprocess.run(["git", "show", f"HEAD:{rel}"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, f"{rel} is not committed"
    return r.stdout


def test_liberty_and_verilog_regenerate_byte_for_byte(tmp_path):
    lib = tmp_path / "lib"
    r = subprocess.run([sys.executable, "-m", "pavelint.char.run", "--build", str(tmp_path / "build"),
                        "--lib", str(lib), "--reports", str(tmp_path / "reports")],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr[-2000:]
    for f in FILES:
        assert (lib / f).read_text() == _committed(f"lib/{f}"), f"lib/{f} differs from the regenerated one"

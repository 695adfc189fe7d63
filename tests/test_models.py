"""pavelint.char.models: the kit's models cut to the devices a deck uses give the
same simulation as the full corner library (real ngspice, both ways)."""
from __future__ import annotations

import re
import shutil
import subprocess

import pytest

from pavelint.char import models
from pavelint.char.session import SimError, model_lib

pytestmark = pytest.mark.skipif(not shutil.which("ngspice"), reason="needs ngspice")

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
BENCH = f"""
X1 y a 0 0 {NFET} w=0.42 l=0.15
X2 y a p p {PFET} w=0.64 l=0.15
Vp p 0 {{vdd}}
Va a 0 PULSE(0 {{vdd}} 0.1n 20p 20p 1n 2n)
C1 y 0 5f
.temp {{temp}}
.control
tran 1p 2n
meas tran tpd trig v(a) val={{half}} rise=1 targ v(y) val={{half}} fall=1
meas tran tpr trig v(a) val={{half}} fall=1 targ v(y) val={{half}} rise=1
.endc
.end
"""


def _delays(tmp_path, name, model_line, vdd, temp):
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"* {name}\n{model_line}\n" + BENCH.format(vdd=vdd, temp=temp, half=vdd / 2))
    r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                       cwd=tmp_path)    # ngspice leaves bsim4v5.out in its working folder
    got = dict(re.findall(r"^(tp[dr])\s*=\s*(\S+)", r.stdout, re.M))
    assert set(got) == {"tpd", "tpr"}, r.stdout[-1500:] + r.stderr[-1500:]
    return {k: float(v) for k, v in got.items()}


@pytest.mark.parametrize("corner,vdd,temp", [("tt", 1.8, 25), ("ss", 1.6, 100), ("ff", 1.95, -40)])
def test_cut_models_simulate_like_the_full_library(tmp_path, corner, vdd, temp):
    cut = models.write(corner, {NFET, PFET}, tmp_path / "m")
    full = _delays(tmp_path, "full", f'.lib "{model_lib()}" {corner}', vdd, temp)
    mine = _delays(tmp_path, "cut", f'.include "{cut}"', vdd, temp)
    for k in full:
        assert mine[k] == pytest.approx(full[k], rel=1e-9), (k, full[k], mine[k])
    assert 1e-12 < full["tpd"] < 1e-9


def test_unknown_device_is_named(tmp_path):
    with pytest.raises(SimError, match="sky130_fd_pr__nfet_99v9"):
        models.write("tt", {NFET, "sky130_fd_pr__nfet_99v9"}, tmp_path)


def test_missing_pfet_makes_the_deck_fail(tmp_path):
    """Defect: a model file without the pfet cannot simulate the inverter."""
    cut = models.write("tt", {NFET}, tmp_path / "m")
    with pytest.raises(AssertionError):
        _delays(tmp_path, "broken", f'.include "{cut}"', 1.8, 25)

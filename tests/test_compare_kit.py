"""Kit-cell extraction + spec building (sky130_fd_sc_hd__inv_1 only)."""
import os
import shutil
from pathlib import Path

import pytest

from pavelint.char.compare_kit import KIT_LIB, kit_spec

pytestmark = pytest.mark.skipif(
    not os.environ.get("PDK_ROOT") or not (Path(os.environ.get("PDK_ROOT", "/")) / KIT_LIB).is_dir()
    or shutil.which("magic") is None, reason="needs $PDK_ROOT with sky130_fd_sc_hd and magic")


def test_kit_inv_1_spec(tmp_path):
    s = kit_spec("inv_1", tmp_path)
    assert s.name == "sky130_fd_sc_hd__inv_1"
    assert s.func.inputs == ("A",) and s.func.outputs == ("Y",)
    assert s.func.functions["Y"] == "(!A)"
    assert {(k, v) for k, v in s.func.table.items()} == {((0,), (1,)), ((1,), (0,))}
    assert s.width == pytest.approx(1.38) and s.height == pytest.approx(2.72)
    assert {"A", "Y", "VPWR", "VGND"} <= set(s.ports)
    assert s.n_devices == 2
    # the kit CDL copy lives under the given build dir, non-numeric params dropped
    cdl = (tmp_path / "compare_kit" / "cdl" / "sky130_fd_sc_hd__inv_1.cdl").read_text()
    assert "topography" not in cdl and "w=0.65" in cdl

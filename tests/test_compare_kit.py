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


def test_kit_multiplier_is_written_out_as_parallel_devices(tmp_path):
    """hd inv_4 is drawn as four fingers but written as one device pair with m=4: the copy
    has one line per finger, so the enumeration and the device count match the layout."""
    s = kit_spec("inv_4", tmp_path)
    cdl = (tmp_path / "compare_kit" / "cdl" / "sky130_fd_sc_hd__inv_4.cdl").read_text()
    devices = [ln for ln in cdl.splitlines() if ln[:1] in "MmXx"]
    assert not any(t.lower().split("=")[0] in ("m", "mult") for ln in devices for t in ln.split())
    kit = (Path(os.environ["PDK_ROOT"]) / KIT_LIB / "cdl" / "sky130_fd_sc_hd.cdl").read_text()
    body = kit.split(".SUBCKT sky130_fd_sc_hd__inv_4 ", 1)[1].split(".ENDS", 1)[0]
    fingers = sum(int(t.split("=")[1]) for ln in body.splitlines() if ln[:1] in "Mm"
                  for t in ln.split() if t.lower().startswith("m="))
    assert fingers > 2 and s.n_devices == len(devices) == fingers
    assert s.func.functions["Y"] == "(!A)"

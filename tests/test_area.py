# ==========================================================================
# tests/test_area.py: device areas read by doc/area.py
# ==========================================================================
import importlib.util
import os

import pytest

_spec = importlib.util.spec_from_file_location(
    "area", os.path.join(os.path.dirname(__file__), "..", "doc", "area.py"))
area = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(area)

NETLIST = """\
.subckt blk A B VDD VSS
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=10 L=20 MF=2 m=2
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='x'
+ ps='y' mult=3 m=3
XM2 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1
xi1 A VSS VSS VDD VDD B sky130_fd_sc_hd__inv_1
CW1 A VSS 10f m=1
.ends
"""


def test_known_answer():
    fet, mim, hd = area.device_areas(NETLIST, {"sky130_fd_sc_hd__inv_1": 3.75})
    assert mim == pytest.approx(400.0)           # 10 x 20 x m=2; MF is not counted again
    assert fet == pytest.approx(4 * 0.5 * 3 + 2 * 1)
    assert hd == pytest.approx(3.75)


def test_refused():
    with pytest.raises(ValueError):
        area.device_areas(NETLIST, {})           # an hd cell with no size
    with pytest.raises(ValueError):
        area.device_areas("XQ1 A B C sky130_fd_pr__npn_05v5 m=1\n", {})

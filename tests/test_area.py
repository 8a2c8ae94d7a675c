# ---------------------------------------------------------------------------
# test_area.py  Area estimate from netlist lines
# ---------------------------------------------------------------------------
import pytest

from sizing import area

NETLIST = """* two devices of each kind
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=10 L=20
XR1 A B VSS sky130_fd_pr__res_high_po W=0.35 L=100
XM1 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
"""


def test_each_kind_counted_once():
    kinds = area.block_area(NETLIST)
    assert kinds["capacitor"] == pytest.approx(11.2 * 21.2)
    assert kinds["resistor"] == pytest.approx(83.0)
    assert kinds["transistor"] == pytest.approx(4.0)


def test_lines_without_sizes_add_nothing():
    assert sum(area.block_area("XU1 A B sub\n* W=3 L=3\n").values()) == 0

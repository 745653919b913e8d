import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from common import BenchError  # noqa: E402
from oscillator import XHIGH_LINEAR, linear_oscillator, resistor_mismatch  # noqa: E402

NETLIST = """** sch_path: pll_vco.sch
.subckt pll_bias bias_en VDDA VSS
XR1 VSS rs VSS sky130_fd_pr__res_xhigh_po w=0.35 l=8.05 mult=1 m=1
.ends
.subckt pll_vco vctrl ck VDDA VSS
XMB10 b10 band0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.3 nf=1
XRH10 h10 b10 VSS sky130_fd_pr__res_xhigh_po w=0.35
+ l=54.3 mult=1 m=1
* XRH99 h99 b99 VSS sky130_fd_pr__res_xhigh_po w=1 l=1
XRHT hg ht VSS SKY130_FD_PR__RES_XHIGH_PO w=0.35 l=2.88 mult=1 m=1
XRHX hx ht VSS sky130_fd_pr__res_xhigh_po_0p35 l=2
XRV VSS vs VSS sky130_fd_pr__res_high_po w=1 l=19 mult=1 m=1
.ends pll_vco
"""


# plain xhigh_po copy of pll_vco

def test_every_xhigh_resistor_of_the_oscillator_is_plain():
    ahead, sizes = linear_oscillator(NETLIST)
    assert sizes == [(0.35, 2.0), (0.35, 2.88), (0.35, 54.3)]
    assert "XRH10 h10 b10 VSS res_xhigh_po_linear w=0.35 l=54.3 mult=1 m=1" in " ".join(ahead.split())
    assert "XRHT hg ht VSS res_xhigh_po_linear w=0.35 l=2.88" in ahead
    assert "XRHX hx ht VSS res_xhigh_po_linear l=2 w=0.35" in ahead
    assert ahead.endswith(XHIGH_LINEAR)


def test_other_cells_comments_and_other_models_are_left_alone():
    ahead, _ = linear_oscillator(NETLIST)
    assert "pll_bias" not in ahead
    assert "* XRH99 h99 b99 VSS sky130_fd_pr__res_xhigh_po w=1 l=1" in ahead
    assert "sky130_fd_pr__res_high_po w=1 l=19" in ahead
    assert ahead.startswith(".subckt pll_vco vctrl ck VDDA VSS")
    assert ".ends pll_vco" in ahead


def test_extracted_wrappers_take_their_width_from_the_name():
    netlist = ".subckt pll_vco a b\nX4 a b VSS sky130_fd_pr__res_xhigh_po_0p69 l=3\n.ends\n"
    ahead, sizes = linear_oscillator(netlist)
    assert sizes == [(0.69, 3.0)]
    assert "X4 a b VSS res_xhigh_po_linear l=3 w=0.69" in ahead


def test_extracted_lengths_may_carry_a_scale_suffix():
    netlist = ".subckt pll_vco a b\nX77 a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.29996k\n.ends\n"
    _, sizes = linear_oscillator(netlist)
    assert sizes == [(0.35, pytest.approx(1299.96))]


def test_oscillator_without_xhigh_resistors_needs_no_copy():
    netlist = ".subckt pll_vco a b\nXR1 a b VSS sky130_fd_pr__res_high_po w=1 l=2\n.ends\n"
    assert linear_oscillator(netlist) == ("", [])


@pytest.mark.parametrize("netlist", [
    "",
    ".subckt pll_bias a b\n.ends\n",
    ".subckt pll_vco a b\nXR1 a b VSS sky130_fd_pr__res_xhigh_po l=2\n.ends\n",
    ".subckt pll_vco a b\nXR1 a b VSS sky130_fd_pr__res_xhigh_po w={wr} l=2\n.ends\n",
    ".subckt pll_vco a b\nXR1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=2\n.ends\n",
    ".subckt pll_vco a b\nXR1 a b VSS sky130_fd_pr__res_xhigh_po_0p35\n.ends\n",
])
def test_netlist_that_cannot_be_copied_stops_the_fit(netlist):
    with pytest.raises(BenchError):
        linear_oscillator(netlist)


# model comparison

def test_mismatch_is_the_largest_relative_difference():
    assert resistor_mismatch([1e-6, -2e-6], [1.001e-6, -1.99e-6]) == pytest.approx(5e-3)


@pytest.mark.parametrize("pdk, plain", [
    ([], []),
    ([1e-6], [1e-6, 1e-6]),
    ([0.0], [1e-6]),
    ([float("nan")], [1e-6]),
    ([1e-6], [float("inf")]),
])
def test_currents_that_cannot_be_compared_fail(pdk, plain):
    with pytest.raises(BenchError):
        resistor_mismatch(pdk, plain)

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import floor  # noqa: E402
from common import BenchError  # noqa: E402

CELL = """.subckt pll_vco vctrl cp_en ibias VDDA VSS
XMNMD nmin nmin VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=32 nf=4
XRF nmin nmf VSS sky130_fd_pr__res_xhigh_po W=0.35 L=1300 mult=1 m=1
XMCF VSS nmf VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=80 nf=16
XMNM fd nmf VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=56.6 nf=8
.ends
"""


def test_the_floor_source_is_the_filtered_gate_with_a_drain_off_the_rails():
    found = floor.floor_sources(CELL)
    assert [element.name for element in found] == ["XMNM"]
    lines = floor.replica(found, "rep_a", "gate_a", "drain_a")
    assert lines == ["xrep_a0 drain_a gate_a VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=56.6 nf=8"]


def test_extracted_fingers_each_get_a_replica():
    cell = CELL.replace("XMNM fd nmf VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=56.6 nf=8",
                        "X3 fd nmf VSS VSS sky130_fd_pr__nfet_01v8 ad=1 w=28.3 l=8\n"
                        "X9 VSS nmf fd VSS sky130_fd_pr__nfet_01v8 ad=1 w=28.3 l=8")
    found = floor.floor_sources(cell)
    assert [element.name for element in found] == ["X3", "X9"]
    assert floor.replica(found, "rep", "g", "d")[1] == "xrep1 d g VSS VSS sky130_fd_pr__nfet_01v8 ad=1 w=28.3 l=8"


def test_a_cell_without_the_filter_node_stops_the_bench():
    with pytest.raises(BenchError, match="no net nmf"):
        floor.floor_sources(CELL.replace("nmf", "other"))


def test_a_floor_source_off_vss_stops_the_bench():
    with pytest.raises(BenchError, match="off VSS"):
        floor.floor_sources(CELL.replace("XMNM fd nmf VSS VSS", "XMNM fd nmf deg VSS"))


def test_the_search_timing_is_the_sequencers_at_62m5():
    assert floor.VCO_AT - floor.BIAS_AT == pytest.approx(256e-9)
    assert floor.COUNT_AT - floor.BIAS_AT == pytest.approx(896e-9)
    assert floor.COUNT_END < floor.BEFORE[0]

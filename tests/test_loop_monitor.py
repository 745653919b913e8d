import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from common import BenchError  # noqa: E402


# SIGNOFF_MONITOR

@pytest.mark.parametrize("value, running", [("1", True), ("1.0", True), ("0", False), ("0.0", False)])
def test_the_monitor_setting_reads_running_and_gated(value, running):
    assert loop.monitor_setting(value) is running
    assert loop.monitor_setting(value, default=not running) is running


def test_bench_loop_runs_the_monitor_when_the_setting_is_unset():
    assert loop.monitor_setting("", default=True) is True


@pytest.mark.parametrize("value", ["", "2", "0.5", "yes", "gated", " 1"])
def test_a_missing_or_garbled_monitor_setting_fails(value):
    with pytest.raises(BenchError, match="SIGNOFF_MONITOR"):
        loop.monitor_setting(value)


# mon_en in the transistor run's deck

def monitor_source(monitor):
    deck = loop.core_deck(SimpleNamespace(vdd=1.8), 1, 0, "vref ref_src 0 0", 0.85, 0.85, 0, monitor)
    return [line for line in deck.split("\n") if line.lower().startswith(("vmon_en", "rmon_en"))]


def test_the_gated_run_holds_mon_en_low_throughout():
    source, resistor = monitor_source((0, 0))
    assert source.split() == ["vmon_en_src", "mon_en_src", "0", "0"]
    assert resistor.split() == ["rmon_en", "mon_en_src", "mon_en", "100"]


def test_the_running_run_raises_mon_en_for_its_cycles_only():
    source, _ = monitor_source((10e-9, 170e-9))
    points = [float(value) for value in re.search(r"pwl\((.*)\)", source)[1].split()]
    times, levels = points[0::2], points[1::2]
    assert levels[0] == 0 and levels[-1] == 0
    assert max(levels) == pytest.approx(1.8)
    high = [time_ for time_, level in zip(times, levels) if level > 0.9]
    assert min(high) == pytest.approx(10.1e-9) and max(high) == pytest.approx(170e-9)


# Operating point of a loop run

def test_a_run_that_starts_at_its_initial_value_passes():
    waves = {"v(xcore.xlf.vc1)": [0.8437, 0.8440, 0.8452]}
    loop.check_start(waves, "transistor", "v(xcore.xlf.vc1)", 0.8438)


@pytest.mark.parametrize("start", [0.5564, 0.8470, 0.8400])
def test_a_run_whose_operating_point_moved_the_node_fails(start):
    with pytest.raises(BenchError, match="transistor run"):
        loop.check_start({"v(xcore.xlf.vc1)": [start, 0.85]}, "transistor", "v(xcore.xlf.vc1)", 0.8437)


def test_the_core_deck_gives_the_taps_a_first_guess():
    setup = SimpleNamespace(vdd=1.71)
    deck = loop.core_deck(setup, 3, 0, "vref ref_src 0 0", 0.85, 0.85, 0, (0, 0))
    nodeset = [line for line in deck.split("\n") if line.startswith(".nodeset")]
    assert nodeset == [".nodeset v(xcore.vlo)=0.45 v(xcore.vmid)=0.85 v(xcore.vhi)=1.25"]


# Floor filter of the oscillator

OSCILLATOR = """.subckt pll_bias bias_en VDDA VSS
XR1 nmf VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=8
.ends
.subckt pll_vco vctrl vco_en cp_en ibias ck VDDA VSS
XMNMD nmin nmin VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=8 nf=2
XRF nmin NMF VSS sky130_fd_pr__res_xhigh_po W=0.35
+ L=1300 mult=1 m=1
XMNM fd nmf VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=23.6 nf=4
.ends
"""


def oscillator_setup(tmp_path, text):
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    return SimpleNamespace(netlist=path, vdd=1.8)


def test_the_floor_nodes_are_found_in_the_oscillator(tmp_path):
    assert loop.floor_nodes(oscillator_setup(tmp_path, OSCILLATOR)) == ("nmf", "nmin")


@pytest.mark.parametrize("line, missing", [
    ("XMNM fd nmf VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=23.6 nf=4", "nmin"),
    ("* XMNMD nmin nmin VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=8 nf=2", "nmf or nmin"),
    ("XMNM fd a_1_2# VSS VSS sky130_fd_pr__nfet_01v8 nmf=1 nmin=2", "nmf or nmin"),
])
def test_an_oscillator_without_the_floor_nodes_fails(tmp_path, line, missing):
    text = f".subckt pll_bias nmf nmin VSS\n.ends\n.subckt pll_vco vctrl ck VDDA VSS\n{line}\n.ends\n"
    with pytest.raises(BenchError, match=f"no net {missing},"):
        loop.floor_nodes(oscillator_setup(tmp_path, text))


def test_a_netlist_without_the_oscillator_fails(tmp_path):
    with pytest.raises(BenchError, match="no pll_vco"):
        loop.floor_nodes(oscillator_setup(tmp_path, ".subckt pll_bias a b\n.ends\n"))


def pump_source(pump_on):
    deck = loop.ring_deck(SimpleNamespace(vdd=1.8), [(0.0, 5, 0.85)], pump_on)
    return [line for line in deck.split("\n") if line.lower().startswith("vcp_en")]


def test_the_ring_runs_hold_cp_en_low_through_the_search():
    assert [line.split() for line in pump_source(None)] == [["vcp_en_src", "cp_en_src", "0", "0"]]


def test_the_curve_run_has_cp_en_high_from_the_start():
    assert [line.split() for line in pump_source(0)] == [["vcp_en_src", "cp_en_src", "0", "1.8"]]


def test_the_drift_run_raises_cp_en_at_the_band_change():
    source, = pump_source(51e-9)
    points = [float(value) for value in re.search(r"pwl\((.*)\)", source)[1].split()]
    assert points == pytest.approx([0, 0, 51e-9, 0, 51.1e-9, 1.8])


def test_the_floor_starts_with_an_ic_on_the_gate_and_a_first_guess_for_the_diode():
    assert loop.floor_start("xcore.xvco", 1.2207316, 1.1765) == ("v(xcore.xvco.nmf)=1.220732",
                                                                 "v(xcore.xvco.nmin)=1.1765")


def test_the_core_deck_carries_the_floor_start():
    deck = loop.core_deck(SimpleNamespace(vdd=1.8), 3, 0, "vref ref_src 0 0", 0.85, 0.85, 0, (0, 0),
                          extra_ic="v(xcore.xvco.nmf)=1.2201", extra_nodeset="v(xcore.xvco.nmin)=1.1765")
    lines = deck.split("\n")
    ic, = [line for line in lines if line.startswith(".ic")]
    nodeset, = [line for line in lines if line.startswith(".nodeset")]
    assert ic.endswith(" v(xcore.xvco.nmf)=1.2201")
    assert nodeset.endswith("v(xcore.vhi)=1.25 v(xcore.xvco.nmin)=1.1765")


@pytest.mark.parametrize("start", [1.22010, 1.22014, 1.22006])
def test_a_floor_gate_within_100_uv_of_its_ic_passes(start):
    loop.check_start({"v(xcore.xvco.nmf)": [start, 1.2]}, "transistor", "v(xcore.xvco.nmf)", 1.2201,
                     loop.FLOOR_TOLERANCE)


@pytest.mark.parametrize("start", [1.22021, 1.21999, 1.1765])
def test_a_floor_gate_that_the_operating_point_moved_fails(start):
    with pytest.raises(BenchError, match="transistor run started with v\\(xcore.xvco.nmf\\)"):
        loop.check_start({"v(xcore.xvco.nmf)": [start, 1.2]}, "transistor", "v(xcore.xvco.nmf)", 1.2201,
                         loop.FLOOR_TOLERANCE)


def floor_waves(kick):
    """nmf at 1.17 V through the operating point, lifted by kick at the ring's enable and then held."""
    time_ = [0.0, 1e-9, 1.1e-9, 5e-9, 200e-9]
    return {"time": time_, "v(xcore.xvco.nmf)": [1.17, 1.17, 1.17 + kick, 1.17 + kick, 1.17 + kick]}


def test_the_floor_is_read_once_the_enable_kick_is_on_it():
    assert loop.after_enable(floor_waves(0.047), "v(xcore.xvco.nmf)") == pytest.approx(1.217)


def test_a_loop_run_whose_floor_sits_at_the_fit_passes():
    found = loop.check_floor(floor_waves(0.047), "transistor", "v(xcore.xvco.nmf)", 1.21704)
    assert found == pytest.approx(1.217)


@pytest.mark.parametrize("kick", [0.0, 0.04688, 0.04712])
def test_a_loop_run_whose_floor_left_the_fit_fails(kick):
    with pytest.raises(BenchError, match="after the ring's enable"):
        loop.check_floor(floor_waves(kick), "transistor", "v(xcore.xvco.nmf)", 1.217)


def test_the_dry_runs_core_ties_only_the_oscillators_cp_en_high():
    text = loop.core_filter_in()
    assert "xvco vctrl band0 band1 band2 band3 vco_en VDDA ibias_vco ck VDDA VSS pll_vco" in text
    assert "xcp up upb dn dnb icp0 icp1 cp_en " in text

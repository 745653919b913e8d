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

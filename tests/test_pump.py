import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import MeasureError  # noqa: E402
import pump  # noqa: E402
from common import BenchError  # noqa: E402
from pump import (oscillator_input, oscillator_input_text, pulse_train, read_points, rising_edge, settle_time,  # noqa: E402
                  step_resistance, window_charge, zero_skew, zero_skew_charge)


# rising_edge

def clock(t, rises, high=1.8, period=8e-9, edge=0.1e-9):
    """Trapezoid clock, high for half a period from each rise."""
    v = np.zeros_like(t)
    for rise in rises:
        v += np.clip((t - rise) / edge, 0, 1) - np.clip((t - rise - period / 2) / edge, 0, 1)
    return high * v


def test_rising_edge_finds_the_crossing_inside_the_window():
    t = np.linspace(0, 10e-9, 1001)
    assert rising_edge(t, clock(t, [2.95e-9]), 0.9, 1e-9, 5e-9) == pytest.approx(3.0e-9, abs=1e-13)


def test_rising_edge_skew_has_the_sign_of_a_late_feedback_edge():
    t = np.linspace(0, 10e-9, 2001)
    ref, fb = clock(t, [4.00e-9]), clock(t, [4.03e-9])
    skew = rising_edge(t, fb, 0.9, 2e-9, 8e-9) - rising_edge(t, ref, 0.9, 2e-9, 8e-9)
    assert skew == pytest.approx(30e-12, abs=0.5e-12)


def test_rising_edge_ignores_falling_edges_and_edges_outside():
    t = np.linspace(0, 24e-9, 4801)
    v = clock(t, [2e-9, 10e-9, 18e-9])
    assert rising_edge(t, v, 0.9, 5e-9, 13e-9) == pytest.approx(10.05e-9, abs=1e-13)


@pytest.mark.parametrize("start, stop", [(1e-9, 12e-9), (3e-9, 9e-9)])
def test_rising_edge_needs_exactly_one(start, stop):
    t = np.linspace(0, 24e-9, 4801)
    with pytest.raises(MeasureError):
        rising_edge(t, clock(t, [2e-9, 10e-9, 18e-9]), 0.9, start, stop)


def test_rising_edge_window_outside_the_data_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        rising_edge(t, clock(t, [2e-9]), 0.9, 5e-9, 12e-9)


# window_charge

def test_window_charge_of_a_pulse():
    t = np.array([0, 1e-9, 1.01e-9, 1.21e-9, 1.22e-9, 5e-9])
    i = np.array([0, 0, 20e-6, 20e-6, 0, 0])
    # 200 ps at 20 uA plus the two 10 ps ramps
    assert window_charge(t, i, 0.5e-9, 4e-9) == pytest.approx(20e-6 * 210e-12, rel=1e-9)


def test_window_charge_sign_and_partial_window():
    t = np.linspace(0, 10e-9, 11)
    i = np.full_like(t, -3e-6)
    assert window_charge(t, i, 2.5e-9, 7.25e-9) == pytest.approx(-3e-6 * 4.75e-9, rel=1e-12)


def test_window_charge_of_up_and_dn_cancels():
    t = np.linspace(0, 16e-9, 16001)
    i = np.where((t > 4e-9) & (t < 4.25e-9), 20e-6, 0) - np.where((t > 4.1e-9) & (t < 4.35e-9), 20e-6, 0)
    assert abs(window_charge(t, i, 0, 16e-9)) < 1e-18


@pytest.mark.parametrize("t, i", [
    (None, [1, 2]),
    ([0, 1, 2], [1, 2]),
    ([0, 1, 1], [1, 2, 3]),
    ([0, 1, 2], [1, float("nan"), 3]),
    (["a", "b"], [1, 2]),
])
def test_window_charge_rejects_bad_input(t, i):
    with pytest.raises(MeasureError):
        window_charge(t, i, 0.1, 0.9)


def test_window_charge_rejects_an_empty_window():
    with pytest.raises(MeasureError):
        window_charge([0, 1, 2], [1, 1, 1], 1.5, 1.5)


# zero_skew

def test_zero_skew_on_a_known_line():
    # 20 uA per second of skew, zero charge at -17 ps
    points = [(-30e-12, 20e-6 * -13e-12), (10e-12, 20e-6 * 27e-12)]
    zero, slope = zero_skew(points)
    assert zero == pytest.approx(-17e-12, abs=1e-16)
    assert slope == pytest.approx(20e-6, rel=1e-9)


def test_zero_skew_is_the_same_in_both_orders():
    points = [(5e-12, 0.3e-15), (-25e-12, -0.45e-15)]
    assert zero_skew(points) == pytest.approx(zero_skew(points[::-1]), rel=1e-12)


def test_zero_skew_extrapolates_outside_the_points():
    zero, _ = zero_skew([(0, 1e-15), (10e-12, 1.2e-15)])
    assert zero == pytest.approx(-50e-12, rel=1e-9)


@pytest.mark.parametrize("points", [
    [(0, 1e-15), (10e-12, 0.5e-15)],
    [(0, 1e-15), (0, 2e-15)],
    [(0, 1e-15)],
    [(0, float("inf")), (1e-12, 0)],
])
def test_zero_skew_rejects_bad_points(points):
    with pytest.raises(MeasureError):
        zero_skew(points)


# zero_skew_charge

def test_zero_skew_charge_takes_out_a_late_feedback_edge_at_20_ua():
    # 0.384 fC at zero skew, fb 5 ps late adds 20 uA for 5 ps
    assert zero_skew_charge(5e-12, 0.384e-15 + 20e-6 * 5e-12, 0) == pytest.approx(0.384e-15, rel=1e-9)


def test_zero_skew_charge_takes_out_an_early_feedback_edge_at_40_ua():
    assert zero_skew_charge(-5e-12, 0.70e-15 - 40e-6 * 5e-12, 3) == pytest.approx(0.70e-15, rel=1e-9)


def test_zero_skew_charge_at_zero_skew_is_the_charge():
    assert zero_skew_charge(0.0, -0.2e-15, 1) == -0.2e-15


@pytest.mark.parametrize("skew, charge, step", [
    (20e-12, 0.4e-15, 0),
    (-16e-12, 0.4e-15, 3),
    (float("nan"), 0.4e-15, 0),
    (1e-12, float("inf"), 0),
    (1e-12, 0.4e-15, 4),
    (1e-12, 0.4e-15, "0"),
])
def test_zero_skew_charge_rejects_a_far_skew_or_bad_input(skew, charge, step):
    with pytest.raises(MeasureError):
        zero_skew_charge(skew, charge, step)


# stimulus

def test_pulse_train_edges():
    text = pulse_train([2e-9, 18e-9], 1.8, 16e-9)
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    assert times[1:5] == pytest.approx([2e-9, 2.2e-9, 10e-9, 10.2e-9])
    assert levels[1:5] == [0, 1.8, 1.8, 0]


# settle_time

def test_settle_time_of_an_exponential_step():
    # 0.4 V step with a 10 ns time constant: within 5 mV after 10 ns * ln(80)
    t = np.linspace(0, 640e-9, 64001)
    v = 0.85 + 0.4 * (1 - np.exp(-t / 10e-9))
    assert settle_time(t, v, 0, 640e-9, 5e-3) == pytest.approx(10e-9 * math.log(80), rel=1e-3)


def test_settle_time_falling_and_late_start():
    t = np.linspace(0, 1e-6, 100001)
    v = np.where(t < 300e-9, 1.25, 0.85 + 0.4 * np.exp(-(t - 300e-9) / 20e-9))
    assert settle_time(t, v, 300e-9, 940e-9, 5e-3) == pytest.approx(20e-9 * math.log(80), rel=1e-3)


def test_settle_time_counts_the_last_excursion():
    # settled at 20 ns, then a 10 mV kick at 100 ns that decays in 5 ns
    t = np.linspace(0, 400e-9, 40001)
    v = 0.85 + 0.2 * np.exp(-t / 4e-9) + np.where(t > 100e-9, 10e-3 * np.exp(-(t - 100e-9) / 5e-9), 0)
    assert settle_time(t, v, 0, 400e-9, 5e-3) == pytest.approx(100e-9 + 5e-9 * math.log(2), rel=1e-3)


def test_settle_time_already_settled():
    t = np.linspace(0, 100e-9, 101)
    assert settle_time(t, np.full_like(t, 0.85), 10e-9, 90e-9, 5e-3) == 0.0


@pytest.mark.parametrize("start, stop, band", [(0, 120e-9, 5e-3), (50e-9, 50e-9, 5e-3), (0, 90e-9, 0)])
def test_settle_time_rejects_bad_windows(start, stop, band):
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        settle_time(t, np.full_like(t, 0.85), start, stop, band)


def test_settle_time_rejects_a_missing_signal():
    with pytest.raises(MeasureError):
        settle_time(np.linspace(0, 1e-6, 11), None, 0, 1e-6, 5e-3)


# step_resistance

def test_step_resistance_of_a_known_resistor():
    # 50 uA into 8 ohm behind 4 pF
    t = np.linspace(0, 200e-9, 20001)
    v = 0.85 + 50e-6 * 8 * (1 - np.exp(-np.clip(t - 60e-9, 0, None) / 32e-12))
    assert step_resistance(t, v, 60e-9, 140e-9, 20e-9, 50e-6) == pytest.approx(8, rel=1e-3)


def test_step_resistance_against_the_current_fails():
    t = np.linspace(0, 200e-9, 2001)
    v = 0.85 - np.where(t > 60e-9, 1e-3, 0)
    with pytest.raises(MeasureError):
        step_resistance(t, v, 60e-9, 140e-9, 20e-9, 50e-6)


@pytest.mark.parametrize("step, settled, average, current", [
    (60e-9, 70e-9, 20e-9, 50e-6),
    (10e-9, 140e-9, 20e-9, 50e-6),
    (60e-9, 140e-9, 20e-9, 0),
    (60e-9, 240e-9, 20e-9, 50e-6),
])
def test_step_resistance_rejects_bad_windows(step, settled, average, current):
    t = np.linspace(0, 200e-9, 2001)
    with pytest.raises(MeasureError):
        step_resistance(t, 0.85 + 1e-6 * (t > 60e-9), step, settled, average, current)


# read_points

PRINTED = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
point 0
i(vhold) = 1.996257e-05
point 1
i(vhold) = -1.99784e-05
"""


def test_read_points_in_order():
    points = read_points(PRINTED, 2, ["i(vhold)"])
    assert [point["i(vhold)"] for point in points] == [1.996257e-05, -1.99784e-05]


@pytest.mark.parametrize("text, count", [
    (PRINTED, 3),
    (PRINTED.replace("i(vhold) = -1.99784e-05\n", ""), 2),
    (PRINTED.replace("-1.99784e-05", "nan"), 2),
    (PRINTED.replace("-1.99784e-05", "garbled"), 2),
    (PRINTED.replace("point 1", "point 2"), 2),
    (PRINTED + "i(vhold) = 1e-6\n", 2),
    ("", 1),
])
def test_read_points_rejects_missing_or_garbled_output(text, count):
    with pytest.raises(MeasureError):
        read_points(text, count, ["i(vhold)"])



# oscillator_input

SCHEMATIC_CELL = """* pll_vco
.subckt pll_vco vctrl band0 band1 band2 band3 vco_en cp_en ibias ck VDDA VSS
XMPD pbias pbias VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=11 nf=5 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMNVS vd vco_en pbias VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 mult=1 m=1
XMNV vd vctrl vs VSS sky130_fd_pr__nfet_01v8 L=0.5 W=60 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XRV VSS vs VSS sky130_fd_pr__res_high_po W=1 L=19 mult=1 m=1
XMPI1 r1 r3 p1 VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=32 nf=16 mult=1 m=1
.ends
.subckt other vctrl VSS
XMX VSS vctrl VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
"""

EXTRACTED_CELL = """.subckt pll_vco vctrl band0 band1 band2 band3 vco_en ibias ck VDDA VSS
X20 a_41_36# vctrl a_47_27# VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5 M=12
X64 a_41_36# vco_en a_24_53# VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X73 a_47_27# VSS VSS sky130_fd_pr__res_high_po w=1 l=19
C85 VSS a_47_27# 3.09f $ **FLOATING
C112 VSS vctrl 5.48f
C301 a_41_36# a_47_27# 6.52f
C461 vco_en vctrl 0.81f
C500 vco_en a_24_53# 1f
.ends
"""


def copied(text):
    lines = text.split("\n")
    assert lines[0] == ".subckt oscillator_input vctrl VDDA VSS" and lines[-1] == ".ends"
    return {line.split()[0]: line.split()[1:] for line in lines[1:-1]}


def test_oscillator_input_copies_the_v_to_i_with_its_drain_on_the_supply():
    found = copied(oscillator_input_text(SCHEMATIC_CELL))
    assert sorted(found) == ["XMNV", "XRV"]
    assert found["XMNV"][:5] == ["VDDA", "vctrl", "vs", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert "ad='int((nf+1)/2) * W/nf * 0.29'" in " ".join(found["XMNV"])
    assert found["XRV"][:4] == ["VSS", "vs", "VSS", "sky130_fd_pr__res_high_po"]


def test_oscillator_input_takes_the_extracted_capacitors_to_the_rails():
    found = copied(oscillator_input_text(EXTRACTED_CELL))
    assert sorted(found) == ["C112", "C301", "C461", "C85", "X20", "X73"]
    assert found["X20"][:4] == ["VDDA", "vctrl", "a_47_27#", "VSS"]
    assert found["C85"] == ["VSS", "a_47_27#", "3.09f"]
    assert found["C301"] == ["VDDA", "a_47_27#", "6.52f"]
    assert found["C461"] == ["VSS", "vctrl", "0.81f"]


def test_oscillator_input_finds_the_source_when_the_extraction_swaps_the_channel():
    cell = SCHEMATIC_CELL.replace("XMNV vd vctrl vs VSS", "XMNV vs vctrl vd VSS")
    found = copied(oscillator_input_text(cell))
    assert found["XMNV"][:4] == ["vs", "vctrl", "VDDA", "VSS"]
    assert found["XRV"][:3] == ["VSS", "vs", "VSS"]


def test_oscillator_input_holds_a_pmos_drain_at_ground():
    cell = SCHEMATIC_CELL.replace("XMNV vd vctrl vs VSS sky130_fd_pr__nfet_01v8", "XMPV vd vctrl vs VDDA sky130_fd_pr__pfet_01v8")
    cell = cell.replace("XRV VSS vs VSS", "XRV VDDA vs VSS")
    found = copied(oscillator_input_text(cell))
    assert found["XMPV"][:4] == ["VSS", "vctrl", "vs", "VDDA"]


@pytest.mark.parametrize("old, new", [
    # an input pair's tail reaches the other input
    ("XRV VSS vs VSS sky130_fd_pr__res_high_po W=1 L=19", "XMP2 out fb vs VSS sky130_fd_pr__nfet_01v8 L=1 W=4"),
    # a switch with its channel on vctrl
    ("XMPI1 r1 r3 p1 VDDA", "XMPI1 vctrl r3 VSS VSS"),
    # no device with its gate on vctrl
    ("XMNV vd vctrl vs", "XMNV vd vbias vs"),
    # no oscillator at all
    (".subckt pll_vco", ".subckt pll_osc"),
])
def test_oscillator_input_fails_where_the_load_cannot_be_copied(old, new):
    with pytest.raises(BenchError):
        oscillator_input_text(SCHEMATIC_CELL.replace(old, new))


class Stop(Exception):
    pass


@pytest.mark.parametrize("deck", ["preset", "pump_cycle"])
def test_pump_decks_load_vctrl_with_the_cell_input(tmp_path, monkeypatch, deck):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC_CELL)
    setup = type("Setup", (), {"netlist": netlist, "vdd": 1.8})()
    bodies = []

    def simulate(setup, name, body, *args, **kwargs):
        bodies.append(body)
        raise Stop

    monkeypatch.setattr(pump, "simulate", simulate)
    with pytest.raises(Stop):
        if deck == "preset":
            pump.preset_figures(setup)
        else:
            pump.pump_cycle(setup, 0.85, 0.0, "cycle")
    assert oscillator_input_text(SCHEMATIC_CELL) in bodies[0]
    assert "xoscin vctrl VDDA VSS oscillator_input" in bodies[0]
    assert "xvin " not in bodies[0]


def test_oscillator_input_needs_the_cell_in_the_bench_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pll_cp a b\n.ends\n")
    setup = type("Setup", (), {"netlist": netlist, "vdd": 1.8})()
    with pytest.raises(BenchError, match="pll_vco"):
        oscillator_input(setup)

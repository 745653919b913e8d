import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import MeasureError  # noqa: E402
from pump import (pulse_train, read_points, rising_edge, settle_time, step_resistance, window_charge, zero_skew,  # noqa: E402
                  zero_skew_charge)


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


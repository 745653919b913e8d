import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import isf  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1e-9


def rings(kicks, shifts, cycles=60, offset=0.25):
    """Rising and falling edges of an unkicked ring and of one whose edges move by each shift after
    its kick."""
    reference = {"rise": np.arange(cycles) * PERIOD + 1e-9, "fall": np.arange(cycles) * PERIOD + 1e-9 + offset * PERIOD}
    kicked = {}
    for kind, edges in reference.items():
        moved = edges.copy()
        for kick, shift in zip(kicks, shifts):
            moved[edges > kick + 0.2 * PERIOD] += shift
        kicked[kind] = moved
    return reference, kicked


def shifts_of(reference, kicked, kicks, end):
    lag_sets = [isf.edge_lags(reference[kind], kicked[kind], PERIOD) for kind in ("rise", "fall")]
    return isf.kick_shifts(lag_sets, kicks, 2 * PERIOD, end)


def test_shifts_of_both_signs_are_read_back():
    kicks = np.array([5.3, 10.7, 15.1, 20.9]) * PERIOD
    shifts = [2e-12, -3e-12, 0.5e-12, -0.25e-12]
    reference, kicked = rings(kicks, shifts)
    assert shifts_of(reference, kicked, kicks, 26 * PERIOD) == pytest.approx(shifts, abs=1e-18)


def test_kick_phases_are_read_from_the_last_rising_edge():
    rises = np.arange(10) * PERIOD
    kicks = np.array([2.25, 5.9, 7.0]) * PERIOD
    assert isf.kick_phases(rises, kicks, PERIOD) == pytest.approx([0.25, 0.9, 0.0], abs=1e-9)
    with pytest.raises(MeasureError, match="before the first"):
        isf.kick_phases(rises + 3 * PERIOD, kicks, PERIOD)


def test_a_late_edge_is_a_negative_isf_and_an_early_one_positive():
    # a picosecond late in a nanosecond is a thousandth of a cycle, 2 pi mrad, for a tenth of qmax
    late = isf.isf([1e-12, -1e-12], PERIOD, 10e-15, 100e-15)
    assert late == pytest.approx([-2 * math.pi * 1e-2, 2 * math.pi * 1e-2], rel=1e-12)


def test_a_missing_or_zero_charge_fails():
    with pytest.raises(MeasureError, match="charge"):
        isf.isf([1e-12], PERIOD, 0.0, 100e-15)
    with pytest.raises(MeasureError, match="charge is not a number"):
        isf.isf([1e-12], PERIOD, None, 100e-15)


def test_half_the_charge_for_the_same_shift_is_twice_the_isf():
    assert isf.isf([1e-12], PERIOD, 5e-15, 100e-15)[0] == pytest.approx(2 * isf.isf([1e-12], PERIOD, 10e-15, 100e-15)[0])


def test_linearity_error():
    full = np.array([2e-12, -1e-12, 0.5e-12])
    assert isf.linearity_error(full, full / 2) == pytest.approx(0, abs=1e-12)
    assert isf.linearity_error(full, 0.55 * full) == pytest.approx(0.1, rel=1e-9)
    assert isf.linearity_error(full, 0.45 * full) == pytest.approx(0.1, rel=1e-9)
    with pytest.raises(MeasureError, match="2 full and 3 half"):
        isf.linearity_error(full[:2], full)


def test_a_ring_that_moved_too_far_fails():
    kicks = np.array([5.3]) * PERIOD
    reference, kicked = rings(kicks, [0.3 * PERIOD])
    with pytest.raises(MeasureError, match="too large"):
        isf.edge_lags(reference["rise"], kicked["rise"], PERIOD)


def test_a_ring_that_stopped_fails():
    reference, kicked = rings([5.3 * PERIOD], [1e-12])
    with pytest.raises(MeasureError, match="stopped"):
        isf.edge_lags(reference["rise"], kicked["rise"][:40], PERIOD)


def test_kicks_without_edges_to_read_fail():
    kicks = np.array([5.3, 6.1]) * PERIOD
    reference, kicked = rings(kicks, [1e-12, 1e-12])
    with pytest.raises(MeasureError, match="closer together"):
        shifts_of(reference, kicked, kicks, 10 * PERIOD)
    late = np.array([5.3, 58.5]) * PERIOD
    with pytest.raises(MeasureError, match="edges from"):
        shifts_of(reference, kicked, late, 70 * PERIOD)


def test_garbled_edges_fail():
    with pytest.raises(MeasureError, match="not in time order"):
        isf.edge_lags([0, 2e-9, 1e-9], [0, 1e-9, 2e-9], PERIOD)
    with pytest.raises(MeasureError, match="non-finite"):
        isf.kick_phases([0, 1e-9, 2e-9], [float("nan")], PERIOD)
    with pytest.raises(MeasureError, match="missing"):
        isf.edge_lags(None, [0, 1e-9], PERIOD)

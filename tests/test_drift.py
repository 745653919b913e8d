import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from drift import cycles_per_feedback, drift_ppm, window_frequencies  # noqa: E402
from measure import MeasureError  # noqa: E402


def clock(frequency, stop, start=0.0):
    return np.arange(start, stop, 1 / frequency)


def chirp(f0, ppm_per_us, stop):
    """Edges of a clock whose frequency rises linearly, f(t) = f0 (1 + k t)."""
    k = ppm_per_us * 1e-6 / 1e-6
    cycles = np.arange(0, f0 * stop * (1 + k * stop))
    # phase f0 (t + k t^2 / 2) = n
    times = (-1 + np.sqrt(1 + 2 * k * cycles / f0)) / k
    return times[times < stop]


# window frequencies

def test_steady_clock_reads_its_frequency_in_every_window():
    f = window_frequencies(clock(1.3e9, 2e-6), 50e-9, 2e-6, 100e-9)
    assert f.size == 19
    assert np.allclose(f, 1.3e9, rtol=1e-9)


def test_window_count_is_whole_windows_only():
    assert window_frequencies(clock(1e9, 1e-6), 0.0, 0.99e-6, 0.2e-6).size == 4


def test_step_in_frequency_shows_in_its_own_windows():
    edges = np.concatenate([clock(1e9, 1e-6), clock(1.0003e9, 2e-6, start=1e-6 + 1e-9)])
    f = window_frequencies(edges, 0.0, 2e-6, 0.1e-6)
    assert np.allclose(f[:9], 1e9, rtol=1e-7)
    assert np.allclose(f[11:], 1.0003e9, rtol=1e-7)


def test_chirp_reads_its_local_frequency():
    edges = chirp(1e9, 500.0, 2e-6)
    f = window_frequencies(edges, 0.0, 2e-6, 0.2e-6)
    centres = 0.1e-6 + 0.2e-6 * np.arange(10)
    assert np.allclose(f, 1e9 * (1 + 500e-6 * centres / 1e-6), rtol=2e-6)


@pytest.mark.parametrize("edges, start, stop, window", [
    (None, 0.0, 1e-6, 1e-7),
    ([], 0.0, 1e-6, 1e-7),
    ("edges", 0.0, 1e-6, 1e-7),
    ([1e-9, np.nan, 3e-9, 4e-9], 0.0, 4e-9, 1e-9),
    ([3e-9, 2e-9, 1e-9, 4e-9], 0.0, 4e-9, 1e-9),
    (clock(1e9, 1e-6), 0.0, 1e-6, 0.0),
    (clock(1e9, 1e-6), 0.0, 1e-6, -1e-7),
    (clock(1e9, 1e-6), 0.0, 0.5e-7, 1e-7),
    (clock(1e9, 1e-6), 0.0, 1e-6, "long"),
    (clock(1e9, 1e-6), None, 1e-6, 1e-7),
])
def test_garbled_input_fails(edges, start, stop, window):
    with pytest.raises(MeasureError):
        window_frequencies(edges, start, stop, window)


def test_clock_that_stops_inside_a_window_fails():
    with pytest.raises(MeasureError, match="gap"):
        window_frequencies(clock(1e9, 1.95e-6), 0.0, 2e-6, 0.1e-6)


def test_window_past_the_last_edge_fails():
    with pytest.raises(MeasureError):
        window_frequencies(clock(1e9, 1e-6), 0.0, 2e-6, 0.1e-6)


# drift

def test_drift_of_a_known_step_in_both_orders():
    assert drift_ppm([1e9, 1e9, 1.0003e9]) == pytest.approx(300, rel=1e-3)
    assert drift_ppm([1.0003e9, 1e9, 1e9]) == pytest.approx(300, rel=1e-3)


def test_drift_picks_the_spread_not_the_ends():
    assert drift_ppm([1e9, 1.0002e9, 0.9999e9, 1e9]) == pytest.approx(300, rel=1e-3)


def test_drift_of_a_chirp_through_windows():
    f = window_frequencies(chirp(1e9, 100.0, 2.05e-6), 50e-9, 2.05e-6, 100e-9)
    # the centres of the first and last windows are 1.9 us apart
    assert drift_ppm(f) == pytest.approx(190, rel=0.02)
    down = window_frequencies(chirp(1e9, -100.0, 2.05e-6), 50e-9, 2.05e-6, 100e-9)
    assert drift_ppm(down) == pytest.approx(190, rel=0.02)


def test_steady_clock_has_no_drift():
    assert drift_ppm(window_frequencies(clock(7e8, 2e-6), 0.0, 2e-6, 0.1e-6)) < 1e-3


@pytest.mark.parametrize("frequencies", [None, [], [1e9], "fast", [1e9, np.inf], [1e9, 0.0], [1e9, -1e9]])
def test_drift_of_garbled_input_fails(frequencies):
    with pytest.raises(MeasureError):
        drift_ppm(frequencies)


# divider count

def divided(ck, ratio, delay):
    return ck[ratio - 1::ratio] + delay


def test_divider_by_16_counts_16_in_every_cycle():
    ck = clock(2e9, 100e-9)
    assert cycles_per_feedback(ck, divided(ck, 16, 0.25e-9), 10e-9, 90e-9) == [16] * 9


@pytest.mark.parametrize("ratio", [15, 17, 8])
def test_divider_that_slips_is_seen(ratio):
    ck = clock(2e9, 100e-9)
    counts = cycles_per_feedback(ck, divided(ck, ratio, 0.25e-9), 10e-9, 90e-9)
    assert counts and all(count == ratio for count in counts)


def test_one_lost_count_is_seen():
    ck = clock(2e9, 100e-9)
    fb = divided(ck, 16, 0.25e-9)
    fb[3:] -= 0.5e-9
    counts = cycles_per_feedback(ck, fb, 0.0, 99e-9)
    assert counts.count(15) == 1 and counts.count(16) == len(counts) - 1


@pytest.mark.parametrize("ck, fb, start, stop", [
    (None, [1e-9, 9e-9, 17e-9], 0.0, 20e-9),
    (clock(2e9, 40e-9), None, 0.0, 20e-9),
    (clock(2e9, 40e-9), [9e-9, 1e-9, 17e-9], 0.0, 20e-9),
    (clock(2e9, 40e-9), [1e-9, 9e-9, 17e-9], 20e-9, 10e-9),
    (clock(2e9, 40e-9), [1e-9, 9e-9, 45e-9], 0.0, 60e-9),
    (clock(2e9, 40e-9, start=5e-9), [1e-9, 9e-9, 17e-9], 0.0, 20e-9),
    (clock(2e9, 40e-9), [1e-9, 25e-9, 33e-9], 2e-9, 20e-9),
])
def test_divider_count_of_garbled_input_fails(ck, fb, start, stop):
    with pytest.raises(MeasureError):
        cycles_per_feedback(ck, fb, start, stop)

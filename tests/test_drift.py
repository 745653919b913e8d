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


# drift steps and counting times

from common import BenchError  # noqa: E402
from oscillator import (beat_free, beat_fraction, cut_steps, cycles_count, drift_step, expected_speed, light_count_ns,  # noqa: E402
                        settle_ns)


def test_drift_step_follows_the_band():
    # 20.6 steps a cycle for the fast bands, no step over 80 ps for the slow ones
    assert drift_step(1e9) == pytest.approx(1 / 20.618e9, rel=0.01)
    assert drift_step(2e9) == pytest.approx(drift_step(1e9) / 2, rel=1e-9)
    assert drift_step(250e6) == pytest.approx(1 / (50.618 * 250e6), rel=0.01)
    assert drift_step(250e6) <= 80e-12


def test_ring_stretched_by_the_step_lands_on_the_golden_fraction():
    for frequency in (1.7e9, 1e9, 600e6, 250e6):
        steps = 1 / (frequency * drift_step(frequency))
        stretch = 0.025 * (10.5 / steps) ** 2
        assert beat_fraction(frequency / (1 + stretch), drift_step(frequency)) == pytest.approx(0.618, abs=0.01)


@pytest.mark.parametrize("steps, fraction", [(10.5, 0.5), (10.25, 0.25), (10.75, 0.75), (9.9, 0.9), (11.1, 0.1)])
def test_beat_fraction_of_known_steps(steps, fraction):
    assert beat_fraction(1e9, 1 / (steps * 1e9)) == pytest.approx(fraction, abs=1e-6)


def test_counting_time_in_cycles():
    assert cycles_count(400e6, 4) == pytest.approx(10.0)
    assert cycles_count(200e6, 4) == pytest.approx(20.0)
    assert cycles_count(2e9, 4) == 6.0


@pytest.mark.parametrize("frequency", [0.0, -1e9, None, float("nan")])
def test_counting_time_without_a_frequency_fails(frequency):
    with pytest.raises((BenchError, TypeError)):
        cycles_count(frequency, 4)


def bands(offset, slope, codes, volts=(0.45, 1.25)):
    return {code: [(v, 1 / (offset * v + slope * code)) for v in volts] for code in codes}


def test_heavy_band_from_the_light_bands():
    curves = {**bands(1e-9, 0.2e-9, range(8)), **{code: [] for code in range(8, 16)}}
    assert expected_speed(curves, 15, 0.45) == pytest.approx(1 / (0.45e-9 + 3e-9), rel=1e-6)
    assert expected_speed(curves, 8, 1.25) == pytest.approx(1 / (1.25e-9 + 1.6e-9), rel=1e-6)
    assert expected_speed(curves, 15, 0.45) < expected_speed(curves, 8, 0.45)


def test_heavy_band_needs_two_light_bands():
    with pytest.raises(BenchError):
        expected_speed({0: [(0.45, 1e9)], 1: [], 15: []}, 15, 0.45)
    with pytest.raises(BenchError):
        expected_speed(bands(1e-9, 0.2e-9, range(8)), 15, 0.85)


def test_heavy_band_that_extrapolates_to_no_period_fails():
    # light bands that get faster with code
    with pytest.raises(BenchError):
        expected_speed(bands(1e-9, -0.2e-9, range(4)), 15, 0.45)


def test_light_counts_shrink_with_the_band_down_to_the_floor():
    assert light_count_ns(7) == pytest.approx(10.0)
    assert light_count_ns(5) == pytest.approx(10.0 * 2.0 / 2.4)
    assert light_count_ns(0) == 6.0
    assert [light_count_ns(code) for code in range(8)] == sorted(light_count_ns(code) for code in range(8))


@pytest.mark.parametrize("before, after, wait", [
    (7, 2, 40.0), (1, 0, 40.0), (6, 4, 20.0), (15, 9, 20.0), (4, 6, 6.0), (0, 15, 6.0), (5, 5, 6.0),
])
def test_wait_after_a_band_change_follows_the_slowest_plate_turned_off(before, after, wait):
    assert settle_ns(before, after) == wait


@pytest.mark.parametrize("fraction, free", [
    (0.618, True), (0.382, True), (0.25, True), (0.75, True),
    (0.5, False), (0.51, False), (0.49, False), (0.53, True), (0.05, False), (0.95, False), (0.0, False),
])
def test_beat_free_fractions(fraction, free):
    assert beat_free(fraction) is free


def test_cut_steps_are_counted_inside_the_trace_only():
    step = 80e-12
    times = step * np.arange(1250)
    assert cut_steps(times, 1e-9, 90e-9, step) == 0
    # two extra points make two short steps and shorten a third to 0.6 of a step
    cut = np.sort(np.concatenate([times, step * np.array([625.2, 625.4, 1200.2])]))
    assert cut_steps(cut, 1e-9, 90e-9, step) == 2
    assert cut_steps(cut, 1e-9, 40e-9, step) == 0


# window ends of a drift run

@pytest.mark.parametrize("chosen, ends", [("", (0.45, 1.25)), ("0.45", (0.45,)), ("1.25", (1.25,))])
def test_drift_ends_follow_signoff(monkeypatch, chosen, ends):
    import oscillator
    monkeypatch.setenv("SIGNOFF_WINDOW_END", chosen)
    assert oscillator.drift_ends() == ends


@pytest.mark.parametrize("chosen", ["0.85", "abc"])
def test_drift_ends_refuse_other_voltages(monkeypatch, chosen):
    import oscillator
    monkeypatch.setenv("SIGNOFF_WINDOW_END", chosen)
    with pytest.raises(BenchError):
        oscillator.drift_ends()


# drift trace run again after a beat

def test_a_beating_trace_runs_again_at_its_own_frequency(monkeypatch):
    import oscillator
    calls = []

    def trace(setup, before, code, volts, frequency, limit, ahead):
        calls.append(frequency)
        if len(calls) == 1:
            raise oscillator.Beat("beat", 1.003e9)
        return 12.0, 0

    monkeypatch.setattr(oscillator, "drift_trace", trace)
    assert oscillator.beat_free_trace(None, 15, 0, 0.45, 1.0e9, 80e-12, "") == (12.0, 0)
    assert calls == [1.0e9, 1.003e9]


def test_a_trace_that_beats_twice_stops_the_bench(monkeypatch):
    import oscillator

    def trace(setup, before, code, volts, frequency, limit, ahead):
        raise oscillator.Beat("beat", frequency * 1.001)

    monkeypatch.setattr(oscillator, "drift_trace", trace)
    with pytest.raises(oscillator.BenchError):
        oscillator.beat_free_trace(None, 15, 0, 0.45, 1.0e9, 80e-12, "")

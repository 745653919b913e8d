import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from common import BenchError  # noqa: E402
from monitor import hit_timing, schedule, waveform_timing, window_figures  # noqa: E402

PERIOD = 1e-9
LOCKED = 0b0110
# on the edge, late 0.30, 0.35 and 0.40, early 0.30, 0.35, 0.40 and 0.45
HITS_62 = [1, 0, 0, 1, 1, 0, 0, 1]
WORDS_62 = [LOCKED, LOCKED, LOCKED, 0b0111, LOCKED, LOCKED, LOCKED, 0b0010]


def trace_for(fref=62.5e6, hits=HITS_62, words=WORDS_62, error=2e-12):
    """(offset, hit, word) per cycle of the schedule, each offset a little past its planned value."""
    offsets, segments = schedule(fref)
    if not len(hits) == len(words) == len(offsets):
        raise ValueError("one hit and one word a cycle")
    period = 1 / (16 * fref)
    trace = [(offset * period + (error if offset >= 0 else -error), hit, word)
             for offset, hit, word in zip(offsets, hits, words)]
    return trace, segments, period


# schedule

def test_schedule_starts_on_the_edge_and_sweeps_late_then_early():
    offsets, segments = schedule(62.5e6)
    assert offsets == [0.0, 0.30, 0.35, 0.40, -0.30, -0.35, -0.40, -0.45]
    assert segments == {"late": (1, 4), "early": (4, 8)}
    offsets, segments = schedule(31.25e6)
    assert offsets == [0.0, 0.35, 0.40, 0.45, -0.40, -0.45, -0.50]


def test_schedule_refuses_a_reference_without_a_sweep():
    with pytest.raises(BenchError):
        schedule(40e6)


# window_figures

def test_margins_are_the_last_clean_offsets_on_each_side():
    figures = window_figures(*trace_for())
    assert figures["mon_margin_late_ps"] == pytest.approx(352, abs=0.01)
    assert figures["mon_margin_early_ps"] == pytest.approx(402, abs=0.01)
    assert figures["mon_slip_hits_late"] == 1
    assert figures["mon_slip_hits_early"] == 1
    assert figures["mon_clean_cycles_late"] == 2
    assert figures["mon_clean_cycles_early"] == 3
    assert figures["mon_locked_hits"] == 0


def test_margins_scale_with_the_oscillator_period():
    words = [LOCKED, LOCKED, LOCKED, 0b0111, LOCKED, LOCKED, 0b0010]
    figures = window_figures(*trace_for(31.25e6, hits=[1, 0, 0, 1, 1, 0, 1], words=words, error=0.0))
    assert figures["mon_margin_late_ps"] == pytest.approx(800, abs=0.01)
    assert figures["mon_margin_early_ps"] == pytest.approx(900, abs=0.01)


@pytest.mark.parametrize("clean", [[0.30e-9, 0.35e-9], [0.35e-9, 0.30e-9]])
def test_margin_is_the_largest_clean_offset_in_either_order(clean):
    trace = [(0.0, 1, LOCKED)] + [(offset, 0, LOCKED) for offset in clean] + [(0.40e-9, 1, 1)]
    trace += [(-0.40e-9, 1, LOCKED), (-0.45e-9, 1, 2)]
    figures = window_figures(trace, {"late": (1, 4), "early": (4, 6)}, PERIOD)
    assert figures["mon_margin_late_ps"] == pytest.approx(350)
    assert figures["mon_clean_cycles_late"] == 2
    assert figures["mon_locked_hits"] == 0


def test_hits_in_locked_cycles_and_after_the_slip_are_counted():
    figures = window_figures(*trace_for(hits=[1] * 8))
    assert figures["mon_locked_hits"] == 4
    assert figures["mon_slip_hits_late"] == 1
    assert figures["mon_slip_hits_early"] == 1


def test_a_missed_slip_shows_in_the_slip_hits():
    figures = window_figures(*trace_for(hits=[1, 0, 0, 0, 1, 0, 0, 1]))
    assert figures["mon_slip_hits_late"] == 0
    assert figures["mon_slip_hits_early"] == 1


def test_an_early_sweep_that_leaves_the_word_sooner_gives_the_smaller_margin():
    words = [LOCKED, LOCKED, LOCKED, 0b0111, LOCKED, LOCKED, 0b0010, 0b0010]
    figures = window_figures(*trace_for(hits=[1, 0, 0, 1, 1, 0, 1, 0], words=words))
    assert figures["mon_margin_early_ps"] == pytest.approx(352, abs=0.01)
    assert figures["mon_clean_cycles_early"] == 2
    assert figures["mon_slip_hits_early"] == 1


@pytest.mark.parametrize("words", [
    [LOCKED, LOCKED, LOCKED, LOCKED, LOCKED, LOCKED, LOCKED, 2],  # late never leaves
    [LOCKED, 7, 7, 7, LOCKED, LOCKED, LOCKED, 2],  # late leaves at once
    [LOCKED, LOCKED, LOCKED, 7, 2, 2, 2, 2],  # early leaves at once
    [LOCKED, LOCKED, LOCKED, 7, LOCKED, LOCKED, LOCKED, LOCKED],  # early never leaves
])
def test_a_sweep_without_a_clean_cycle_and_a_slip_fails(words):
    with pytest.raises(BenchError, match="locked word"):
        window_figures(*trace_for(words=words))


def test_a_slip_more_than_a_twentieth_past_the_last_clean_cycle_fails():
    trace, segments, period = trace_for()
    trace[2] = (0.30e-9, 0, LOCKED)
    with pytest.raises(BenchError, match="1/20"):
        window_figures(trace, segments, period)


def test_a_first_reference_off_the_feedback_edge_fails():
    trace, segments, period = trace_for()
    trace[0] = (0.2e-9, 1, LOCKED)
    with pytest.raises(BenchError, match="feedback edge"):
        window_figures(trace, segments, period)


@pytest.mark.parametrize("cycle", [(float("nan"), 0, LOCKED), (0.35e-9, 2, LOCKED), (0.35e-9, None, LOCKED),
                                   (0.35e-9, 0, 16), (0.35e-9, 0, None)])
def test_a_garbled_cycle_fails(cycle):
    trace, segments, period = trace_for()
    trace[1] = cycle
    with pytest.raises(BenchError):
        window_figures(trace, segments, period)


def test_a_short_trace_fails():
    trace, segments, period = trace_for()
    with pytest.raises(BenchError):
        window_figures(trace[:-1], segments, period)
    with pytest.raises(BenchError):
        window_figures([], segments, period)


# hit_timing: edges in seconds, the reference at 62.5 MHz

PERIOD_62 = 16e-9
RISES = [0.0, 16e-9, 32e-9, 48e-9]
FALLS = [8e-9, 24e-9, 40e-9, 56e-9]


def test_hold_and_delay_of_a_known_hit():
    figures = hit_timing(RISES, FALLS, [16.5e-9, 48.7e-9], [32.3e-9], PERIOD_62)
    assert figures["mon_hit_hold_ns"] == pytest.approx(8.3)
    assert figures["mon_hit_delay_ns"] == pytest.approx(0.7)


@pytest.mark.parametrize("delays", [(0.4e-9, 0.7e-9), (0.7e-9, 0.4e-9)])
def test_the_worst_delay_and_least_hold_in_either_order(delays):
    figures = hit_timing(RISES, FALLS, [16e-9 + delays[0]], [32e-9 + delays[1]], PERIOD_62)
    assert figures["mon_hit_hold_ns"] == pytest.approx(8.4)
    assert figures["mon_hit_delay_ns"] == pytest.approx(0.7)


def test_a_stepped_reference_edge_does_not_move_the_hold():
    # the third rise comes 0.7 ns early, as the sweep turns from late to early
    rises = [0.0, 16e-9, 31.3e-9, 47.3e-9]
    falls = [8e-9, 24e-9, 39.3e-9, 55.3e-9]
    figures = hit_timing(rises, falls, [16.5e-9], [31.7e-9], PERIOD_62)
    assert figures["mon_hit_hold_ns"] == pytest.approx(8.4)
    assert figures["mon_hit_delay_ns"] == pytest.approx(0.5)


def test_the_hold_follows_the_reference_period():
    rises = [0.0, 32e-9, 64e-9]
    falls = [16e-9, 48e-9]
    figures = hit_timing(rises, falls, [32.5e-9], [64.4e-9], 32e-9)
    assert figures["mon_hit_hold_ns"] == pytest.approx(16.4)
    assert figures["mon_hit_delay_ns"] == pytest.approx(0.5)


def test_a_change_in_the_low_phase_gives_a_short_hold():
    figures = hit_timing(RISES, FALLS, [16.5e-9], [26e-9], PERIOD_62)
    assert figures["mon_hit_hold_ns"] == pytest.approx(2.0)
    assert figures["mon_hit_delay_ns"] == pytest.approx(10.0)


def test_a_change_in_the_first_high_phase_counts_for_the_delay_alone():
    figures = hit_timing(RISES, FALLS, [0.9e-9], [16.5e-9], PERIOD_62)
    assert figures["mon_hit_hold_ns"] == pytest.approx(8.5)
    assert figures["mon_hit_delay_ns"] == pytest.approx(0.9)


def test_the_timing_is_read_from_the_traces():
    t = np.linspace(0, 60e-9, 60001)
    ref_clk = np.where(((t - 1e-9) % 16e-9 < 8e-9) & (t > 1e-9), 1.8, 0.0)
    mon_hit = np.where((t > 17.6e-9) & (t < 33.45e-9), 1.8, 0.0)
    figures = waveform_timing(t, ref_clk, mon_hit, 0.9, PERIOD_62)
    assert figures["mon_hit_hold_ns"] == pytest.approx(8.45, abs=0.002)
    assert figures["mon_hit_delay_ns"] == pytest.approx(0.6, abs=0.002)


@pytest.mark.parametrize("hit_rises, hit_falls", [([], []), ([16.5e-9], []), ([], [32.3e-9])])
def test_a_run_without_a_change_each_way_fails(hit_rises, hit_falls):
    with pytest.raises(BenchError, match="mon_hit rose"):
        hit_timing(RISES, FALLS, hit_rises, hit_falls, PERIOD_62)


def test_a_change_before_the_first_reference_edge_fails():
    with pytest.raises(BenchError, match="before the first"):
        hit_timing([1e-9] + RISES[1:], FALLS, [0.5e-9], [32.3e-9], PERIOD_62)


def test_changes_only_in_the_first_high_phase_fail():
    with pytest.raises(BenchError, match="after a falling edge"):
        hit_timing(RISES, FALLS, [0.5e-9], [0.9e-9], PERIOD_62)


@pytest.mark.parametrize("rises, falls, hit_rises, hit_falls", [
    (RISES, FALLS, [float("nan")], [32.3e-9]),
    (RISES, FALLS, ["16.5e-9"], [32.3e-9]),
    (RISES, FALLS, None, [32.3e-9]),
    (RISES, FALLS, [48.7e-9, 16.5e-9], [32.3e-9]),
    ([], FALLS, [16.5e-9], [32.3e-9]),
    (RISES, [], [16.5e-9], [32.3e-9]),
    (RISES, FALLS[1:], [16.5e-9], [32.3e-9]),
    (RISES, [4e-9, 12e-9, 40e-9, 56e-9], [16.5e-9], [32.3e-9]),
    ([8e-9, 24e-9], [0.0, 16e-9], [16.5e-9], [32.3e-9]),
])
def test_garbled_edges_fail(rises, falls, hit_rises, hit_falls):
    with pytest.raises(BenchError):
        hit_timing(rises, falls, hit_rises, hit_falls, PERIOD_62)


@pytest.mark.parametrize("period", [0.0, -16e-9, float("nan"), None, "16e-9", 4e-9])
def test_a_garbled_or_short_period_fails(period):
    with pytest.raises(BenchError):
        hit_timing(RISES, FALLS, [16.5e-9], [32.3e-9], period)

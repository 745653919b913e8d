"""Frequency of a clock over successive windows, its drift, and the divider's count per feedback cycle."""

import math

import numpy as np

from measure import MeasureError


def _edges(edges):
    if edges is None:
        raise MeasureError("edges are missing")
    try:
        times = np.asarray(edges, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("edges are not numeric") from None
    if times.ndim != 1 or times.size < 3:
        raise MeasureError(f"at least 3 edges needed, got {times.size if times.ndim == 1 else times.shape}")
    if not np.all(np.isfinite(times)):
        raise MeasureError("edges hold non-finite values")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("edges are not in time order")
    return times


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def window_frequencies(edges, start, stop, window):
    """Frequency in each whole window from start to stop, as the slope of edge count against edge time.

    Every window must hold at least 3 edges, with no gap longer than two mean periods at either end,
    so that a clock that stops inside a window is not read as running."""
    times = _edges(edges)
    start, stop, window = _number("start", start), _number("stop", stop), _number("window", window)
    if window <= 0:
        raise MeasureError(f"window must be positive, got {window:g} s")
    if stop - start < window * (1 - 1e-9):
        raise MeasureError(f"{start:g} s to {stop:g} s holds no whole window of {window:g} s")
    count = int(math.floor((stop - start) / window + 1e-9))
    frequencies = []
    for index in range(count):
        low = start + index * window
        high = low + window
        inside = times[(times >= low) & (times < high)]
        if inside.size < 3:
            raise MeasureError(f"{inside.size} edges in {low:g} s to {high:g} s, at least 3 needed")
        period = (inside[-1] - inside[0]) / (inside.size - 1)
        if inside[0] - low > 2 * period or high - inside[-1] > 2 * period:
            raise MeasureError(f"the edges in {low:g} s to {high:g} s leave a gap of over two periods at an end")
        frequencies.append(np.polyfit(inside, np.arange(inside.size), 1)[0])
    return np.array(frequencies)


def drift_ppm(frequencies):
    """Spread of a run of frequencies (largest less smallest) in parts per million of their mean."""
    if frequencies is None:
        raise MeasureError("frequencies are missing")
    try:
        values = np.asarray(frequencies, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("frequencies are not numeric") from None
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("at least 2 frequencies needed")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("frequencies must be finite and positive")
    return float((values.max() - values.min()) / values.mean() * 1e6)


def cycles_per_feedback(ck_edges, fb_edges, start, stop):
    """Clock edges in each whole feedback cycle between start and stop (16 for a divider that counts)."""
    clock = _edges(ck_edges)
    feedback = _edges(fb_edges)
    start, stop = _number("start", start), _number("stop", stop)
    if stop <= start:
        raise MeasureError(f"window is empty: start {start:g} s, stop {stop:g} s")
    inside = feedback[(feedback >= start) & (feedback <= stop)]
    if inside.size < 2:
        raise MeasureError(f"{inside.size} feedback edges in {start:g} s to {stop:g} s, at least 2 needed")
    if clock[0] > inside[0] or clock[-1] < inside[-1]:
        raise MeasureError("the clock edges do not cover the feedback cycles")
    return [int(np.count_nonzero((clock > low) & (clock <= high))) for low, high in zip(inside, inside[1:])]

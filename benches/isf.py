"""The ring's impulse sensitivity from small charge kicks, read on the edges of a kicked ring against an unkicked copy."""

import math

import numpy as np

from measure import MeasureError, _edges, _positive, _series


def kick_phases(rises, kicks, period):
    """Phase in cycles of each kick after the last rising edge before it."""
    rises = _edges("rising edges", rises, minimum=2)
    kicks = _series("kick times", kicks)
    period = _positive("period", period)
    last = np.searchsorted(rises, kicks, side="right") - 1
    if np.any(last < 0):
        raise MeasureError("a kick comes before the first rising edge")
    phases = (kicks - rises[last]) / period
    if np.any(phases >= 1.05):
        raise MeasureError("a kick falls over a cycle after the last rising edge, so the ring has stopped")
    return phases % 1.0


def edge_lags(reference, kicked, period):
    """Times of the kicked ring's edges and their lag behind the reference ring's, the two paired by
    count from the start, where both rings run alike."""
    reference = _edges("reference edges", reference, minimum=2)
    kicked = _edges("kicked edges", kicked, minimum=2)
    period = _positive("period", period)
    count = min(reference.size, kicked.size)
    if abs(reference.size - kicked.size) > 1:
        raise MeasureError(f"the rings have {reference.size} and {kicked.size} edges, so one of them stopped or slipped")
    lags = kicked[:count] - reference[:count]
    if np.max(np.abs(lags)) > period / 4:
        raise MeasureError(f"the kicked ring moved {np.max(np.abs(lags)) / period:.2f} of a cycle from the reference, "
                           "so its edges can't be paired; the kicks are too large")
    return kicked[:count], lags


def kick_shifts(lag_sets, kicks, settle, end):
    """Time shift that each kick leaves on the kicked ring: its mean lag from settle after the kick to
    the next kick (or end), less the same before the kick. lag_sets holds (edge times, lags) pairs,
    for example of the rising and the falling edges, which are read together."""
    kicks = _series("kick times", kicks)
    settle = _positive("settle", settle)
    if np.any(np.diff(kicks) <= settle) or end <= kicks[-1] + settle:
        raise MeasureError("the kicks are closer together than the settling time")
    times = np.concatenate([_series("edge times", times) for times, _ in lag_sets])
    lags = np.concatenate([_series("lags", lags) for _, lags in lag_sets])
    if times.shape != lags.shape:
        raise MeasureError(f"{times.size} edge times and {lags.size} lags")
    before = times < kicks[0]
    if not before.any():
        raise MeasureError("no edge before the first kick")
    levels = [float(np.mean(lags[before]))]
    for index, kick in enumerate(kicks):
        stop = kicks[index + 1] if index + 1 < kicks.size else end
        window = (times >= kick + settle) & (times < stop)
        if window.sum() < 2:
            raise MeasureError(f"{int(window.sum())} edges from {settle:g} s after kick {index} to the next, "
                               "at least 2 needed")
        levels.append(float(np.mean(lags[window])))
    return np.diff(levels)


def isf(shifts, period, charge, qmax):
    """Impulse sensitivity from the time shifts of kicks of a charge into a node whose charge swing is
    qmax: a kick of charge q moves the phase by isf * q / qmax radians, an advance counting positive."""
    shifts = _series("shifts", shifts)
    period = _positive("period", period)
    charge = _scalar_nonzero("charge", charge)
    qmax = _positive("qmax", qmax)
    return -2 * math.pi * shifts / period * qmax / charge


def _scalar_nonzero(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number == 0:
        raise MeasureError(f"{name} must be finite and nonzero, got {value!r}")
    return number


def linearity_error(full, half):
    """How far kicks of half the charge are from half the shift: rms of (2 half - full) over rms of full."""
    full, half = _series("full shifts", full), _series("half shifts", half)
    if full.shape != half.shape:
        raise MeasureError(f"{full.size} full and {half.size} half kicks")
    scale = math.sqrt(float(np.mean(full ** 2)))
    if scale == 0:
        raise MeasureError("the full kicks moved nothing")
    return math.sqrt(float(np.mean((2 * half - full) ** 2))) / scale

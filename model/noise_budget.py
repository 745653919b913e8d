"""Jitter of the PLL from its noise sources, each shaped by the loop of model/loop.py.

    python3 -m model.noise_budget build/signoff/noise/spec/noise/tt_027C_1v80/noise_inputs.json
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import loop as loop_model

BAND = (10e3, 15e6)
PLOT_SPAN = (10e3, 100e6)
POINTS_PER_DECADE = 200
CYCLE_POINTS = 720
LOOP_KEYS = ("icp_a", "kvco_hz_per_v", "r1_ohm", "c1_f", "c2_f")
NODE_KEYS = ("isf_phase", "isf", "noise_phase", "white_a2_per_hz", "flicker_a2_per_hz", "flicker_hz", "qmax_c")
EDGE_KEYS = ("edge_hz", "in_loop", "white_s2")


class BudgetError(ValueError):
    """Inputs that the budget can't use."""


# Checks

def _array(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BudgetError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or array.size < minimum:
        raise BudgetError(f"{name} needs at least {minimum} numbers in a list")
    if not np.all(np.isfinite(array)):
        raise BudgetError(f"{name} holds a value that is not finite")
    return array


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BudgetError(f"{name} is not a number: {value!r}") from None
    if not (math.isfinite(number) and number > 0):
        raise BudgetError(f"{name} must be positive, got {value!r}")
    return number


def _spectrum(name, frequencies, values):
    values = _array(name, values)
    if values.shape != frequencies.shape:
        raise BudgetError(f"{name} has {values.size} points for {frequencies.size} frequencies")
    if np.any(values <= 0):
        raise BudgetError(f"{name} holds a density that is not positive")
    return values


# Over one cycle

def on_cycle(name, phases, values, points=CYCLE_POINTS):
    """Samples at phases in cycles (0 to 1, any order) on a uniform grid over one cycle, periodic and linear between them."""
    phases = _array(f"{name} phases", phases, minimum=3)
    values = _array(name, values, minimum=3)
    if phases.shape != values.shape:
        raise BudgetError(f"{name} has {values.size} values at {phases.size} phases")
    if np.any((phases < 0) | (phases >= 1)):
        raise BudgetError(f"{name} has a phase outside 0 to 1 cycle")
    if np.unique(phases).size != phases.size:
        raise BudgetError(f"{name} has a phase twice")
    grid = np.arange(points) / points
    return np.interp(grid, phases, values, period=1.0)


def isf_figures(phases, isf):
    """The rms and mean of an impulse sensitivity over the cycle."""
    gamma = on_cycle("isf", phases, isf)
    return {"rms": float(np.sqrt(np.mean(gamma ** 2))), "dc": float(np.mean(gamma))}


def ring_node(node):
    """One ring node's sensitivity and noise: its isf's rms and mean, the effective ones with the noise
    that follows the cycle, the peak white density (A^2/Hz), the peak flicker k (A^2, density k / f)
    and qmax.

    A charge q into a node whose charge swing is qmax moves the phase by isf * q / qmax radians, as
    Hajimiri and Lee define it. Noise whose density follows the cycle enters through isf * alpha, where
    alpha^2 is the density over its peak at each phase."""
    missing = [key for key in NODE_KEYS if key not in node]
    if missing:
        raise BudgetError(f"a ring node lacks {', '.join(missing)}")
    gamma = on_cycle("isf", node["isf_phase"], node["isf"])
    white = on_cycle("white noise", node["noise_phase"], node["white_a2_per_hz"])
    flicker = on_cycle("flicker noise", node["noise_phase"], node["flicker_a2_per_hz"])
    if np.any(white <= 0) or np.any(flicker < 0):
        raise BudgetError("a ring node's noise density is negative, or its white density not positive")
    flicker_k = flicker * _positive("flicker_hz", node["flicker_hz"])
    white_peak, flicker_peak = float(white.max()), float(flicker_k.max())
    if flicker_peak == 0:
        raise BudgetError("a ring node has no flicker noise at any phase")
    alpha_white, alpha_flicker = np.sqrt(white / white_peak), np.sqrt(flicker_k / flicker_peak)
    return {
        "isf_rms": float(np.sqrt(np.mean(gamma ** 2))),
        "isf_dc": float(np.mean(gamma)),
        "effective_rms": float(np.sqrt(np.mean((gamma * alpha_white) ** 2))),
        "effective_dc": float(np.mean(gamma * alpha_flicker)),
        "white_peak": white_peak,
        "flicker_peak": flicker_peak,
        "qmax": _positive("qmax_c", node["qmax_c"]),
    }


# Free-running phase noise, L(f) in 1/Hz

def ring_phase_noise(frequencies, nodes):
    """The ring's own phase noise from its nodes (as ring_node gives them), summed over the nodes:
    L(f) = isf_rms^2 i2 / (8 pi^2 qmax^2 f^2) for white noise of density i2, and
    L(f) = isf_dc^2 k / (8 pi^2 qmax^2 f^3) for flicker of density k / f."""
    f = _array("frequencies", frequencies)
    total = np.zeros_like(f)
    for node in nodes:
        scale = 8 * math.pi ** 2 * node["qmax"] ** 2
        total += node["effective_rms"] ** 2 * node["white_peak"] / (scale * f ** 2)
        total += node["effective_dc"] ** 2 * node["flicker_peak"] / (scale * f ** 3)
    return total


def flicker_corner(nodes):
    """Offset where the ring's 1/f^3 phase noise meets its 1/f^2 phase noise."""
    white = sum(node["effective_rms"] ** 2 * node["white_peak"] / node["qmax"] ** 2 for node in nodes)
    flicker = sum(node["effective_dc"] ** 2 * node["flicker_peak"] / node["qmax"] ** 2 for node in nodes)
    if not white > 0:
        raise BudgetError("the ring has no white phase noise")
    return flicker / white


def frequency_phase_noise(frequencies, frequency_psd):
    """Phase noise of a frequency noise Sf (Hz^2/Hz): the phase is 2 pi times its integral."""
    f = _array("frequencies", frequencies)
    return _array("frequency noise", frequency_psd) / (2 * f ** 2)


# Through the loop

def closed_oscillator(loop, frequencies, phase_noise):
    """An oscillator-side source in lock: high-passed by 1 - H."""
    f = _array("frequencies", frequencies)
    return np.abs(1 - loop.closed_loop(f)) ** 2 * phase_noise


def closed_current(loop, frequencies, current_psd):
    """A current noise into vctrl (A^2/Hz) in lock: it stands for a reference phase of 2 pi i / Icp,
    which reaches the output as N H."""
    f = _array("frequencies", frequencies)
    transfer = 2 * math.pi * loop.n / loop.icp * loop.closed_loop(f)
    return 0.5 * np.abs(transfer) ** 2 * _array("current noise", current_psd)


def closed_reference(loop, frequencies, phase_noise):
    """A reference-side source in lock, as a phase at the detector's input: low-passed by N H."""
    f = _array("frequencies", frequencies)
    return np.abs(loop.n * loop.closed_loop(f)) ** 2 * phase_noise


# Edges

def edge_phase_noise(frequencies, edge_hz, white_s2, flicker_s2=None):
    """Phase noise of a clock whose edges carry a time jitter: white_s2 is each edge's own variance
    (s^2), independent from edge to edge, and flicker_s2 a slow time density (s^2/Hz) on frequencies.
    Sampled once an edge, the white part spreads evenly from 0 to edge_hz / 2."""
    f = _array("frequencies", frequencies)
    density = np.full(f.size, 2 * white_s2 / edge_hz)
    if flicker_s2 is not None:
        density = density + flicker_s2
    return 0.5 * (2 * math.pi * edge_hz) ** 2 * density


def edge_source(name, entry, frequencies, measured):
    """One entry of edge_jitter as its phase noise on frequencies, before the loop, and whether it is in the loop."""
    if not isinstance(entry, dict):
        raise BudgetError(f"edge source {name} is not a table")
    missing = [key for key in EDGE_KEYS if key not in entry]
    if missing:
        raise BudgetError(f"edge source {name} lacks {', '.join(missing)}")
    if not isinstance(entry["in_loop"], bool):
        raise BudgetError(f"edge source {name} has in_loop {entry['in_loop']!r}, not true or false")
    white = float(entry["white_s2"]) if isinstance(entry["white_s2"], (int, float)) else math.nan
    if not (math.isfinite(white) and white >= 0):
        raise BudgetError(f"edge source {name} has white_s2 {entry['white_s2']!r}, not a variance")
    flicker = entry.get("flicker_s2_per_hz")
    if flicker is not None:
        flicker = resample(f"flicker of edge source {name}", measured, flicker, frequencies)
    edge_hz = _positive(f"edge_hz of {name}", entry["edge_hz"])
    return edge_phase_noise(frequencies, edge_hz, white, flicker), entry["in_loop"]


# Integration

def grid(span=PLOT_SPAN):
    low, high = span
    count = int(math.ceil(POINTS_PER_DECADE * math.log10(high / low))) + 1
    return np.geomspace(low, high, count)


def resample(name, frequencies, density, onto):
    """A positive density on a log grid, interpolated in log-log; it must cover the grid."""
    f = _array("frequencies", frequencies, minimum=2)
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise BudgetError("the frequencies must rise from above zero")
    values = _spectrum(name, f, density)
    if onto[0] < f[0] * (1 - 1e-9) or onto[-1] > f[-1] * (1 + 1e-9):
        raise BudgetError(f"{name} covers {f[0]:g} to {f[-1]:g} Hz, not {onto[0]:g} to {onto[-1]:g} Hz")
    return np.exp(np.interp(np.log(onto), np.log(f), np.log(values)))


def phase_variance(frequencies, phase_noise, band=BAND):
    """Integrated phase noise in rad^2 over band, twice the integral of L (both sidebands). L is taken
    as a power of f between neighbouring points, which integrates 1/f^2 and 1/f^3 exactly."""
    f = _array("frequencies", frequencies, minimum=2)
    values = _spectrum("phase noise", f, phase_noise)
    if np.any(np.diff(f) <= 0):
        raise BudgetError("the frequencies do not rise")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise BudgetError(f"the frequencies {f[0]:g} to {f[-1]:g} Hz do not cover {band[0]:g} to {band[1]:g} Hz")
    inside = (f > band[0]) & (f < band[1])
    ends = np.exp(np.interp(np.log(band), np.log(f), np.log(values)))
    f = np.concatenate([[band[0]], f[inside], [band[1]]])
    values = np.concatenate([[ends[0]], values[inside], [ends[1]]])
    ratio = f[1:] / f[:-1]
    power = np.log(values[1:] / values[:-1]) / np.log(ratio)
    near = np.abs(power + 1) < 1e-9
    exponent = np.where(near, 0.0, power + 1)
    pieces = np.where(near, values[:-1] * f[:-1] * np.log(ratio),
                      values[:-1] * f[:-1] * (ratio ** exponent - 1) / np.where(near, 1.0, exponent))
    return float(2 * np.sum(pieces))


def jitter(phase_rad2, carrier):
    """Rms jitter in seconds of a carrier with the given phase variance."""
    if not (math.isfinite(phase_rad2) and phase_rad2 >= 0):
        raise BudgetError(f"the phase variance is {phase_rad2!r}")
    return math.sqrt(phase_rad2) / (2 * math.pi * _positive("carrier", carrier))


# The whole budget

def loop_of(inputs):
    values = inputs.get("loop")
    if not isinstance(values, dict):
        raise BudgetError("the inputs have no loop")
    missing = [key for key in LOOP_KEYS if key not in values]
    if missing:
        raise BudgetError(f"the loop lacks {', '.join(missing)}")
    try:
        return loop_model.Loop(*(_positive(key, values[key]) for key in LOOP_KEYS),
                               _positive("fref_hz", inputs.get("fref_hz")), int(_positive("divider", inputs.get("divider"))))
    except loop_model.LoopError as error:
        raise BudgetError(f"the loop: {error}") from None


def budget(inputs):
    """Phase noise of every source on the plot's grid, free-running and in lock, and each source's jitter
    in seconds over BAND, from the inputs that bench noise writes."""
    if not isinstance(inputs, dict):
        raise BudgetError("the inputs are not a table of named values")
    carrier = _positive("carrier_hz", inputs.get("carrier_hz"))
    loop = loop_of(inputs)
    nodes = inputs.get("ring")
    if not isinstance(nodes, dict) or not nodes:
        raise BudgetError("the inputs have no ring nodes")
    nodes = {name: ring_node(node) for name, node in nodes.items()}
    f = grid()
    measured = _array("frequency_hz", inputs.get("frequency_hz"), minimum=2)

    free = {"ring": ring_phase_noise(f, nodes.values())}
    for name, psd in _table(inputs, "frequency_noise_hz2_per_hz").items():
        free[name] = frequency_phase_noise(f, resample(f"frequency noise {name}", measured, psd, f))
    locked = {name: closed_oscillator(loop, f, values) for name, values in free.items()}
    for name, psd in _table(inputs, "current_noise_a2_per_hz").items():
        if name in locked:
            raise BudgetError(f"two sources are named {name}")
        locked[name] = closed_current(loop, f, resample(f"current noise {name}", measured, psd, f))
    for name, entry in _table(inputs, "edge_jitter").items():
        if name in locked:
            raise BudgetError(f"two sources are named {name}")
        phase_noise, in_loop = edge_source(name, entry, f, measured)
        locked[name] = closed_reference(loop, f, phase_noise) if in_loop else phase_noise
    total = sum(locked.values())
    return {
        "frequency": f,
        "free": free,
        "locked": locked,
        "total": total,
        "jitter_s": {name: jitter(phase_variance(f, values), carrier) for name, values in locked.items()},
        "total_jitter_s": jitter(phase_variance(f, total), carrier),
        "nodes": nodes,
        "flicker_corner_hz": flicker_corner(nodes.values()),
        "loop": loop,
    }


def _table(inputs, key):
    table = inputs.get(key)
    if not isinstance(table, dict):
        raise BudgetError(f"the inputs have no {key}")
    return table


def read(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path} is not JSON: {error}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("inputs", type=Path, help="noise_inputs.json of a bench noise run")
    args = parser.parse_args()
    try:
        found = budget(read(args.inputs))
    except BudgetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, seconds in found["jitter_s"].items():
        print(f"{name:12s} {seconds * 1e12:7.3f} ps")
    print(f"{'total':12s} {found['total_jitter_s'] * 1e12:7.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())

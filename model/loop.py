"""Closed-loop bandwidth and phase margin of the PLL from the model's parameters."""

import math

import numpy as np

from . import params as parameter_file

N = 16
HALF_POWER = 1 / math.sqrt(2)
# the crossover is looked for between these, and the -3 dB point up to a hundred times it
SEARCH_HZ = (1e2, 1e9)
BANDWIDTH_SPAN = 100
GRID_POINTS = 2001


class LoopError(ValueError):
    """A loop that can't be evaluated from its parameters."""


class Loop:
    """Charge-pump loop with R1 in series with C1, C2 across both, and the detector's sampling delay.

    G(s) = Icp Kvco Z(s) / (N s) exp(-s / (2 fref)) with Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))),
    where Icp / (2 pi) is the detector and pump gain in A/rad and 2 pi Kvco / s the oscillator's in rad/V.
    fref of None leaves the delay out.
    """

    def __init__(self, icp, kvco, r1, c1, c2, fref, n=N):
        for name, value in (("icp", icp), ("kvco", kvco), ("r1", r1), ("c1", c1), ("n", n)):
            if not (math.isfinite(value) and value > 0):
                raise LoopError(f"{name} must be positive, got {value!r}")
        if not (math.isfinite(c2) and c2 >= 0):
            raise LoopError(f"c2 must not be negative, got {c2!r}")
        if fref is not None and not (math.isfinite(fref) and fref > 0):
            raise LoopError(f"fref must be positive, got {fref!r}")
        self.icp, self.kvco, self.r1, self.c1, self.c2, self.fref, self.n = icp, kvco, r1, c1, c2, fref, n
        self.zero_tau = r1 * c1
        self.pole_tau = r1 * c1 * c2 / (c1 + c2)
        self.delay = 0.0 if fref is None else 0.5 / fref

    def impedance(self, f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return (1 + s * self.zero_tau) / (s * (self.c1 + self.c2) * (1 + s * self.pole_tau))

    def open_loop(self, f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return self.icp * self.kvco * self.impedance(f) / (self.n * s) * np.exp(-s * self.delay)

    def closed_loop(self, f):
        """Output phase over N times the reference phase, 1 at DC."""
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def phase(self, f):
        """Phase of the open loop in degrees, unwrapped from -180 at DC."""
        omega = 2 * math.pi * f
        radians = math.atan(omega * self.zero_tau) - math.atan(omega * self.pole_tau) - omega * self.delay
        return -180 + math.degrees(radians)

    def crossover(self):
        """Frequency where |G| = 1. |G| falls monotonically, since the zero lifts it by at most f while 1/s^2 takes f^2."""
        low, high = SEARCH_HZ
        if not abs(self.open_loop(low)) > 1 > abs(self.open_loop(high)):
            raise LoopError(f"|G| does not cross 1 between {low:g} and {high:g} Hz")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle)) > 1:
                low = middle
            else:
                high = middle
            if high / low - 1 < 1e-12:
                break
        return math.sqrt(low * high)

    def phase_margin(self):
        return 180 + self.phase(self.crossover())

    def bandwidth(self):
        """The -3 dB point of the closed loop: the highest frequency where |H| falls through 1/sqrt(2)."""
        crossover = self.crossover()
        grid = np.geomspace(crossover / BANDWIDTH_SPAN, crossover * BANDWIDTH_SPAN, GRID_POINTS)
        above = np.nonzero(np.abs(self.closed_loop(grid)) >= HALF_POWER)[0]
        if above.size == 0 or above[0] != 0:
            raise LoopError("the closed loop is below -3 dB a hundredth of the crossover")
        if above[-1] == grid.size - 1:
            raise LoopError("the closed loop is still above -3 dB a hundred times the crossover")
        low, high = grid[above[-1]], grid[above[-1] + 1]
        for _ in range(100):
            middle = math.sqrt(low * high)
            if abs(self.closed_loop(middle)) >= HALF_POWER:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)


# From the parameter file

def local_gain(below, above, spread):
    """Oscillator gain in Hz/V from the frequencies a spread below and above the lock voltage."""
    for name, value in (("below", below), ("above", above), ("spread", spread)):
        if not (math.isfinite(value) and value > 0):
            raise LoopError(f"{name} must be positive, got {value!r}")
    slope = (above - below) / (2 * spread)
    if not slope > 0:
        raise LoopError(f"the ring runs {below / 1e6:.2f} MHz below the lock and {above / 1e6:.2f} MHz above it, "
                        "so its frequency does not rise with vctrl")
    return slope


def oscillator_gain(params, band, vctrl):
    """Slope of a band's tuning curve at vctrl in Hz/V, from the parabola through its three points."""
    if band not in range(parameter_file.BANDS):
        raise LoopError(f"band {band!r} is not 0 to {parameter_file.BANDS - 1}")
    low, high = params["window_low"], params["window_high"]
    if not low <= vctrl <= high:
        raise LoopError(f"vctrl {vctrl:.4g} V is outside the control window {low:g} to {high:g} V")
    volts = [params[f"osc_volts_{index}"] for index in range(parameter_file.OSC_POINTS)]
    frequencies = [params[f"osc_band{band}_hz_{index}"] for index in range(parameter_file.OSC_POINTS)]
    if len(set(volts)) != len(volts):
        raise LoopError(f"the tuning points repeat a voltage: {volts}")
    curve = np.polyfit(volts, frequencies, len(volts) - 1)
    slope = float(np.polyval(np.polyder(curve), vctrl))
    if not slope > 0:
        raise LoopError(f"band {band} has a slope of {slope:g} Hz/V at {vctrl:.3f} V, so its frequency does not rise with vctrl")
    return slope


def pump_current(params, step):
    """Mean of the up and down currents of a pump step."""
    if step not in range(parameter_file.PUMP_STEPS):
        raise LoopError(f"pump step {step!r} is not 0 to {parameter_file.PUMP_STEPS - 1}")
    return 0.5 * (params[f"cp_up_a_{step}"] + params[f"cp_dn_a_{step}"])


def loop_for(params, band, step, vctrl, fref, kvco=None):
    """The loop at a lock point, with the oscillator's gain from the parabola unless kvco gives it."""
    if kvco is None:
        kvco = oscillator_gain(params, band, vctrl)
    return Loop(pump_current(params, step), kvco, params["lf_r1_ohm"], params["lf_c1_f"], params["lf_c2_f"], fref)


def transfer_functions(params, band, step, vctrl, fref, frequencies):
    """Open-loop gain G and closed loop G / (1 + G) at each frequency, for the noise budget."""
    loop = loop_for(params, band, step, vctrl, fref)
    return loop.open_loop(frequencies), loop.closed_loop(frequencies)


def evaluate(params, locks, gains=None):
    """Bandwidth and phase margin at each reference, locks being fref -> (band, pump step, vctrl at lock).

    gains, fref -> Hz/V, gives the oscillator's gain measured at each lock point. Without it the
    gain is the parabola's slope, which is kept as kvco_parabola_hz_per_v either way."""
    if not locks:
        raise LoopError("no lock point to evaluate")
    if gains is not None and set(gains) != set(locks):
        raise LoopError(f"gains are given at {sorted(gains)} Hz and the locks at {sorted(locks)} Hz")
    ends = {}
    for fref, (band, step, vctrl) in locks.items():
        parabola = oscillator_gain(params, band, vctrl)
        loop = loop_for(params, band, step, vctrl, fref, parabola if gains is None else gains[fref])
        ends[fref] = {
            "band": band,
            "step": step,
            "vctrl": vctrl,
            "kvco_hz_per_v": loop.kvco,
            "kvco_parabola_hz_per_v": parabola,
            "icp_a": loop.icp,
            "crossover_mhz": loop.crossover() / 1e6,
            "bw_mhz": loop.bandwidth() / 1e6,
            "pm_deg": loop.phase_margin(),
        }
    return {
        "bw_min_mhz": min(end["bw_mhz"] for end in ends.values()),
        "bw_max_mhz": max(end["bw_mhz"] for end in ends.values()),
        "pm_min_deg": min(end["pm_deg"] for end in ends.values()),
        "ends": ends,
    }

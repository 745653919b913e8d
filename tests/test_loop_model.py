import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.loop import (Loop, LoopError, evaluate, local_gain, oscillator_gain, pump_current,  # noqa: E402
                        transfer_functions)

ICP = 20e-6
N = 16


# Second-order loop, C2 = 0, no delay: G = K (1 + s tau) / s^2 with K = Icp Kvco / (N C1).
# With K = wn^2 and tau = 2 zeta / wn, zeta = 1/sqrt(2):
#   crossover: x^4 = 1 + 2 x^2 for x = w / wn, so x^2 = 1 + sqrt(2) and x = 1.5538
#   margin: atan(wc tau) = atan(1.5538 sqrt(2)) = atan(2.1974) = 65.53 deg
#   closed loop (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2) falls to -3 dB at
#   wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)) = wn sqrt(2 + sqrt(5)) = 2.0582 wn
FN = 1e6
C1 = 100e-12


def second_order(fn=FN):
    wn = 2 * math.pi * fn
    tau = math.sqrt(2) / wn
    return Loop(ICP, wn ** 2 * N * C1 / ICP, tau / C1, C1, 0.0, None)


def test_second_order_crossover():
    assert second_order().crossover() == pytest.approx(1.5538 * FN, rel=1e-4)


def test_second_order_margin():
    assert second_order().phase_margin() == pytest.approx(65.53, abs=0.01)


def test_second_order_bandwidth():
    assert second_order().bandwidth() == pytest.approx(2.0582 * FN, rel=1e-4)


def test_closed_loop_is_one_at_low_frequency_and_open_loop_one_at_crossover():
    loop = second_order()
    assert abs(loop.closed_loop(1e3)) == pytest.approx(1, abs=1e-4)
    assert abs(loop.open_loop(loop.crossover())) == pytest.approx(1, rel=1e-9)


# Third-order loop: R1 10 kOhm, C1 150 pF, C2 10 pF.
#   zero: tau_z = R1 C1 = 1.5 us; pole: tau_p = R1 C1 C2 / (C1 + C2) = 93.75 ns = tau_z / 16
#   with the crossover at wc = 4 / tau_z, the geometric mean of zero and pole,
#   |G(wc)| = K sqrt(1 + 16) / (wc^2 sqrt(1 + 1/16)) = 4 K / wc^2 with K = Icp Kvco / (N (C1 + C2)),
#   so K = wc^2 / 4 and Kvco = wc^2 N (C1 + C2) / (4 Icp) = 2.2756e8 Hz/V
#   margin without delay: atan(4) - atan(1/4) = 75.964 - 14.036 = 61.93 deg
#   a delay of half a reference period takes wc T / 2 more; with fref = wc / 0.2 that is 0.1 rad = 5.73 deg,
#   leaving 56.20 deg, while the crossover stays where it was.
R1, C1_3, C2_3 = 10e3, 150e-12, 10e-12
WC = 4 / (R1 * C1_3)
KVCO_3 = WC ** 2 * N * (C1_3 + C2_3) / (4 * ICP)


def test_third_order_crossover_and_margin():
    loop = Loop(ICP, KVCO_3, R1, C1_3, C2_3, None)
    assert KVCO_3 == pytest.approx(2.2756e8, rel=1e-4)
    assert loop.crossover() == pytest.approx(WC / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin() == pytest.approx(61.93, abs=0.01)


def test_third_order_with_the_sampling_delay():
    loop = Loop(ICP, KVCO_3, R1, C1_3, C2_3, WC / 0.2)
    assert loop.crossover() == pytest.approx(WC / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin() == pytest.approx(56.20, abs=0.01)


def test_a_longer_delay_costs_margin_and_more_current_raises_the_crossover():
    fast = Loop(ICP, KVCO_3, R1, C1_3, C2_3, 62.5e6)
    slow = Loop(ICP, KVCO_3, R1, C1_3, C2_3, 31.25e6)
    assert slow.phase_margin() < fast.phase_margin()
    doubled = Loop(2 * ICP, KVCO_3, R1, C1_3, C2_3, 62.5e6)
    assert doubled.crossover() > 1.5 * fast.crossover()
    assert doubled.bandwidth() > 1.5 * fast.bandwidth()


@pytest.mark.parametrize("icp, kvco, r1, c1, c2, fref", [
    (-ICP, KVCO_3, R1, C1_3, C2_3, None),
    (ICP, 0.0, R1, C1_3, C2_3, None),
    (ICP, KVCO_3, math.nan, C1_3, C2_3, None),
    (ICP, KVCO_3, R1, C1_3, -1e-12, None),
    (ICP, KVCO_3, R1, C1_3, C2_3, 0.0),
])
def test_bad_loop_values_fail(icp, kvco, r1, c1, c2, fref):
    with pytest.raises(LoopError):
        Loop(icp, kvco, r1, c1, c2, fref)


# From parameters

def parameters(up=(20e-6, 26e-6, 33e-6, 40e-6), down=(22e-6, 28e-6, 35e-6, 42e-6)):
    """Bands whose curves are f = f0 (1 + 0.5 (v - 0.85) + 0.25 (v - 0.85)^2), slope f0 (0.5 + 0.5 (v - 0.85))."""
    values = {"window_low": 0.45, "window_high": 1.25, "lf_r1_ohm": 11e3, "lf_c1_f": 80e-12, "lf_c2_f": 4e-12}
    volts = (0.45, 0.85, 1.25)
    for index, v in enumerate(volts):
        values[f"osc_volts_{index}"] = v
    for band in range(16):
        f0 = 1.2e9 / (1 + 0.15 * band)
        for index, v in enumerate(volts):
            values[f"osc_band{band}_hz_{index}"] = f0 * (1 + 0.5 * (v - 0.85) + 0.25 * (v - 0.85) ** 2)
    for step in range(4):
        values[f"cp_up_a_{step}"] = up[step]
        values[f"cp_dn_a_{step}"] = down[step]
    return values


def test_oscillator_gain_is_the_curve_slope_at_vctrl():
    assert oscillator_gain(parameters(), 0, 1.05) == pytest.approx(1.2e9 * (0.5 + 0.5 * 0.2), rel=1e-9)
    assert oscillator_gain(parameters(), 4, 0.65) == pytest.approx(1.2e9 / 1.6 * (0.5 - 0.5 * 0.2), rel=1e-9)


def test_oscillator_gain_outside_the_window_or_on_a_falling_curve_fails():
    values = parameters()
    with pytest.raises(LoopError):
        oscillator_gain(values, 0, 1.3)
    with pytest.raises(LoopError):
        oscillator_gain(values, 16, 0.85)
    values["osc_band3_hz_2"] = values["osc_band3_hz_0"] * 0.9
    with pytest.raises(LoopError):
        oscillator_gain(values, 3, 1.2)


def test_pump_current_is_the_mean_of_up_and_down():
    assert pump_current(parameters(), 2) == pytest.approx(34e-6)
    with pytest.raises(LoopError):
        pump_current(parameters(), 4)


def locks(first, second):
    return {31.25e6: first, 62.5e6: second}


@pytest.mark.parametrize("order", [0, 1])
def test_evaluate_picks_the_worst_end_in_either_order(order):
    weak, strong = (12, 0, 0.6), (0, 3, 1.2)
    pair = (weak, strong) if order == 0 else (strong, weak)
    found = evaluate(parameters(), locks(*pair))
    bandwidths = [end["bw_mhz"] for end in found["ends"].values()]
    margins = [end["pm_deg"] for end in found["ends"].values()]
    assert bandwidths[0] != pytest.approx(bandwidths[1], rel=0.05)
    assert found["bw_min_mhz"] == min(bandwidths)
    assert found["bw_max_mhz"] == max(bandwidths)
    assert found["pm_min_deg"] == min(margins)
    assert found["ends"][31.25e6]["band"] == pair[0][0]


def test_evaluate_uses_the_chosen_step_and_band():
    found = evaluate(parameters(), {62.5e6: (0, 3, 0.85)})["ends"][62.5e6]
    assert found["icp_a"] == pytest.approx(41e-6)
    assert found["kvco_hz_per_v"] == pytest.approx(0.6e9)


def test_local_gain_is_the_slope_between_the_two_points():
    assert local_gain(943.6e6, 1000e6, 0.05) == pytest.approx(564e6, rel=1e-9)

    # on the fixture's parabola the central difference is exact
    def curve(v):
        return 1.2e9 * (1 + 0.5 * (v - 0.85) + 0.25 * (v - 0.85) ** 2)

    assert local_gain(curve(1.0), curve(1.1), 0.05) == pytest.approx(oscillator_gain(parameters(), 0, 1.05), rel=1e-9)


@pytest.mark.parametrize("below, above, spread", [
    (1e9, 0.99e9, 0.05),
    (1e9, 1e9, 0.05),
    (1e9, 1.05e9, 0.0),
    (math.nan, 1.05e9, 0.05),
    (-1e9, 1.05e9, 0.05),
])
def test_local_gain_needs_a_rising_pair_and_a_spread(below, above, spread):
    with pytest.raises(LoopError):
        local_gain(below, above, spread)


def test_evaluate_takes_the_local_gain_and_keeps_the_parabola_apart():
    points = {31.25e6: (12, 0, 0.6), 62.5e6: (0, 3, 0.85)}
    parabola = evaluate(parameters(), points)
    local = evaluate(parameters(), points, {31.25e6: 0.5e9, 62.5e6: 1.2 * 0.6e9})
    for fref, end in local["ends"].items():
        assert end["kvco_parabola_hz_per_v"] == pytest.approx(parabola["ends"][fref]["kvco_hz_per_v"])
    assert local["ends"][31.25e6]["kvco_hz_per_v"] == 0.5e9
    assert local["ends"][62.5e6]["kvco_hz_per_v"] == pytest.approx(0.72e9)
    # more gain at the same pump current raises the crossover and bandwidth
    assert local["ends"][62.5e6]["bw_mhz"] > 1.1 * parabola["ends"][62.5e6]["bw_mhz"]
    loop = Loop(41e-6, 0.72e9, 11e3, 80e-12, 4e-12, 62.5e6)
    assert local["ends"][62.5e6]["bw_mhz"] == pytest.approx(loop.bandwidth() / 1e6, rel=1e-9)
    assert local["ends"][62.5e6]["pm_deg"] == pytest.approx(loop.phase_margin(), rel=1e-9)


def test_evaluate_needs_a_gain_at_every_lock():
    with pytest.raises(LoopError):
        evaluate(parameters(), {31.25e6: (12, 0, 0.6), 62.5e6: (0, 3, 0.85)}, {62.5e6: 0.6e9})


def test_evaluate_without_locks_fails():
    with pytest.raises(LoopError):
        evaluate(parameters(), {})


def test_transfer_functions_match_the_loop():
    frequencies = np.array([1e4, 1e6, 1e8])
    open_loop, closed_loop = transfer_functions(parameters(), 0, 3, 0.85, 62.5e6, frequencies)
    assert open_loop.shape == closed_loop.shape == (3,)
    assert closed_loop == pytest.approx(open_loop / (1 + open_loop))
    assert abs(closed_loop[0]) == pytest.approx(1, abs=0.01)
    assert abs(open_loop[2]) < 0.01

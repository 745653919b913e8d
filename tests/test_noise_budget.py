import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import noise_budget as nb  # noqa: E402
from model.loop import Loop  # noqa: E402

BAND = nb.BAND


class LowPass:
    """A stand-in loop whose closed loop is a first-order low-pass at pole Hz."""

    def __init__(self, pole, n=16, icp=20e-6):
        self.pole, self.n, self.icp = pole, n, icp

    def closed_loop(self, f):
        return 1 / (1 + 1j * np.asarray(f) / self.pole)


def arctan_span(pole, band=BAND):
    return math.atan(band[1] / pole) - math.atan(band[0] / pole)


# Integration and jitter

def test_one_radian_squared_at_1_ghz_is_159_ps():
    assert nb.jitter(1.0, 1e9) == pytest.approx(1 / (2 * math.pi * 1e9), rel=1e-12)
    assert nb.jitter(4.0, 1e9) == pytest.approx(2 / (2 * math.pi * 1e9), rel=1e-12)


def test_a_flat_phase_noise_integrates_over_both_sidebands():
    f = nb.grid()
    variance = nb.phase_variance(f, np.full(f.size, 1e-10))
    assert variance == pytest.approx(2 * 1e-10 * (BAND[1] - BAND[0]), rel=1e-6)


def test_white_current_noise_through_a_low_pass_integrates_to_the_arctangent():
    loop, density, pole = LowPass(2e6), 1e-22, 2e6
    f = nb.grid()
    phase_noise = nb.closed_current(loop, f, np.full(f.size, density))
    expected = (2 * math.pi * loop.n / loop.icp) ** 2 * density * pole * arctan_span(pole)
    assert nb.phase_variance(f, phase_noise) == pytest.approx(expected, rel=1e-4)


def test_oscillator_noise_is_high_passed_by_one_minus_h():
    loop, level, pole = LowPass(1e6), 1e3, 1e6
    f = nb.grid()
    phase_noise = nb.closed_oscillator(loop, f, level / f ** 2)
    # |1 - H|^2 = (f/p)^2 / (1 + (f/p)^2), so L = level / (p^2 (1 + (f/p)^2))
    expected = 2 * level / pole * arctan_span(pole)
    assert nb.phase_variance(f, phase_noise) == pytest.approx(expected, rel=1e-4)
    assert phase_noise[0] < 1e-3 * level / f[0] ** 2


def test_frequency_noise_gives_its_phase_noise():
    f = np.array([1e4, 1e6])
    assert nb.frequency_phase_noise(f, [2e4, 2e4]) == pytest.approx([1e4 / 1e8, 1e4 / 1e12], rel=1e-12)


def test_the_real_loop_passes_the_pump_at_low_offsets_and_rejects_the_oscillator():
    loop = Loop(20e-6, 560e6, 11e3, 80e-12, 4e-12, 62.5e6)
    low = np.array([1e3])
    assert abs(loop.closed_loop(low)[0]) == pytest.approx(1, rel=1e-3)
    assert nb.closed_oscillator(loop, low, np.array([1.0]))[0] < 1e-5
    assert nb.closed_current(loop, low, np.array([1e-24]))[0] == pytest.approx(
        0.5 * (2 * math.pi * 16 / 20e-6) ** 2 * 1e-24, rel=2e-3)


# Edges

def test_white_edge_jitter_at_the_carrier_keeps_its_in_band_share():
    # a white sequence of 1 ps a edge at 1 GHz spreads over 500 MHz, of which the band holds 15 MHz
    f = nb.grid()
    phase_noise = nb.edge_phase_noise(f, 1e9, 1e-24)
    expected = 1e-12 * math.sqrt((BAND[1] - BAND[0]) / 500e6)
    assert nb.jitter(nb.phase_variance(f, phase_noise), 1e9) == pytest.approx(expected, rel=1e-6)


def test_in_loop_edge_jitter_is_low_passed_and_multiplied_by_n():
    loop, pole, fref = LowPass(2e6), 2e6, 62.5e6
    f = nb.grid()
    phase_noise = nb.closed_reference(loop, f, nb.edge_phase_noise(f, fref, 1e-24))
    # N fref is the carrier, so the edge's time jitter reaches the output as time, through |H|^2
    variance = 1e-24 * 2 / fref * pole * arctan_span(pole)
    assert nb.jitter(nb.phase_variance(f, phase_noise), loop.n * fref) == pytest.approx(math.sqrt(variance), rel=1e-4)


def test_flicker_edge_jitter_adds_its_own_density():
    f = np.array([1e4, 1e6])
    found = nb.edge_phase_noise(f, 1e9, 0.0, np.array([1e-30, 1e-32]))
    assert found == pytest.approx(0.5 * (2 * math.pi * 1e9) ** 2 * np.array([1e-30, 1e-32]), rel=1e-12)


# The ring

def node(isf, white, flicker, qmax=100e-15, points=64):
    phases = np.arange(points) / points
    return {"isf_phase": phases.tolist(), "isf": isf(phases).tolist(), "noise_phase": phases.tolist(),
            "white_a2_per_hz": white(phases).tolist(), "flicker_a2_per_hz": flicker(phases).tolist(),
            "flicker_hz": 1e6, "qmax_c": qmax}


def cosine_node(dc=0.3, white=1e-22, flicker=5e-21):
    return node(lambda p: np.cos(2 * np.pi * p) + dc, lambda p: np.full(p.size, white), lambda p: np.full(p.size, flicker))


def test_isf_rms_and_mean_of_a_cosine():
    found = nb.ring_node(cosine_node())
    assert found["isf_rms"] == pytest.approx(math.sqrt(0.5 + 0.09), rel=2e-3)
    assert found["isf_dc"] == pytest.approx(0.3, abs=1e-9)
    assert found["effective_rms"] == pytest.approx(found["isf_rms"], rel=1e-9)


def test_white_and_flicker_phase_noise_follow_the_closed_forms():
    found = nb.ring_node(cosine_node())
    white = 0.59 * 1e-22 / (8 * math.pi ** 2 * (100e-15) ** 2)
    flicker = 0.09 * 5e-21 * 1e6 / (8 * math.pi ** 2 * (100e-15) ** 2)
    f = np.array([1e5, 1e6])
    assert nb.ring_phase_noise(f, [found]) == pytest.approx(white / f ** 2 + flicker / f ** 3, rel=5e-3)
    assert nb.flicker_corner([found]) == pytest.approx(flicker / white, rel=5e-3)

    # 1/f^2 plus 1/f^3 integrates to 2 (a (1/f1 - 1/f2) + b / 2 (1/f1^2 - 1/f2^2))
    grid = nb.grid()
    a, b = found["effective_rms"] ** 2 * 1e-22, found["effective_dc"] ** 2 * 5e-15
    a, b = a / (8 * math.pi ** 2 * 1e-26), b / (8 * math.pi ** 2 * 1e-26)
    expected = 2 * (a * (1 / BAND[0] - 1 / BAND[1]) + b / 2 * (1 / BAND[0] ** 2 - 1 / BAND[1] ** 2))
    assert nb.phase_variance(grid, nb.ring_phase_noise(grid, [found])) == pytest.approx(expected, rel=1e-4)


def test_noise_that_follows_the_cycle_weights_the_isf():
    # white noise as (1 + cos) / 2 under a cosine isf: <isf^2 noise> is a quarter of the peak
    found = nb.ring_node(node(lambda p: np.cos(2 * np.pi * p), lambda p: 1e-22 * (1 + np.cos(2 * np.pi * p)) / 2 + 1e-40,
                              lambda p: 1e-21 * np.cos(np.pi * p) ** 2))
    assert found["white_peak"] == pytest.approx(1e-22, rel=1e-9)
    assert found["effective_rms"] == pytest.approx(0.5, rel=1e-2)
    fine = np.arange(200000) / 200000
    expected = np.mean(np.cos(2 * np.pi * fine) * np.abs(np.cos(np.pi * fine)))
    assert found["effective_dc"] == pytest.approx(expected, rel=1e-2)
    assert found["flicker_peak"] == pytest.approx(1e-21 * 1e6, rel=1e-9)


def test_noise_only_where_the_isf_is_nil_gives_no_white_phase_noise():
    found = nb.ring_node(node(lambda p: np.sin(2 * np.pi * p) ** 4, lambda p: 1e-22 * np.cos(np.pi * p) ** 200 + 1e-30,
                              lambda p: np.full(p.size, 1e-21)))
    assert found["effective_rms"] < 0.01 * found["isf_rms"]


def test_the_peak_is_found_wherever_it_lies():
    forward = cosine_node()
    forward["white_a2_per_hz"][5] = 3e-22
    backward = copy.deepcopy(forward)
    for key in ("isf_phase", "isf", "noise_phase", "white_a2_per_hz", "flicker_a2_per_hz"):
        backward[key] = backward[key][::-1]
    first, second = nb.ring_node(forward), nb.ring_node(backward)
    assert first["white_peak"] == second["white_peak"] == pytest.approx(3e-22)
    assert first["effective_rms"] == pytest.approx(second["effective_rms"], rel=1e-12)


def test_a_sign_flip_of_the_isf_flips_its_mean_but_not_the_phase_noise():
    plus, minus = nb.ring_node(cosine_node(dc=0.3)), nb.ring_node(cosine_node(dc=-0.3))
    assert plus["isf_dc"] == pytest.approx(-minus["isf_dc"])
    f = np.array([1e6])
    assert nb.ring_phase_noise(f, [plus]) == pytest.approx(nb.ring_phase_noise(f, [minus]), rel=1e-9)


def test_a_larger_charge_swing_lowers_the_phase_noise_by_its_square():
    small, large = (nb.ring_node(dict(cosine_node(), qmax_c=q)) for q in (100e-15, 200e-15))
    f = np.array([1e6])
    assert nb.ring_phase_noise(f, [small])[0] == pytest.approx(4 * nb.ring_phase_noise(f, [large])[0], rel=1e-9)


# The whole budget and its file

def inputs():
    f = np.geomspace(1e3, 1e9, 61)
    return {
        "carrier_hz": 1e9, "fref_hz": 62.5e6, "divider": 16,
        "loop": {"icp_a": 20e-6, "kvco_hz_per_v": 560e6, "r1_ohm": 11e3, "c1_f": 80e-12, "c2_f": 4e-12},
        "ring": {"r1": cosine_node(), "r2": cosine_node(dc=-0.2)},
        "frequency_hz": f.tolist(),
        "frequency_noise_hz2_per_hz": {"bias": np.full(f.size, 100.0).tolist()},
        "current_noise_a2_per_hz": {"pump": np.full(f.size, 1e-24).tolist()},
        "edge_jitter": {
            "detector": {"edge_hz": 62.5e6, "in_loop": True, "white_s2": 1e-26,
                         "flicker_s2_per_hz": (1e-30 / f).tolist()},
            "buffer": {"edge_hz": 1e9, "in_loop": False, "white_s2": 1e-26},
        },
    }


def test_the_sources_add_in_power():
    found = nb.budget(inputs())
    assert set(found["jitter_s"]) == {"ring", "bias", "pump", "detector", "buffer"}
    summed = math.sqrt(sum(value ** 2 for value in found["jitter_s"].values()))
    assert found["total_jitter_s"] == pytest.approx(summed, rel=1e-9)


def test_twice_the_frequency_noise_gives_root_two_the_jitter():
    once = nb.budget(inputs())["jitter_s"]["bias"]
    doubled = inputs()
    doubled["frequency_noise_hz2_per_hz"]["bias"] = (2 * np.array(doubled["frequency_noise_hz2_per_hz"]["bias"])).tolist()
    assert nb.budget(doubled)["jitter_s"]["bias"] == pytest.approx(math.sqrt(2) * once, rel=1e-9)


def test_the_file_gives_the_same_budget(tmp_path):
    path = tmp_path / "noise_inputs.json"
    path.write_text(json.dumps(inputs()))
    assert nb.budget(nb.read(path))["total_jitter_s"] == pytest.approx(nb.budget(inputs())["total_jitter_s"], rel=1e-12)


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(nb.BudgetError, match="cannot read"):
        nb.read(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"carrier_hz": 1e9, "loop": ')
    with pytest.raises(nb.BudgetError, match="not JSON"):
        nb.read(garbled)


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("loop"), "no loop"),
    (lambda d: d["loop"].pop("r1_ohm"), "lacks r1_ohm"),
    (lambda d: d.update(carrier_hz="fast"), "carrier_hz is not a number"),
    (lambda d: d["ring"]["r1"].pop("qmax_c"), "lacks qmax_c"),
    (lambda d: d["ring"]["r1"]["isf"].__setitem__(3, float("nan")), "not finite"),
    (lambda d: d["ring"]["r1"]["isf"].pop(), "values at"),
    (lambda d: d["ring"]["r1"]["isf_phase"].__setitem__(3, 1.2), "outside 0 to 1"),
    (lambda d: d["frequency_noise_hz2_per_hz"]["bias"].__setitem__(3, -1.0), "not positive"),
    (lambda d: d["current_noise_a2_per_hz"]["pump"].pop(), "points for"),
    (lambda d: d.update(frequency_hz=np.geomspace(2e4, 1e9, 61).tolist()), "covers"),
    (lambda d: d.update(ring={}), "no ring nodes"),
    (lambda d: d["current_noise_a2_per_hz"].update(bias=d["current_noise_a2_per_hz"]["pump"]), "named bias"),
    (lambda d: d.pop("edge_jitter"), "no edge_jitter"),
    (lambda d: d["edge_jitter"]["buffer"].pop("in_loop"), "lacks in_loop"),
    (lambda d: d["edge_jitter"]["buffer"].update(in_loop="yes"), "not true or false"),
    (lambda d: d["edge_jitter"]["buffer"].update(white_s2=-1.0), "not a variance"),
    (lambda d: d["edge_jitter"]["detector"]["flicker_s2_per_hz"].pop(), "points for"),
    (lambda d: d["edge_jitter"].update(pump={"edge_hz": 1e9, "in_loop": False, "white_s2": 0.0}), "named pump"),
])
def test_garbled_inputs_fail(change, message):
    data = inputs()
    change(data)
    with pytest.raises(nb.BudgetError, match=message):
        nb.budget(data)


def test_a_band_outside_the_grid_fails():
    with pytest.raises(nb.BudgetError, match="do not cover"):
        nb.phase_variance(np.geomspace(1e5, 1e8, 10), np.ones(10))


def test_the_command_prints_each_source(tmp_path, capsys):
    path = tmp_path / "noise_inputs.json"
    path.write_text(json.dumps(inputs()))
    sys.argv = ["noise_budget", str(path)]
    assert nb.main() == 0
    out = capsys.readouterr().out
    assert "ring" in out and "pump" in out and "total" in out
    sys.argv = ["noise_budget", str(tmp_path / "absent.json")]
    assert nb.main() == 1

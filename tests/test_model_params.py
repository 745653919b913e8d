import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model_params  # noqa: E402
import pump  # noqa: E402
from common import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import params  # noqa: E402


def full_set():
    """Every name with a distinct value."""
    return {name: 1e-9 * (index + 1) for index, name in enumerate(params.NAMES)}


# Parameter file

def test_write_then_read_gives_the_same_values(tmp_path):
    path = tmp_path / "model_params.txt"
    values = full_set()
    values["lf_r1_ohm"] = 11029.6955
    params.write(path, values, "bench blocks in build/x, 2026-12-21 15:00 UTC", "tt_027C_1v80, vdd 1.8")
    read = params.read(path)
    assert list(read) == list(params.NAMES)
    assert read["lf_r1_ohm"] == pytest.approx(11029.6955, rel=1e-9)
    assert read["cp_dn_a_3"] == pytest.approx(values["cp_dn_a_3"], rel=1e-9)
    assert params.header(path) == ["bench blocks in build/x, 2026-12-21 15:00 UTC", "corner tt_027C_1v80, vdd 1.8"]


def test_the_file_holds_every_indexed_name():
    names = set(params.NAMES)
    assert {"osc_band0_hz_0", "osc_band15_hz_2", "cp_up_a_3", "mon_early_s_1", "osc_volts_2"} <= names
    assert "osc_band16_hz_0" not in names and "cp_up_a_4" not in names
    assert len(params.NAMES) == len(names) == 3 + 3 + 48 + 5 + 8 + 1 + 3 + 5 + 6 + 2


def write_lines(tmp_path, lines):
    path = tmp_path / "model_params.txt"
    path.write_text("\n".join(["# run", "# corner"] + lines) + "\n")
    return path


def good_lines():
    return [f"{name} {value:.9g}" for name, value in full_set().items()]


def test_read_accepts_comments_anywhere(tmp_path):
    lines = good_lines()
    lines.insert(10, "# a note")
    assert len(params.read(write_lines(tmp_path, lines))) == len(params.NAMES)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(params.ParamsError, match="cannot read"):
        params.read(tmp_path / "absent.txt")


def test_a_missing_name_fails(tmp_path):
    lines = [line for line in good_lines() if not line.startswith("pfd_reset_s ")]
    with pytest.raises(params.ParamsError, match="missing pfd_reset_s"):
        params.read(write_lines(tmp_path, lines))


def test_an_unknown_name_fails(tmp_path):
    with pytest.raises(params.ParamsError, match="unknown osc_band16_hz_0"):
        params.read(write_lines(tmp_path, good_lines() + ["osc_band16_hz_0 1e9"]))


def test_a_repeated_name_fails(tmp_path):
    with pytest.raises(params.ParamsError, match="twice"):
        params.read(write_lines(tmp_path, good_lines() + ["lf_c1_f 8e-11"]))


@pytest.mark.parametrize("line", ["lf_c1_f 80p", "lf_c1_f nan", "lf_c1_f inf", "lf_c1_f", "lf_c1_f 8e-11 F",
                                  "lf_c1_f=8e-11"])
def test_a_garbled_line_fails(tmp_path, line):
    lines = [entry for entry in good_lines() if not entry.startswith("lf_c1_f ")] + [line]
    with pytest.raises(params.ParamsError):
        params.read(write_lines(tmp_path, lines))


def test_write_refuses_an_incomplete_set_or_a_bad_run_line(tmp_path):
    values = full_set()
    del values["obuf_delay_s"]
    with pytest.raises(params.ParamsError, match="missing obuf_delay_s"):
        params.write(tmp_path / "p.txt", values, "run", "tt")
    with pytest.raises(params.ParamsError):
        params.write(tmp_path / "p.txt", full_set(), "two\nlines", "tt")
    values = full_set()
    values["lf_r1_ohm"] = math.inf
    with pytest.raises(params.ParamsError):
        params.write(tmp_path / "p.txt", values, "run", "tt")


# Tuning points

def curves_with_bows(bows, measured):
    """Bands of 400 to 600 MHz over the window, at vmid 400 + 200 bow MHz where measured."""
    curves = {}
    for code in range(16):
        low, high = 400e6 / (1 + 0.1 * code), 600e6 / (1 + 0.1 * code)
        curves[code] = [(0.45, low), (1.25, high)]
        if code in measured:
            curves[code].insert(1, (0.85, low + bows[code] * (high - low)))
    return curves


def test_mid_points_interpolate_the_bow_across_codes():
    bows = {0: 0.40, 7: 0.54, 8: 0.50, 15: 0.43}
    curves = curves_with_bows(bows, bows)
    found = model_params.mid_points(curves, bows)
    low, high = 400e6 / 1.3, 600e6 / 1.3
    assert found[3] == pytest.approx(low + (0.40 + 0.14 * 3 / 7) * (high - low), rel=1e-12)
    low, high = 400e6 / 2.2, 600e6 / 2.2
    assert found[12] == pytest.approx(low + (0.50 - 0.07 * 4 / 7) * (high - low), rel=1e-12)
    assert found[7] == pytest.approx(dict(curves[7])[0.85])


def test_mid_points_keep_to_their_half_of_the_bank():
    # a single measured band in the light half sets every light band's bow
    bows = {2: 0.45, 8: 0.50, 15: 0.40}
    found = model_params.mid_points(curves_with_bows(bows, bows), bows)
    low, high = 400e6 / 1.6, 600e6 / 1.6
    assert found[6] == pytest.approx(low + 0.45 * (high - low))


def test_mid_points_need_a_band_in_each_half_and_rising_curves():
    bows = {0: 0.4, 7: 0.5}
    with pytest.raises(BenchError):
        model_params.mid_points(curves_with_bows(bows, bows), bows)
    bows = {0: 0.4, 15: 0.5}
    curves = curves_with_bows(bows, bows)
    curves[0] = [(0.45, 600e6), (0.85, 500e6), (1.25, 400e6)]
    with pytest.raises(BenchError):
        model_params.mid_points(curves, bows)


def test_mid_points_need_both_ends_of_every_band():
    bows = {0: 0.4, 15: 0.5}
    curves = curves_with_bows(bows, bows)
    curves[9] = [(0.45, 300e6), (0.85, 350e6)]
    with pytest.raises(BenchError):
        model_params.mid_points(curves, bows)
    del curves[9]
    with pytest.raises(BenchError):
        model_params.mid_points(curves, bows)


def test_tuning_values_name_every_band_point():
    bows = {0: 0.4, 7: 0.5, 8: 0.5, 15: 0.4}
    values = model_params.tuning_values(curves_with_bows(bows, bows), 150e6, 2e9)
    assert values["osc_volts_1"] == 0.85
    assert values["osc_band0_hz_2"] == pytest.approx(600e6)
    assert values["osc_band15_hz_0"] == pytest.approx(400e6 / 2.5)
    assert values["osc_floor_hz"] == 150e6 and values["osc_top_hz"] == 2e9
    assert sum(name.startswith("osc_band") for name in values) == 48


# Filter

def impedance(f, r1, c1, c2):
    s = 2j * math.pi * np.asarray(f)
    return 1 / (s * c2 + s * c1 / (1 + s * r1 * c1))


FREQUENCIES = np.geomspace(10e3, 100e6, 81)


@pytest.mark.parametrize("r1, c1, c2", [(11e3, 80e-12, 4e-12), (22e3, 80e-12, 4e-12), (11e3, 40e-12, 8e-12)])
def test_fit_filter_recovers_r1_c1_c2(r1, c1, c2):
    found = model_params.fit_filter(FREQUENCIES, impedance(FREQUENCIES, r1, c1, c2))
    assert found == pytest.approx((r1, c1, c2), rel=1e-6)


def test_fit_filter_rejects_another_network_and_garbled_input():
    # a plain RC, with no zero
    s = 2j * math.pi * FREQUENCIES
    with pytest.raises(MeasureError):
        model_params.fit_filter(FREQUENCIES, 1e4 / (1 + s * 1e4 * 80e-12) + 0 * s)
    with pytest.raises(MeasureError):
        model_params.fit_filter(FREQUENCIES, impedance(FREQUENCIES[:-1], 11e3, 80e-12, 4e-12))
    bad = impedance(FREQUENCIES, 11e3, 80e-12, 4e-12)
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        model_params.fit_filter(FREQUENCIES, bad)


def test_read_ac_table(tmp_path):
    path = tmp_path / "filter_ac.txt"
    path.write_text(" frequency v(vctrl) v(vctrl)\n 1.0e4 9.07e3 -1.89e5\n 2.0e4 9.06e3 -9.5e4\n")
    frequencies, values = model_params.read_ac_table(path)
    assert list(frequencies) == [1e4, 2e4]
    assert values[1] == pytest.approx(9.06e3 - 9.5e4j)


@pytest.mark.parametrize("text", ["", " frequency v(vctrl) v(vctrl)\n", " time v(x)\n 1 2\n 2 3\n",
                                  " frequency v(vctrl) v(vctrl)\n 1e4 1 2\n 2e4 1\n",
                                  " frequency v(vctrl) v(vctrl)\n 1e4 1 2\n 2e4 x 3\n",
                                  " frequency v(vctrl) v(vctrl)\n 2e4 1 2\n 1e4 1 3\n"])
def test_read_ac_table_rejects_garbled_tables(tmp_path, text):
    path = tmp_path / "filter_ac.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model_params.read_ac_table(path)


def test_read_ac_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_params.read_ac_table(tmp_path / "absent.txt")


# Detector overlap

def pulse(t, rise, fall, edge=20e-12, high=1.8):
    return high * (np.clip((t - rise) / edge, 0, 1) - np.clip((t - fall) / edge, 0, 1))


T = np.linspace(0, 4e-9, 4001)


@pytest.mark.parametrize("up_rise, dn_rise", [(1.0e-9, 1.1e-9), (1.1e-9, 1.0e-9)])
def test_overlap_width_from_the_later_edge(up_rise, dn_rise):
    up, dn = pulse(T, up_rise, 1.25e-9), pulse(T, dn_rise, 1.25e-9)
    assert model_params.overlap_width(T, up, dn, 0.9, 0.5e-9, 3e-9) == pytest.approx(150e-12, abs=1e-13)


def test_overlap_width_ends_at_the_first_fall():
    up, dn = pulse(T, 1.0e-9, 1.3e-9), pulse(T, 1.0e-9, 1.2e-9)
    assert model_params.overlap_width(T, up, dn, 0.9, 0.5e-9, 3e-9) == pytest.approx(200e-12, abs=1e-13)


def test_overlap_width_needs_one_overlapping_pulse_of_each():
    up = pulse(T, 1.0e-9, 1.2e-9)
    with pytest.raises(MeasureError):
        model_params.overlap_width(T, up, np.zeros_like(T), 0.9, 0.5e-9, 3e-9)
    with pytest.raises(MeasureError):
        model_params.overlap_width(T, up, pulse(T, 1.5e-9, 1.7e-9), 0.9, 0.5e-9, 3e-9)
    with pytest.raises(MeasureError):
        model_params.overlap_width(T, up + pulse(T, 2e-9, 2.2e-9), up, 0.9, 0.5e-9, 3e-9)
    with pytest.raises(MeasureError):
        model_params.overlap_width(T, up, up[:-1], 0.9, 0.5e-9, 3e-9)


# Delays

def test_median_lag_reads_the_delay_after_each_leading_edge():
    leading = np.arange(20) * 1e-9
    following = leading[[3, 7, 11, 15]] + np.array([0.30e-9, 0.31e-9, 0.30e-9, 0.29e-9])
    assert model_params.median_lag(leading, following, 0.0) == pytest.approx(0.30e-9, abs=1e-15)
    assert model_params.median_lag(leading, following, 3.5e-9) == pytest.approx(0.30e-9, abs=1e-15)


def test_median_lag_needs_three_edges_and_a_leading_edge_first():
    leading = np.arange(20) * 1e-9
    with pytest.raises(MeasureError):
        model_params.median_lag(leading, [3.3e-9, 7.3e-9], 0.0)
    with pytest.raises(MeasureError):
        model_params.median_lag(leading + 5e-9, [1.3e-9, 7.3e-9, 9.3e-9], 0.0)


# Settling

TIME = np.linspace(0, 10e-6, 20001)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential(sign):
    tau, start = 0.2e-6, 1e-6
    values = 10e-6 * (1 - sign * np.exp(-np.clip(TIME - start, 0, None) / tau))
    # within 1 % after tau ln(100) = 0.921 us
    assert model_params.settle_time(TIME, values, start, 0.01) == pytest.approx(tau * math.log(100), rel=2e-3)


def test_settle_time_fails_while_still_moving_or_on_a_zero_final_value():
    with pytest.raises(MeasureError):
        model_params.settle_time(TIME, 1e-6 * TIME / TIME[-1] + 1e-6, 1e-6, 0.01)
    with pytest.raises(MeasureError):
        model_params.settle_time(TIME, np.zeros_like(TIME), 1e-6, 0.01)
    with pytest.raises(MeasureError):
        model_params.settle_time(TIME, np.ones_like(TIME), 20e-6, 0.01)


# Window taps

@pytest.mark.parametrize("order", [(1.71, 1.80, 1.89), (1.89, 1.80, 1.71)])
def test_tap_errors_take_the_worst_supply_of_each_tap(order):
    readings = {1.71: (0.446, 0.849, 1.262), 1.80: (0.452, 0.8475, 1.249), 1.89: (0.4485, 0.853, 1.2395)}
    errors = model_params.tap_errors({vdd: readings[vdd] for vdd in order})
    assert errors["low"] == pytest.approx(0.004)
    assert errors["mid"] == pytest.approx(0.003)
    assert errors["high"] == pytest.approx(0.012)


def test_tap_errors_are_magnitudes_of_either_sign():
    assert model_params.tap_errors({1.8: (0.43, 0.85, 1.27)}) == pytest.approx({"low": 0.02, "mid": 0.0, "high": 0.02})


@pytest.mark.parametrize("taps", [{}, {1.8: (0.45, 0.85)}, {1.8: (0.45, float("nan"), 1.25)},
                                  {1.8: (0.85, 0.45, 1.25)}, {1.8: (0.45, 0.85, "1.25")}])
def test_tap_errors_refuse_missing_or_garbled_readings(taps):
    with pytest.raises(MeasureError):
        model_params.tap_errors(taps)


# Monitor and pump

def test_monitor_values_in_seconds_by_reference():
    figures = {"mon_margin_late_ps_62": 350.0, "mon_margin_early_ps_62": 408.0,
               "mon_margin_late_ps_31": 800.0, "mon_margin_early_ps_31": 902.0}
    values = model_params.monitor_values(figures)
    assert values["mon_fref_hz_0"] == 62.5e6 and values["mon_fref_hz_1"] == 31.25e6
    assert values["mon_late_s_0"] == pytest.approx(350e-12)
    assert values["mon_early_s_1"] == pytest.approx(902e-12)


def test_monitor_values_need_every_positive_margin():
    figures = {"mon_margin_late_ps_62": 350.0, "mon_margin_early_ps_62": 408.0, "mon_margin_late_ps_31": 800.0}
    with pytest.raises(BenchError):
        model_params.monitor_values(figures)
    figures["mon_margin_early_ps_31"] = 0.0
    with pytest.raises(BenchError):
        model_params.monitor_values(figures)


def test_pump_values_fail_plainly_without_the_pump_functions(monkeypatch):
    monkeypatch.delattr(pump, "pump_currents", raising=False)
    with pytest.raises(BenchError, match="pump_currents"):
        model_params.pump_values(None)


def preset():
    return {"preset_mid_v": 0.85, "preset_low_v": 0.45, "preset_high_v": 1.25, "preset_r_ohm": 900.0,
            "preset_settle_s": 60e-9}


def test_pump_values_take_both_currents_of_every_step(monkeypatch):
    monkeypatch.setattr(pump, "pump_currents", lambda setup: {step: (20e-6 + step, 21e-6 + step) for step in range(4)},
                        raising=False)
    monkeypatch.setattr(pump, "preset_figures", lambda setup: preset(), raising=False)
    monkeypatch.setattr(pump, "offset_charge", lambda setup, vctrl, step: 0.38e-15, raising=False)
    values = model_params.pump_values(None)
    assert values["cp_offset_c"] == 0.38e-15
    assert values["cp_up_a_2"] == pytest.approx(2.00002)
    assert values["cp_dn_a_3"] == pytest.approx(3.000021)
    assert values["preset_r_ohm"] == 900.0


@pytest.mark.parametrize("currents", [{0: (1e-6, 1e-6)}, {step: (1e-6, -1e-6) for step in range(4)},
                                      {step: (1e-6, math.nan) for step in range(4)}])
def test_pump_values_reject_missing_steps_and_bad_currents(monkeypatch, currents):
    monkeypatch.setattr(pump, "pump_currents", lambda setup: currents, raising=False)
    monkeypatch.setattr(pump, "preset_figures", lambda setup: preset(), raising=False)
    with pytest.raises(BenchError):
        model_params.pump_values(None)


def test_pump_values_reject_incomplete_preset_figures(monkeypatch):
    monkeypatch.setattr(pump, "pump_currents", lambda setup: {step: (1e-6, 1e-6) for step in range(4)}, raising=False)
    figures = preset()
    del figures["preset_r_ohm"]
    monkeypatch.setattr(pump, "preset_figures", lambda setup: figures, raising=False)
    monkeypatch.setattr(pump, "offset_charge", lambda setup, vctrl, step: 0.38e-15, raising=False)
    with pytest.raises(BenchError):
        model_params.pump_values(None)


# Lock points

@pytest.mark.parametrize("order", [0, 1])
def test_lock_points_at_both_ends(order):
    locks = [(31.25e6, {"band": 12, "step": 3, "vctrl": 0.71}), (62.5e6, {"band": 2, "step": 0, "vctrl": 0.93})]
    found = model_params.lock_points({"locks": dict(locks[::-1] if order else locks)})
    assert found == {31.25e6: (12, 3, 0.71), 62.5e6: (2, 0, 0.93)}


def test_lock_points_need_both_ends():
    with pytest.raises(BenchError):
        model_params.lock_points({"locks": {62.5e6: {"band": 2, "step": 0, "vctrl": 0.9}}})
    with pytest.raises(BenchError):
        model_params.lock_points({})
    with pytest.raises(BenchError):
        model_params.lock_points({"locks": {31.25e6: {"band": 2}, 62.5e6: {"band": 2, "step": 0, "vctrl": 0.9}}})


class GainSetup:
    cpu_s = {}


def ring(points, slopes):
    """Frequencies of a ring whose bands run 1 GHz at 0.85 V with the given slope in Hz/V."""
    return [(code, volts, 1e9 + slopes[code] * (volts - 0.85), None, 0, 0) for code, volts in points]


def test_local_gains_read_each_lock_from_its_own_pair(monkeypatch):
    swept = []

    def sweep(setup, name, points, counts):
        swept.append(points)
        return ring(points, {2: 564e6, 12: 300e6})

    monkeypatch.setattr(model_params, "paced_sweep", sweep)
    gains = model_params.local_gains(GainSetup(), {31.25e6: (12, 3, 0.71), 62.5e6: (2, 0, 0.93)})
    assert gains == {31.25e6: pytest.approx(300e6, rel=1e-9), 62.5e6: pytest.approx(564e6, rel=1e-9)}
    # one run, each end's two points side by side, with vctrl turning at the second end
    assert [code for code, _ in swept[0]] == [12, 12, 2, 2]
    assert [volts for _, volts in swept[0]] == pytest.approx([0.66, 0.76, 0.98, 0.88])


def test_local_gains_fail_on_a_falling_pair(monkeypatch):
    monkeypatch.setattr(model_params, "paced_sweep", lambda setup, name, points, counts: ring(points, {2: -1e8}))
    with pytest.raises(BenchError, match="band 2"):
        model_params.local_gains(GainSetup(), {31.25e6: (2, 3, 0.71), 62.5e6: (2, 0, 0.93)})


def test_check_ready_fails_without_the_model_runs(monkeypatch):
    monkeypatch.setattr(pump, "pump_currents", lambda setup: {}, raising=False)
    monkeypatch.setattr(pump, "preset_figures", lambda setup: {}, raising=False)
    monkeypatch.setitem(sys.modules, "model_runs", None)
    with pytest.raises(BenchError, match="model's runs"):
        model_params.check_ready()


# Retimed delay

CLOCK_RISES = np.arange(40) * 1e-9
CLOCK_FALLS = CLOCK_RISES + 0.5e-9


@pytest.mark.parametrize("after_fall", [0.30e-9, 0.60e-9])
def test_retimed_delay_counts_from_the_rise_before_the_retiming_fall(after_fall):
    # 0.60 ns after the fall lands 0.1 ns past the next rise, which a lag from the latest rise would read
    retimed = CLOCK_FALLS[[3, 19, 35]] + after_fall
    assert model_params.retimed_delay(CLOCK_RISES, CLOCK_FALLS, retimed) == pytest.approx(0.5e-9 + after_fall, abs=1e-15)


def test_retimed_delay_needs_edges_before_the_retimed_ones():
    with pytest.raises(MeasureError):
        model_params.retimed_delay(CLOCK_RISES, CLOCK_FALLS, [0.2e-9])
    with pytest.raises(MeasureError):
        model_params.retimed_delay(CLOCK_RISES + 0.7e-9, CLOCK_FALLS, [0.6e-9])
    with pytest.raises(MeasureError):
        model_params.retimed_delay(CLOCK_RISES, [], [3.3e-9])

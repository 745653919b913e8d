import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.measure import (  # noqa: E402
    MeasureError,
    band_edges,
    band_overlap,
    choose_band,
    correction_errors,
    count_errors,
    count_high,
    crossings,
    edge_period,
    edge_spur_dbc,
    edge_time,
    frequency,
    gray,
    hamming,
    lag_after,
    mean_power,
    nearest_band,
    pair_edges,
    read_raw,
    resample,
    slope_changes,
    spur_dbc,
    time_advance,
    vctrl_for,
    worst_abs,
    worst_max,
    worst_min,
)

RC_DECK = """\
rc step
v1 in 0 pulse(0 1 1n 1p 1p 1 2)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set filetype=binary
tran 1p 11n 0 10p
write rc_binary.raw
set filetype=ascii
write rc_ascii.raw
.endc
.end
"""


def simulate_rc(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    (tmp_path / "rc.cir").write_text(RC_DECK)
    run = subprocess.run(
        ["ngspice", "-b", "rc.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=60
    )
    assert run.returncode == 0, run.stderr
    return tmp_path / "rc_binary.raw", tmp_path / "rc_ascii.raw"


def write_ascii_raw(path, names, rows, flags="real"):
    lines = [
        "Title: hand made",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        lines.append(f" {k}\t{row[0]!r}")
        lines += [f"\t{value!r}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def pm_signal(t, f_carrier, f_mod, beta):
    return 2 * np.pi * f_carrier * t + beta * np.sin(2 * np.pi * f_mod * t)


def jittered_grid(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    grid = np.arange(0.0, stop, step) + rng.uniform(0.0, 0.9 * step, int(math.ceil(stop / step)))
    return np.concatenate(([0.0], np.sort(grid[grid < stop]), [stop]))


def trapezoid_clock(t, period, high, edge, low_value=0.0, high_value=1.0):
    corners = [0.0, edge, edge + high, 2 * edge + high, period]
    levels = [low_value, high_value, high_value, low_value, low_value]
    return np.interp(np.mod(t, period), corners, levels)


# Raw files

def test_read_raw_ngspice_binary_and_ascii(tmp_path):
    binary_path, ascii_path = simulate_rc(tmp_path)
    binary = read_raw(binary_path)
    text = read_raw(ascii_path)

    assert set(binary) == {"time", "v(in)", "v(out)", "i(v1)"}
    assert set(text) == set(binary)
    for name in binary:
        assert np.allclose(binary[name], text[name], rtol=1e-12, atol=1e-18)

    v_rc = np.interp(2.0005e-9, binary["time"], binary["v(out)"])
    assert abs(v_rc - (1 - 1 / math.e)) < 0.01 * (1 - 1 / math.e)


def test_mean_power_of_ngspice_source_current(tmp_path):
    binary_path, _ = simulate_rc(tmp_path)
    data = read_raw(binary_path)

    # The source delivers C V^2 = 1 pJ while charging the capacitor through the resistor.
    power = mean_power(data["time"], data["v(in)"], -data["i(v1)"], 0.0, 11e-9)
    assert abs(power - 1e-12 / 11e-9) < 0.01 * 1e-12 / 11e-9


def test_read_raw_truncated(tmp_path):
    binary_path, ascii_path = simulate_rc(tmp_path)
    for path in (binary_path, ascii_path):
        cut = tmp_path / f"cut_{path.name}"
        cut.write_bytes(path.read_bytes()[:-100])
        with pytest.raises(MeasureError, match="truncated"):
            read_raw(cut)


def test_read_raw_garbage_missing_and_empty(tmp_path):
    garbage = tmp_path / "garbage.raw"
    garbage.write_bytes(np.random.default_rng(3).bytes(4096))
    with pytest.raises(MeasureError, match="no 'Binary:' or 'Values:'"):
        read_raw(garbage)

    text = tmp_path / "text.raw"
    text.write_text("Title: x\nNo. Points: many\nValues:\n 0 1\n")
    with pytest.raises(MeasureError, match="No. Variables"):
        read_raw(text)

    with pytest.raises(MeasureError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")

    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(MeasureError, match="empty"):
        read_raw(empty)


def test_read_raw_complex_refused(tmp_path):
    binary_path, _ = simulate_rc(tmp_path)
    complex_path = tmp_path / "complex.raw"
    complex_path.write_bytes(binary_path.read_bytes().replace(b"Flags: real", b"Flags: complex"))
    with pytest.raises(MeasureError, match="complex"):
        read_raw(complex_path)


def test_read_raw_names_lowercased(tmp_path):
    path = write_ascii_raw(
        tmp_path / "small.raw", ["time", "V(XCORE.REF_PFD)", "I(VDDA)"], [(0.0, 0.1, -1e-3), (1e-9, 1.7, -2e-3)]
    )
    data = read_raw(path)
    assert list(data) == ["time", "v(xcore.ref_pfd)", "i(vdda)"]
    assert data["v(xcore.ref_pfd)"][1] == 1.7
    assert data["i(vdda)"][0] == -1e-3


def test_read_raw_bad_contents(tmp_path):
    backwards = write_ascii_raw(tmp_path / "backwards.raw", ["time", "v(a)"], [(0.0, 0.0), (2e-9, 1.0), (1e-9, 0.5)])
    with pytest.raises(MeasureError, match="backwards"):
        read_raw(backwards)

    not_finite = write_ascii_raw(tmp_path / "nan.raw", ["time", "v(a)"], [(0.0, 0.0), (1e-9, float("nan"))])
    with pytest.raises(MeasureError, match="non-finite"):
        read_raw(not_finite)

    no_time = write_ascii_raw(tmp_path / "dc.raw", ["v-sweep", "v(a)"], [(0.0, 0.0), (0.1, 1.0)])
    with pytest.raises(MeasureError, match="no time vector"):
        read_raw(no_time)

    two_plots = tmp_path / "two.raw"
    two_plots.write_bytes(backwards.read_bytes() + no_time.read_bytes())
    with pytest.raises(MeasureError, match="more than one plot"):
        read_raw(two_plots)


# Edges and frequency

def test_crossings_sine_rise_and_fall():
    period = 1e-9
    t = np.linspace(0.0, 3 * period, 151)
    v = np.sin(2 * np.pi * t / period)

    rises = crossings(t, v, 0.5, "rise")
    falls = crossings(t, v, 0.5, "fall")
    assert np.allclose(rises, (np.arange(3) + 1 / 12) * period, rtol=0, atol=1e-3 * period)
    assert np.allclose(falls, (np.arange(3) + 5 / 12) * period, rtol=0, atol=1e-3 * period)


def test_crossings_ramp():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 2.0])
    assert np.allclose(crossings(t, v, 0.25, "rise"), [0.25, 3.125], rtol=0, atol=1e-12)
    assert np.allclose(crossings(t, v, 0.25, "fall"), [2.5], rtol=0, atol=1e-12)
    assert crossings(t, v, 5.0, "rise").size == 0


def test_crossings_bad_input():
    t = np.linspace(0.0, 1.0, 5)
    with pytest.raises(MeasureError, match="edge"):
        crossings(t, t, 0.5, "up")
    with pytest.raises(MeasureError, match="has 4"):
        crossings(t, t[:4], 0.5, "rise")
    with pytest.raises(MeasureError, match="non-finite"):
        crossings(t, [0, 1, np.nan, 1, 0], 0.5, "rise")
    with pytest.raises(MeasureError, match="decreases"):
        crossings(t[::-1], t, 0.5, "rise")
    with pytest.raises(MeasureError, match="empty"):
        crossings([], [], 0.5, "rise")
    with pytest.raises(MeasureError, match="missing"):
        crossings(None, t, 0.5, "rise")


def test_frequency_sine_and_square():
    t = jittered_grid(20e-9, 27e-12)
    sine = np.sin(2 * np.pi * 1e9 * t + 0.3)
    square = trapezoid_clock(t, 1e-9, 470e-12, 30e-12, high_value=1.8)

    assert abs(frequency(t, sine, 0.0) - 1e9) < 1e-4 * 1e9
    assert abs(frequency(t, square, 0.9) - 1e9) < 1e-4 * 1e9


def test_frequency_window_selects_segment():
    t = jittered_grid(20e-9, 13e-12)
    phase = np.where(t < 10e-9, 2 * np.pi * 1e9 * t, 2 * np.pi * (10 + 0.5e9 * (t - 10e-9)))
    v = np.sin(phase + 0.2)

    assert abs(frequency(t, v, 0.0, 0.0, 10e-9) - 1e9) < 1e-4 * 1e9
    assert abs(frequency(t, v, 0.0, 10e-9, 20e-9) - 0.5e9) < 1e-4 * 0.5e9


def test_frequency_too_few_edges_or_bad_window():
    t = np.linspace(0.0, 2.5e-9, 500)
    v = np.sin(2 * np.pi * 1e9 * t + 0.2)
    with pytest.raises(MeasureError, match="2 rising edges"):
        frequency(t, v, 0.0)
    with pytest.raises(MeasureError, match="leaves the data"):
        frequency(t, v, 0.0, 0.0, 5e-9)
    with pytest.raises(MeasureError, match="empty"):
        frequency(t, v, 0.0, 2e-9, 1e-9)


def test_edge_period_of_a_clock_with_edge_noise():
    rng = np.random.default_rng(7)
    edges = 3e-9 + 1.0005e-9 * np.arange(64) + rng.uniform(-3e-12, 3e-12, 64)
    assert abs(edge_period(edges) - 1.0005e-9) < 50e-6 * 1e-9


def test_edge_period_follows_the_mean_and_not_the_ends():
    edges = 2e-9 * np.arange(9)
    edges[0] += 20e-12
    edges[-1] -= 20e-12
    assert edge_period(edges) < 2e-9
    assert abs(edge_period(edges) - 2e-9) < 8e-12


@pytest.mark.parametrize("edges, message", [
    ([1e-9, 2e-9], "at least 3"),
    ([1e-9, 3e-9, 2e-9], "not in time order"),
    ([1e-9, float("nan"), 3e-9], "non-finite"),
    (None, "missing"),
    (["a", "b", "c"], "not numeric"),
])
def test_edge_period_refuses_short_unordered_or_garbled_edges(edges, message):
    with pytest.raises(MeasureError, match=message):
        edge_period(edges)


def test_pair_edges_sign():
    reference = np.arange(8) * 16e-9
    assert np.allclose(pair_edges(reference, reference + 100e-12), 100e-12, rtol=0, atol=1e-15)
    assert np.allclose(pair_edges(reference, reference - 100e-12), -100e-12, rtol=0, atol=1e-15)

    extra = np.sort(np.concatenate((reference - 200e-12, reference + 5e-9)))
    assert np.allclose(pair_edges(reference, extra), -200e-12, rtol=0, atol=1e-15)


def test_pair_edges_bad_input():
    with pytest.raises(MeasureError, match="fb_edges is empty"):
        pair_edges([0.0, 1e-9], [])
    with pytest.raises(MeasureError, match="time order"):
        pair_edges([0.0, 1e-9], [1e-9, 0.0])
    with pytest.raises(MeasureError, match="non-finite"):
        pair_edges([0.0, np.inf], [0.0])


# Worst-case picks

def test_worst_picks_both_orders():
    assert worst_abs([3.0, -7.0, 5.0]) == 7.0
    assert worst_abs([-3.0, 7.0, -5.0]) == 7.0
    assert worst_abs([-9.0, 2.0]) == 9.0
    assert worst_abs([2.0, -9.0]) == 9.0

    assert worst_min([4.0, -2.0, 9.0]) == -2.0
    assert worst_min([9.0, -2.0, 4.0]) == -2.0
    assert worst_max([4.0, -2.0, 9.0]) == 9.0
    assert worst_max([9.0, -2.0, 4.0]) == 9.0


def test_worst_picks_bad_input():
    for pick in (worst_abs, worst_min, worst_max):
        with pytest.raises(MeasureError, match="empty"):
            pick([])
        with pytest.raises(MeasureError, match="non-finite"):
            pick([1.0, np.nan])
        with pytest.raises(MeasureError, match="not numeric"):
            pick(["fast", "slow"])
        with pytest.raises(MeasureError, match="missing"):
            pick(None)


# Power and resampling

def test_mean_power_square_current():
    period, edge = 1e-9, 10e-12
    corners = np.concatenate([k * period + np.array([0.0, edge, 0.5 * period, 0.5 * period + edge]) for k in range(10)])
    corners = np.append(corners, 10 * period)
    extra = np.random.default_rng(5).uniform(0.0, 10 * period, 3000)
    t = np.unique(np.concatenate((corners, extra)))
    current = trapezoid_clock(t, period, 0.5 * period - edge, edge, high_value=2e-3)
    voltage = np.full_like(t, 1.8)

    assert abs(mean_power(t, voltage, current, 0.0, 10 * period) - 1.8e-3) < 1e-9
    assert abs(mean_power(t, voltage, current, 0.25 * period, 9.25 * period) - 1.8e-3) < 1e-9
    assert abs(mean_power(t, voltage, current, 0.1 * period, 0.4 * period) - 3.6e-3) < 1e-9


def test_mean_power_bad_input():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError, match="leaves the data"):
        mean_power(t, np.ones(11), np.ones(11), 0.0, 2e-9)
    with pytest.raises(MeasureError, match="but i has 10"):
        mean_power(t, np.ones(11), np.ones(10), 0.0, 1e-9)
    with pytest.raises(MeasureError, match="non-finite"):
        mean_power(t, np.ones(11), np.full(11, np.nan), 0.0, 1e-9)


def test_resample_ramp():
    t = np.array([0.0, 0.1, 0.15, 0.6, 1.0])
    grid, values = resample(t, 3 * t + 1, 0.2, 0.7, 11)
    assert np.allclose(grid, np.linspace(0.2, 0.7, 11), rtol=0, atol=1e-15)
    assert np.allclose(values, 3 * grid + 1, rtol=0, atol=1e-12)


def test_resample_bad_input():
    t = np.linspace(0.0, 1.0, 5)
    with pytest.raises(MeasureError, match="at least 2"):
        resample(t, t, 0.0, 1.0, 1)
    with pytest.raises(MeasureError, match="integer"):
        resample(t, t, 0.0, 1.0, 2.5)
    with pytest.raises(MeasureError, match="leaves the data"):
        resample(t, t, -0.5, 1.0, 4)


# Reference spur

F_REF = 62.5e6
F_CARRIER = 16 * F_REF
SPAN = 4 / F_REF


def test_spur_phase_modulated_sine():
    t = jittered_grid(SPAN, 5e-12)
    v = np.sin(pm_signal(t, F_CARRIER, F_REF, 0.02))
    assert abs(spur_dbc(t, v, F_REF, F_CARRIER, 0.0, SPAN) - 20 * math.log10(0.01)) < 0.2

    stronger = np.sin(pm_signal(t, F_CARRIER, F_REF, 0.04))
    assert abs(spur_dbc(t, stronger, F_REF, F_CARRIER, 0.0, SPAN) - 20 * math.log10(0.02)) < 0.2


def test_spur_returns_larger_sideband():
    t = jittered_grid(SPAN, 5e-12)
    carrier = np.cos(2 * np.pi * F_CARRIER * t)
    upper = np.cos(2 * np.pi * (F_CARRIER + F_REF) * t)
    lower = np.cos(2 * np.pi * (F_CARRIER - F_REF) * t)

    for v in (carrier + 0.03 * upper + 0.001 * lower, carrier + 0.001 * upper + 0.03 * lower):
        assert abs(spur_dbc(t, v, F_REF, F_CARRIER, 0.0, SPAN) - 20 * math.log10(0.03)) < 0.1
    for v in (carrier + 0.01 * upper, carrier + 0.01 * lower):
        assert abs(spur_dbc(t, v, F_REF, F_CARRIER, 0.0, SPAN) - 20 * math.log10(0.01)) < 0.1


def test_spur_square_clock():
    t = jittered_grid(SPAN, 2e-12)
    clock = 0.9 + 0.9 * np.clip(30 * np.sin(pm_signal(t, F_CARRIER, F_REF, 0.02)), -1.0, 1.0)
    assert abs(spur_dbc(t, clock, F_REF, F_CARRIER, 0.0, SPAN) - 20 * math.log10(0.01)) < 0.5


def test_spur_hann_for_carrier_off_the_grid():
    span = 16 / F_REF
    carrier = 16.1 * F_REF
    t = jittered_grid(span, 5e-12)
    v = np.sin(pm_signal(t, carrier, F_REF, 0.02))

    assert abs(spur_dbc(t, v, F_REF, carrier, 0.0, span, hann=True) - 20 * math.log10(0.01)) < 0.2
    assert abs(spur_dbc(t, v, F_REF, carrier, 0.0, span) - 20 * math.log10(0.01)) > 3


def test_spur_bad_input():
    t = jittered_grid(SPAN, 10e-12)
    v = np.sin(pm_signal(t, F_CARRIER, F_REF, 0.02))
    with pytest.raises(MeasureError, match="not a whole number"):
        spur_dbc(t, v, F_REF, F_CARRIER, 0.0, 3.5 / F_REF)
    with pytest.raises(MeasureError, match="Hann"):
        spur_dbc(t, v, F_REF, F_CARRIER, 0.0, 2 / F_REF, hann=True)
    with pytest.raises(MeasureError, match="no carrier"):
        spur_dbc(t, np.ones_like(t), F_REF, F_CARRIER, 0.0, SPAN)
    with pytest.raises(MeasureError, match="not below"):
        spur_dbc(t, v, F_CARRIER, F_REF, 0.0, SPAN)
    with pytest.raises(MeasureError, match="leaves the data"):
        spur_dbc(t, v, F_REF, F_CARRIER, 0.0, 2 * SPAN)


# Oscillator bands

def linear_curve(f_center, slope=0.4, vctrl=np.linspace(0.45, 1.25, 17)):
    return [(float(x), f_center * (1 + slope * (x - 0.85))) for x in vctrl]


FOUR_BANDS = {code: linear_curve(f) for code, f in enumerate([1.2e9, 1.0e9, 0.85e9, 0.7e9])}


def test_band_overlap_least_of_pairs():
    assert abs(band_overlap([1.0e9, 0.8e9, 0.6e9], [1.4e9, 1.1e9, 0.85e9]) - 6.25) < 1e-9
    assert abs(band_overlap([1.0e9, 0.8e9, 0.6e9], [1.4e9, 1.05e9, 0.9e9]) - 5.0) < 1e-9


def test_band_overlap_out_of_order():
    assert band_overlap([0.9e9, 0.4e9, 0.6e9], [1.3e9, 0.7e9, 1.0e9]) < 0


def test_band_overlap_bad_input():
    with pytest.raises(MeasureError, match="at least 2"):
        band_overlap([1e9], [1.2e9])
    with pytest.raises(MeasureError, match="f_max has 2"):
        band_overlap([1e9, 0.8e9, 0.6e9], [1.2e9, 1.0e9])
    with pytest.raises(MeasureError, match="below f_min"):
        band_overlap([1e9, 0.8e9], [1.2e9, 0.7e9])


def test_band_edges_window():
    rising = [(0.3, 0.1e9), (0.4499995, 0.8e9), (0.85, 1.0e9), (1.2500005, 1.3e9), (1.4, 5e9)]
    falling = [(0.2, 9e9), (0.45, 1.1e9), (0.85, 0.9e9), (1.25, 0.7e9), (1.5, 0.1e9)]
    f_min, f_max = band_edges({0: rising, 1: falling})
    assert f_min == [0.8e9, 0.7e9]
    assert f_max == [1.3e9, 1.1e9]


def test_band_edges_bad_input():
    short = [(0.45, 0.8e9), (1.2, 1.2e9)]
    with pytest.raises(MeasureError, match="no point at vctrl 1.25"):
        band_edges({0: short})
    with pytest.raises(MeasureError, match="codes must run"):
        band_edges({0: FOUR_BANDS[0], 2: FOUR_BANDS[2]})
    with pytest.raises(MeasureError, match="missing or empty"):
        band_edges({})
    with pytest.raises(MeasureError, match="code 1 is empty"):
        band_edges({0: FOUR_BANDS[0], 1: []})


def test_vctrl_for_both_slopes():
    rising = [(0.45, 0.8e9), (0.85, 1.0e9), (1.25, 1.3e9)]
    falling = [(0.45, 1.3e9), (0.85, 1.0e9), (1.25, 0.8e9)]
    assert abs(vctrl_for(rising, 0.9e9) - 0.65) < 1e-12
    assert abs(vctrl_for(rising, 1.15e9) - 1.05) < 1e-12
    assert abs(vctrl_for(falling, 1.15e9) - 0.65) < 1e-12
    assert abs(vctrl_for(falling, 0.9e9) - 1.05) < 1e-12


def test_vctrl_for_bad_input():
    with pytest.raises(MeasureError, match="outside the curve"):
        vctrl_for([(0.45, 0.8e9), (1.25, 1.3e9)], 1.4e9)
    with pytest.raises(MeasureError, match="not monotonic"):
        vctrl_for([(0.45, 0.8e9), (0.85, 1.3e9), (1.25, 1.0e9)], 0.9e9)
    with pytest.raises(MeasureError, match="empty"):
        vctrl_for([], 1e9)
    with pytest.raises(MeasureError, match="pairs"):
        vctrl_for([(0.45, 0.8e9, 3.0)], 1e9)


def test_choose_band_nearest_at_mid():
    code, vctrl = choose_band(FOUR_BANDS, 1.0e9)
    assert code == 1 and abs(vctrl - 0.85) < 1e-12
    code, vctrl = choose_band(FOUR_BANDS, 1.05e9)
    assert code == 1 and abs(vctrl - 0.975) < 1e-12
    code, vctrl = choose_band(FOUR_BANDS, 0.8e9)
    assert code == 2 and abs(vctrl - (0.85 + (0.8 / 0.85 - 1) / 0.4)) < 1e-12


def test_choose_band_falls_back_to_neighbour():
    bands = dict(FOUR_BANDS)
    bands[1] = linear_curve(1.0e9, slope=0.05)
    code, vctrl = choose_band(bands, 1.07e9)
    assert code == 0 and abs(vctrl - (0.85 + (1.07 / 1.2 - 1) / 0.4)) < 1e-12

    bands[0] = linear_curve(1.2e9, slope=0.05)
    bands[2] = linear_curve(0.85e9, slope=0.05)
    with pytest.raises(MeasureError, match="neither code 1"):
        choose_band(bands, 1.07e9)


SCAN = {0: 1410e6, 1: 1169e6, 2: 979e6, 3: 846e6, 15: 303e6}


def test_nearest_band_between_read_codes():
    assert nearest_band(SCAN, 1000e6) == 2
    assert nearest_band(SCAN, 1100e6) == 1
    assert nearest_band(SCAN, 880e6) == 3
    assert nearest_band({2: 979e6, 1: 1169e6, 3: 846e6, 0: 1410e6, 15: 303e6}, 1000e6) == 2


def test_nearest_band_at_the_ends():
    assert nearest_band(SCAN, 2000e6) == 0
    assert nearest_band(SCAN, 250e6) == 15
    assert nearest_band({14: 320e6, 15: 303e6}, 250e6) == 15


def test_nearest_band_refuses_a_gap():
    with pytest.raises(MeasureError, match="between codes 3 and 15"):
        nearest_band(SCAN, 500e6)
    with pytest.raises(MeasureError, match="faster codes"):
        nearest_band({2: 979e6, 3: 846e6}, 1000e6)
    with pytest.raises(MeasureError, match="slower codes"):
        nearest_band({2: 979e6, 3: 846e6}, 800e6)


def test_nearest_band_bad_input():
    with pytest.raises(MeasureError, match="missing or empty"):
        nearest_band({}, 1e9)
    with pytest.raises(MeasureError, match="do not fall"):
        nearest_band({1: 979e6, 2: 1169e6}, 1e9)
    with pytest.raises(MeasureError, match="integers 0 to 15"):
        nearest_band({16: 1e9, 1: 2e9}, 1e9)
    with pytest.raises(MeasureError, match="non-finite"):
        nearest_band({1: float("nan"), 2: 1e9}, 1e9)
    with pytest.raises(MeasureError, match="positive"):
        nearest_band(SCAN, 0.0)


def test_choose_band_bad_input():
    with pytest.raises(MeasureError, match="v_mid"):
        choose_band(FOUR_BANDS, 1e9, v_mid=1.5)
    with pytest.raises(MeasureError, match="missing or empty"):
        choose_band(None, 1e9)
    with pytest.raises(MeasureError, match="positive"):
        choose_band(FOUR_BANDS, -1e9)


# Monitor sampling

def test_count_high():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert count_high(t, v, [0.5, 1.25, 1.75, 2.5, 3.75], 0.9) == 2
    assert count_high(t, v, [1.75, 1.25, 2.5, 3.25, 0.5], 0.9) == 3
    assert count_high(t, v, [0.25, 0.5], 0.9) == 0


def test_count_high_bad_input():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError, match="outside the data"):
        count_high(t, t, [2.5], 0.5)
    with pytest.raises(MeasureError, match="sample_times is empty"):
        count_high(t, t, [], 0.5)
    with pytest.raises(MeasureError, match="level is not finite"):
        count_high(t, t, [0.5], np.nan)


# Gray code

def test_gray_words():
    assert gray((0, 0, 0, 0)) == (0, 0, 0, 0)
    assert gray((0, 1, 0, 1)) == (0, 1, 1, 1)
    assert gray((1, 0, 0, 0)) == (1, 1, 0, 0)
    assert gray((1, 1, 1, 1)) == (1, 0, 0, 0)

    words = [gray(tuple((n >> b) & 1 for b in (3, 2, 1, 0))) for n in range(16)]
    assert len(set(words)) == 16
    assert all(hamming(words[n], words[(n + 1) % 16]) == 1 for n in range(16))


def test_hamming():
    assert hamming((1, 0, 1, 1), (0, 0, 1, 0)) == 2
    assert hamming((0, 0, 1, 0), (1, 0, 1, 1)) == 2
    assert hamming((1, 1, 0, 0), (1, 1, 0, 0)) == 0


def test_gray_and_hamming_bad_input():
    with pytest.raises(MeasureError, match="4 needed"):
        gray((1, 0, 1))
    with pytest.raises(MeasureError, match="not a bit"):
        gray((1, 0, 2, 0))
    with pytest.raises(MeasureError, match="missing"):
        gray(None)
    with pytest.raises(MeasureError, match="but b has 3"):
        hamming((1, 0, 1, 1), (1, 0, 1))
    with pytest.raises(MeasureError, match="empty"):
        hamming((), ())


# Loop measurements from edge times

def clock_edges(t, v):
    return crossings(t, v, 0.0, "rise")


def test_edge_spur_clock_off_frequency_reads_no_spur():
    span = 10 / F_REF
    carrier = 1.0015 * F_CARRIER
    t = jittered_grid(span + 2e-9, 5e-12)
    edges = clock_edges(t, np.sin(2 * np.pi * carrier * t))
    assert edge_spur_dbc(edges, F_REF, 1e-9, 1e-9 + span) < -60

    # a plain FFT over the same ten cycles reads that clock as a spur
    assert spur_dbc(t, np.sin(2 * np.pi * carrier * t), F_REF, F_CARRIER, 1e-9, 1e-9 + span) > -40


def test_edge_spur_known_sideband():
    span = 10 / F_REF
    t = jittered_grid(span + 2e-9, 5e-12)
    for beta in (0.02, 0.005):
        for carrier in (F_CARRIER, 1.0015 * F_CARRIER):
            edges = clock_edges(t, np.sin(pm_signal(t, carrier, F_REF, beta)))
            assert abs(edge_spur_dbc(edges, F_REF, 1e-9, 1e-9 + span) - 20 * math.log10(beta / 2)) < 1


def test_edge_spur_ignores_slow_phase_and_other_tones():
    span = 10 / F_REF
    t = jittered_grid(span + 2e-9, 5e-12)
    # a loop correcting a phase step moves the clock by half a radian over the window
    slow = 0.5 * (1 - np.exp(-t / 100e-9))
    edges = clock_edges(t, np.sin(pm_signal(t, F_CARRIER, F_REF, 0.02) + slow))
    assert abs(edge_spur_dbc(edges, F_REF, 1e-9, 1e-9 + span) - 20 * math.log10(0.01)) < 1

    twice = clock_edges(t, np.sin(pm_signal(t, F_CARRIER, 2 * F_REF, 0.02)))
    assert edge_spur_dbc(twice, F_REF, 1e-9, 1e-9 + span) < -60


def test_edge_spur_bad_input():
    span = 10 / F_REF
    edges = np.arange(0, 200e-9, 1 / F_CARRIER)
    with pytest.raises(MeasureError, match="not a whole number"):
        edge_spur_dbc(edges, F_REF, 0.0, 9.5 / F_REF)
    with pytest.raises(MeasureError, match="Hann"):
        edge_spur_dbc(edges, F_REF, 0.0, 3 / F_REF)
    with pytest.raises(MeasureError, match="leaves the edges"):
        edge_spur_dbc(edges, F_REF, 0.0, 20 / F_REF)
    with pytest.raises(MeasureError, match="missing or extra"):
        edge_spur_dbc(np.delete(edges, 40), F_REF, 0.0, span)
    with pytest.raises(MeasureError, match="at least 8"):
        edge_spur_dbc(edges[::4], F_REF, 0.0, span)
    with pytest.raises(MeasureError, match="time order"):
        edge_spur_dbc(edges[::-1], F_REF, 0.0, span)
    with pytest.raises(MeasureError, match="missing"):
        edge_spur_dbc(None, F_REF, 0.0, span)
    with pytest.raises(MeasureError, match="not numeric"):
        edge_spur_dbc(["a", "b"], F_REF, 0.0, span)


def divided_edges(counts, period=1e-9):
    """Oscillator edges and feedback edges that hold the given counts, the feedback half a cycle late."""
    ck = np.arange(sum(counts) + 4) * period
    fb = np.cumsum([0] + list(counts)) * period + 0.5 * period
    return ck, fb


def test_count_errors_catches_short_and_long_cycles():
    assert count_errors(*divided_edges([16] * 6), 16) == 0
    assert count_errors(*divided_edges([16, 16, 15, 16, 16]), 16) == 1
    assert count_errors(*divided_edges([16, 17, 16, 15, 16]), 16) == 2
    assert count_errors(*divided_edges([17, 16, 16]), 16) == 1


def test_count_errors_bad_input():
    ck, fb = divided_edges([16] * 4)
    with pytest.raises(MeasureError, match="cover"):
        count_errors(ck[:40], fb, 16)
    with pytest.raises(MeasureError, match="cover"):
        count_errors(ck[10:], fb, 16)
    with pytest.raises(MeasureError, match="at least 2"):
        count_errors(ck, fb[:1], 16)
    with pytest.raises(MeasureError, match="time order"):
        count_errors(ck[::-1], fb, 16)
    with pytest.raises(MeasureError, match="positive integer"):
        count_errors(ck, fb, 16.0)
    with pytest.raises(MeasureError, match="missing"):
        count_errors(None, fb, 16)


def stepped_control(steps, cycles=12, trend=0.1e-3, kick=0.4e-3):
    """vctrl once a cycle: a steady trend, and a kick that builds over two cycles after each step."""
    values = trend * np.arange(cycles)
    for cycle, sign in steps:
        ramp = np.clip(np.arange(cycles) - cycle, 0, 2) / 2
        values = values + sign * kick * ramp
    return values


def test_correction_errors_follow_the_sign():
    steps = [(3, 1), (7, -1)]
    right = stepped_control(steps)
    assert correction_errors(right, steps, 3) == 0
    assert all(change > 0 for change in slope_changes(right, steps, 3))

    # the pump answering a step with the wrong sign
    wrong = stepped_control([(3, -1), (7, 1)])
    assert correction_errors(wrong, steps, 3) == 2
    assert correction_errors(stepped_control([(3, 1), (7, 1)]), steps, 3) == 1
    assert correction_errors(stepped_control([(3, -1), (7, -1)]), steps, 3) == 1

    # judged against the slope before the step, not against zero
    falling = stepped_control(steps, trend=-1e-3)
    assert correction_errors(falling, steps, 3) == 0
    assert correction_errors(-stepped_control(steps, trend=1e-3), steps, 3) == 2


def test_correction_errors_bad_input():
    values = stepped_control([(3, 1)])
    with pytest.raises(MeasureError, match="needs samples"):
        correction_errors(values, [(10, 1)], 3)
    with pytest.raises(MeasureError, match="needs samples"):
        correction_errors(values, [(2, 1)], 3)
    with pytest.raises(MeasureError, match="sign"):
        correction_errors(values, [(3, 0)], 3)
    with pytest.raises(MeasureError, match="empty"):
        correction_errors(values, [], 3)
    with pytest.raises(MeasureError, match="cycle, sign"):
        correction_errors(values, [3], 3)
    with pytest.raises(MeasureError, match="span"):
        correction_errors(values, [(3, 1)], 0)
    with pytest.raises(MeasureError, match="non-finite"):
        correction_errors(np.append(values, np.nan), [(3, 1)], 3)


def stepped_clock(first, second, change_at, stop=2e-6):
    early = np.arange(1, int(change_at * first) + 1) / first
    late = early[-1] + np.arange(1, int((stop - early[-1]) * second)) / second
    return np.concatenate((early, late))


def test_time_advance_of_a_drifting_clock():
    times = [0.0, 20e-9, 50e-9, 100e-9, 400e-9]
    fast = stepped_clock(1.002e9, 1.0e9, 100e-9)
    final, advance = time_advance(fast, 0.0, (1.5e-6, 1.9e-6), times)
    assert abs(final - 1.0e9) < 1e3
    # two per mille fast for 100 ns leads by 200 ps, less the wait for the first edge
    assert np.allclose(advance, [0, 38e-12, 98e-12, 198e-12, 198e-12], rtol=0, atol=2e-12)

    slow = stepped_clock(0.998e9, 1.0e9, 100e-9)
    _, behind = time_advance(slow, 0.0, (1.5e-6, 1.9e-6), times)
    assert np.allclose(behind, -advance, rtol=0, atol=3e-12)


def test_time_advance_bad_input():
    edges = stepped_clock(1.002e9, 1.0e9, 100e-9)
    with pytest.raises(MeasureError, match="tail"):
        time_advance(edges, 0.0, (1.5e-6, 2.5e-6), [0.0, 1e-6])
    with pytest.raises(MeasureError, match="past the last edge"):
        time_advance(edges, 0.0, (1.5e-6, 1.9e-6), [0.0, 3e-6])
    with pytest.raises(MeasureError, match="rise from zero"):
        time_advance(edges, 0.0, (1.5e-6, 1.9e-6), [1e-6, 0.0])
    with pytest.raises(MeasureError, match="fewer than 3"):
        time_advance(edges, 0.0, (1.5e-6, 1.5001e-6), [0.0, 1e-6])
    with pytest.raises(MeasureError, match="tail must be"):
        time_advance(edges, 0.0, 1.5e-6, [0.0])
    with pytest.raises(MeasureError, match="missing"):
        time_advance(None, 0.0, (1.5e-6, 1.9e-6), [0.0])


def test_lag_after_picks_the_latest_leading_edge():
    leading = np.arange(10) * 1e-9
    assert np.allclose(lag_after(leading, [3.2e-9, 7.9e-9]), [0.2e-9, 0.9e-9], rtol=0, atol=1e-18)
    assert np.allclose(lag_after(leading, [5.0e-9 + 1e-15]), [1e-15], rtol=0, atol=1e-18)
    with pytest.raises(MeasureError, match="before every leading edge"):
        lag_after(leading, [-1e-9])
    with pytest.raises(MeasureError, match="time order"):
        lag_after(leading[::-1], [3e-9])


def test_edge_time_of_a_trapezoid():
    t = np.linspace(0, 20e-9, 200001)
    for edge in (50e-12, 100e-12):
        v = trapezoid_clock(t, 4e-9, 2e-9, edge, high_value=1.8)
        assert abs(edge_time(t, v, 0.0, 1.8) - 0.8 * edge) < 1e-12
    with pytest.raises(MeasureError, match="not above"):
        edge_time(t, v, 1.8, 0.0)
    with pytest.raises(MeasureError, match="no rising edge"):
        edge_time(t, np.zeros_like(t), 0.0, 1.8)

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
import model_runs  # noqa: E402
from common import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BAND = 2
CURVE = [(0.75, 930e6), (0.85, 983e6), (0.95, 1035e6), (1.05, 1085e6)]


def typed_values():
    """The step file's entries taken from the typed-in whole file."""
    values = {}
    for line in (CASES / "model_params_typed.txt").read_text().split("\n"):
        fields = line.split()
        if len(fields) == 2 and not line.startswith("#") and fields[0] in model_runs.STEP_NAMES:
            values[fields[0]] = float(fields[1])
    return values


# comparison

def test_the_error_is_the_largest_difference_over_the_step():
    model = [0.0, 10e-12, 30e-12, 20e-12]
    transistor = [0.0, 5e-12, 10e-12, 15e-12]
    assert loop.step_error_pct(model, transistor, 100e-12) == pytest.approx(20.0)
    assert loop.step_error_pct(model, transistor, 50e-12) == pytest.approx(40.0)


def test_a_model_below_the_transistors_counts_the_same():
    model = [0.0, -10e-12, -40e-12]
    transistor = [0.0, 0.0, -10e-12]
    assert loop.step_error_pct(model, transistor, 125e-12) == pytest.approx(24.0)
    assert loop.step_error_pct(transistor, model, 125e-12) == pytest.approx(24.0)


def test_the_worst_run_is_picked_in_either_order():
    assert loop.worst_part({"settling run": 8.0, "transistor run": 19.0}) == ("transistor run", 19.0)
    assert loop.worst_part({"settling run": 19.0, "transistor run": 8.0}) == ("settling run", 19.0)


@pytest.mark.parametrize("model, transistor, step", [
    ([0.0, 1e-12], [0.0, 1e-12, 2e-12], 1e-10),
    ([0.0, 1e-12, 2e-12], [0.0, 1e-12], 1e-10),
    ([], [], 1e-10),
    ([0.0, float("nan")], [0.0, 1e-12], 1e-10),
    ([0.0, 1e-12], [0.0, 1e-12], 0.0),
    ([0.0, 1e-12], [0.0, 1e-12], -1e-10),
])
def test_a_mismatched_empty_or_garbled_comparison_fails(model, transistor, step):
    with pytest.raises((BenchError, MeasureError)):
        loop.step_error_pct(model, transistor, step)


def test_no_comparison_fails():
    with pytest.raises(BenchError):
        loop.worst_part({})


# start of the model

def test_the_model_starts_ahead_of_the_first_reference_edge():
    # feedback 1 ns late on a 1 ns oscillator with 0.8 ns of divider delay: one cycle is not enough
    cycles, start = loop.model_start(10e-9, 11e-9, 0.8e-9, 0.1e-9, 1e-9)
    assert cycles == 2
    assert start == pytest.approx(11e-9 - 0.8e-9 - 1.5e-9)
    cycles, start = loop.model_start(11e-9, 10.95e-9, 0.8e-9, 0.1e-9, 1e-9)
    assert cycles == 1
    assert start == pytest.approx(10.95e-9 - 0.8e-9 - 0.5e-9)
    with pytest.raises(BenchError):
        loop.model_start(10e-9, 30e-9, 0.8e-9, 0.1e-9, 1e-9)


# the transistor run's train

def square(rises, stop, vdd=1.8, edge=2e-12):
    points = [(0.0, 0.0)]
    for rise, following in zip(rises, list(rises[1:]) + [rises[-1] + 16e-9]):
        fall = (rise + following) / 2
        points += [(rise - edge, 0.0), (rise + edge, vdd), (fall - edge, vdd), (fall + edge, 0.0)]
    points.append((stop, 0.0))
    time, level = zip(*points)
    return np.array(time), np.array(level)


def train_waves(offset, step_at=None):
    period = 16e-9
    nominal = 20e-9 + period * np.arange(18)
    ref = nominal.copy()
    first = len(ref) - (loop.GATED[1] + 1)
    for cycle, sign in loop.STEPS:
        if step_at is None or cycle == step_at:
            ref[first + cycle:] = nominal[first + cycle:] - sign * offset
    fb = nominal + 30e-12
    stop = ref[-1] + 1e-9
    grid = np.linspace(0, stop, 400001)
    t_ref, v_ref = square(ref, stop)
    t_fb, v_fb = square(fb, stop)
    waves = {"time": grid, "v(ref_clk)": np.interp(grid, t_ref, v_ref), "v(xcore.fb)": np.interp(grid, t_fb, v_fb)}
    return waves, ref[first:], fb[first:]


def test_the_transistor_train_starts_where_the_run_planned_it():
    offset = 125e-12
    waves, ref, fb = train_waves(offset)
    expected = fb[:loop.MONITORED] - ref[:loop.MONITORED]
    train, errors = loop.transistor_train(waves, 1.8, offset, expected[0] * 1e12)
    assert np.allclose(train, ref[:loop.MONITORED], atol=0.1e-12)
    assert np.allclose(errors, expected, atol=0.1e-12)
    assert errors[loop.STEPS[0][0]] == pytest.approx(30e-12 + offset, abs=0.1e-12)


def test_a_train_without_its_steps_or_another_start_fails():
    offset = 125e-12
    waves, ref, fb = train_waves(offset, step_at=loop.STEPS[0][0])
    with pytest.raises(BenchError, match="planned"):
        loop.transistor_train(waves, 1.8, offset, (fb[0] - ref[0]) * 1e12)
    waves, ref, fb = train_waves(offset)
    with pytest.raises(BenchError, match="first phase error"):
        loop.transistor_train(waves, 1.8, offset, (fb[0] - ref[0]) * 1e12 + 5)


# step file

def test_the_step_file_holds_exactly_its_names(tmp_path):
    path = tmp_path / "step.txt"
    points = model_runs.write_step_params(path, typed_values(), BAND, CURVE, "typed", "tt")
    names = [line.split()[0] for line in path.read_text().split("\n") if line and not line.startswith("#")]
    assert points == len(CURVE)
    assert sorted(names) == sorted(list(model_runs.STEP_NAMES) + model_runs.curve_names(BAND, len(CURVE)))


def test_the_step_file_writer_refuses_a_missing_or_unknown_name_or_a_falling_curve(tmp_path):
    values = typed_values()
    short = dict(values)
    del short["pfd_reset_s"]
    with pytest.raises(BenchError, match="pfd_reset_s"):
        model_runs.write_step_params(tmp_path / "a.txt", short, BAND, CURVE, "typed", "tt")
    with pytest.raises(BenchError, match="preset_r_ohm"):
        model_runs.write_step_params(tmp_path / "b.txt", {**values, "preset_r_ohm": 9.3}, BAND, CURVE, "typed", "tt")
    with pytest.raises(BenchError, match="rise"):
        model_runs.write_step_params(tmp_path / "c.txt", values, BAND, [(0.8, 990e6), (0.9, 980e6)], "typed", "tt")


@pytest.fixture(scope="module")
def tools():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model's tests")


def early_reference():
    period = 16e-9
    return [(cycle + 1) * period - (100e-12 if cycle >= 10 else 0.0) for cycle in range(24)]


def test_a_step_run_on_a_step_file_follows_an_early_reference(tools, tmp_path):
    path = tmp_path / "step.txt"
    model_runs.write_step_params(path, typed_values(), BAND, CURVE, "typed", "tt")
    vctrl = float(np.interp(1e9, [f for _, f in CURVE], [v for v, _ in CURVE]))
    phases = model_runs.run_step(path, tmp_path / "run", early_reference(), BAND, 0, vctrl, vctrl, start=15.2e-9,
                                 count=15, curve_points=len(CURVE))
    jump = (phases[10] - phases[9]) - (phases[9] - phases[8])
    assert 80e-12 < jump < 105e-12
    assert phases[23] < phases[12]

    # the same run 0.1 % fast: the feedback edge comes about 16 ps earlier in each cycle
    faster = model_runs.run_step(path, tmp_path / "fast", early_reference(), BAND, 0, vctrl, vctrl, start=15.2e-9,
                                 count=15, error=1e-3, curve_points=len(CURVE))
    assert -20e-12 < (faster[1] - faster[0]) - (phases[1] - phases[0]) < -12e-12


def test_the_offset_charge_moves_the_feedback_edge_earlier_each_cycle(tools, tmp_path):
    # 0.4 fC toward up at each reset leads by 0.67 ps after one cycle and by 12.8 ps after nine, the
    # charge reaching the oscillator through R1 C2 over a few cycles
    vctrl = float(np.interp(1e9, [f for _, f in CURVE], [v for v, _ in CURVE]))
    phases = {}
    for charge in (0.0, 0.4e-15):
        path = tmp_path / f"step_{charge:g}.txt"
        model_runs.write_step_params(path, {**typed_values(), "cp_offset_c": charge}, BAND, CURVE, "typed", "tt")
        phases[charge] = np.array(model_runs.run_step(path, tmp_path / f"run_{charge:g}", early_reference()[:10], BAND, 0,
                                                      vctrl, vctrl, start=15.2e-9, count=15, curve_points=len(CURVE)))
    lead = phases[0.0] - phases[0.4e-15]
    assert lead[0] == pytest.approx(0.0, abs=0.05e-12)
    assert np.all(np.diff(lead) > 0)
    assert 0.45e-12 < lead[1] < 0.9e-12
    assert 9e-12 < lead[9] < 17e-12


def edited(tmp_path, change):
    path = tmp_path / "step.txt"
    model_runs.write_step_params(path, typed_values(), BAND, CURVE, "typed", "tt")
    path.write_text(change(path.read_text()))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("pfd_reset_s", "# pfd_reset_s"), "has no pfd_reset_s"),
    (lambda text: text.replace("osc_band2_curve_hz_3", "# osc_band2_curve_hz_3"), "has no osc_band2_curve_hz_3"),
    (lambda text: text + "preset_r_ohm 9.3\n", "unknown name preset_r_ohm"),
    (lambda text: text + "osc_band2_curve_v_4 1.1\n", "unknown name osc_band2_curve_v_4"),
    (lambda text: text.replace("osc_band2_", "osc_band3_"), "unknown name osc_band3"),
    (lambda text: text + "lf_c2_f 4e-12\n", "repeats lf_c2_f"),
])
def test_the_model_refuses_a_step_file_without_a_name_or_with_an_unknown_one(tools, tmp_path, change, message):
    path = edited(tmp_path, change)
    with pytest.raises(BenchError, match=message):
        model_runs.run_step(path, tmp_path / "run", early_reference(), BAND, 0, 0.85, 0.85, start=15.2e-9, count=15,
                            curve_points=len(CURVE))


def test_the_model_refuses_a_whole_file_read_as_a_step_file(tools, tmp_path):
    with pytest.raises(BenchError, match="unknown name"):
        model_runs.run_step(CASES / "model_params_typed.txt", tmp_path, early_reference(), BAND, 0, 0.85, 0.85,
                            start=15.2e-9, count=15, curve_points=len(CURVE))


def test_a_step_run_outside_the_curve_raises(tools, tmp_path):
    path = tmp_path / "step.txt"
    model_runs.write_step_params(path, typed_values(), BAND, CURVE, "typed", "tt")
    with pytest.raises(BenchError, match="assertion"):
        model_runs.run_step(path, tmp_path / "run", early_reference(), BAND, 0, 0.70, 0.70, start=15.2e-9, count=15,
                            curve_points=len(CURVE))

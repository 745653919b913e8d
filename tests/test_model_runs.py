import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_runs  # noqa: E402
from common import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

LOCK_LOG = """lock_us = 12.8560
lock_band = 7
lock_icp = 1
lock_vctrl = 0.78169
settled_vctrl = 0.78171
model_assertions = 0
"""

DETECT_LOG = """lock_us = 7.3761
lock_band = 2
lock_icp = 0
lock_vctrl = 0.84760
detect_us +0.030 = 0.0640
lock_us = 6.4880
lock_band = 2
lock_icp = 0
lock_vctrl = 0.84756
detect_us -0.030 = 0.1480
model_assertions = 0
"""

QUIET_LOG = """lock_us = 7.3762
quiet_us = 200.0
quiet_flags = 2
quiet_hits = 5
quiet_lock_drops = 0
model assertion: vctrl 1.2731 V outside the control window in lock at 9000.000 ns
model_assertions = 1
"""


# figures from a log

def test_lock_figures_read_each_value():
    found = model_runs.lock_figures(LOCK_LOG)
    assert found == {"lock_us": pytest.approx(12.856), "band": 7, "step": 1, "vctrl": pytest.approx(0.78169)}


def test_detect_figures_keep_the_sign_of_each_pull():
    assert model_runs.detect_figures(DETECT_LOG) == (pytest.approx(0.064), pytest.approx(0.148))
    swapped = DETECT_LOG.replace("+0.030", "x").replace("-0.030", "+0.030").replace("x", "-0.030")
    assert model_runs.detect_figures(swapped) == (pytest.approx(0.148), pytest.approx(0.064))


def test_quiet_figures_and_assertions():
    assert model_runs.quiet_figures(QUIET_LOG) == {"flags": 2, "hits": 5, "lock_drops": 0}
    assert model_runs.assertion_count(QUIET_LOG) == 1
    assert model_runs.assertion_count(LOCK_LOG) == 0


def test_a_log_without_the_figure_raises():
    with pytest.raises(BenchError):
        model_runs.lock_figures(LOCK_LOG.replace("lock_us = 12.8560\n", ""))
    with pytest.raises(BenchError):
        model_runs.detect_figures(DETECT_LOG.replace("detect_us -0.030 = 0.1480\n", ""))
    with pytest.raises(BenchError):
        model_runs.quiet_figures("model_assertions = 0\n")


def test_a_garbled_or_repeated_figure_raises():
    with pytest.raises(BenchError):
        model_runs.lock_figures(LOCK_LOG.replace("12.8560", "12.8x"))
    with pytest.raises(BenchError):
        model_runs.lock_figures(LOCK_LOG + "lock_us = 3.0\n")
    with pytest.raises(BenchError):
        model_runs.detect_figures(DETECT_LOG + "detect_us +0.030 = 0.0320\n")


def test_a_missed_detection_or_lock_raises():
    with pytest.raises(BenchError, match="no flag"):
        model_runs.detect_figures(DETECT_LOG + "no flag within 20.0 us of the -0.030 pull\n")
    with pytest.raises(BenchError, match="no lock"):
        model_runs.lock_figures("no lock within 100.0 us\nmodel_assertions = 0\n")


def test_an_unfinished_or_fatal_run_raises():
    with pytest.raises(BenchError, match="did not finish"):
        model_runs.check_log("lock_us = 3.0\n", 0, "lock")
    with pytest.raises(BenchError):
        model_runs.check_log("FATAL: pll_params.sv:115: model parameters\nmodel_assertions = 0\n", 0, "lock")
    with pytest.raises(BenchError):
        model_runs.check_log(LOCK_LOG, 1, "lock")
    model_runs.check_log(LOCK_LOG, 0, "lock")


# worst picks

def lock(us):
    return {"lock_us": us, "band": 2, "step": 0, "vctrl": 0.85}


def test_combine_takes_the_worst_lock_and_detection_in_either_order():
    quiets = {31.25e6: {"flags": 0, "hits": 0, "lock_drops": 0}, 62.5e6: {"flags": 0, "hits": 0, "lock_drops": 0}}
    for locks, detects in (
        ({31.25e6: lock(14.0), 62.5e6: lock(7.0)}, {31.25e6: (0.14, 0.10), 62.5e6: (0.06, 0.05)}),
        ({31.25e6: lock(7.0), 62.5e6: lock(14.0)}, {31.25e6: (0.05, 0.06), 62.5e6: (0.10, 0.14)}),
    ):
        found = model_runs.combine(locks, detects, quiets, [0, 0])
        assert found["lock_time_us"] == 14.0
        assert found["mon_detect_us"] == 0.14


def test_combine_sums_flags_and_assertions():
    locks = {62.5e6: lock(7.0)}
    detects = {62.5e6: (0.06, 0.05)}
    for quiets in ({31.25e6: {"flags": 3, "hits": 7, "lock_drops": 0}, 62.5e6: {"flags": 0, "hits": 0, "lock_drops": 1}},
                   {31.25e6: {"flags": 0, "hits": 0, "lock_drops": 1}, 62.5e6: {"flags": 3, "hits": 7, "lock_drops": 0}}):
        found = model_runs.combine(locks, detects, quiets, [0, 2, 1])
        assert found["mon_false_flags"] == 3
        assert found["mon_quiet_lock_drops"] == 1
        assert found["mon_quiet_hits"] == 7
        assert found["model_assertions"] == 3


def test_combine_refuses_a_scenario_without_runs():
    with pytest.raises(BenchError):
        model_runs.combine({}, {62.5e6: (0.06, 0.05)}, {62.5e6: {"flags": 0, "hits": 0, "lock_drops": 0}}, [0])


# the model's own checks of its parameter file

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model's tests")
    return model_runs.compile_bench(tmp_path_factory.mktemp("model"))


@pytest.mark.parametrize("case, message", [
    ("model_params_garbled.txt", "not a name and a number"),
    ("model_params_short.txt", "has no"),
    ("model_params_unknown.txt", "unknown name"),
    ("model_params_repeated.txt", "repeats"),
])
def test_the_model_stops_on_a_bad_parameter_file(image, tmp_path, case, message):
    with pytest.raises(BenchError, match=message):
        model_runs.simulate(image, CASES / case, {"scenario": "lock", "fref": "62.5e6"}, tmp_path / "run.log")


def test_a_missing_parameter_file_raises(image, tmp_path):
    with pytest.raises(BenchError, match="missing"):
        model_runs.simulate(image, CASES / "model_params_none.txt", {"scenario": "lock"}, tmp_path / "run.log")


def test_the_model_itself_stops_without_its_file(image, tmp_path):
    done = model_runs.subprocess.run(["vvp", "-n", str(image), f"+params={tmp_path / 'none.txt'}"],
                                     capture_output=True, text=True)
    assert done.returncode != 0
    assert "cannot open" in done.stdout + done.stderr


# step runs

def test_step_phases_pair_each_reference_with_the_nearest_feedback_edge():
    log = ("ref_edge_s = 1.600000e-08\nfb_edge_s = 1.612000e-08\nref_edge_s = 3.200000e-08\n"
           "fb_edge_s = 3.195000e-08\nmodel_assertions = 0\n")
    phases = model_runs.step_phases(log)
    assert phases == [pytest.approx(120e-12), pytest.approx(-50e-12)]


def test_step_phases_without_edges_raise():
    with pytest.raises(BenchError):
        model_runs.step_phases("ref_edge_s = 1.6e-08\nmodel_assertions = 0\n")


# the filter's closed form against a fine integration

def integrate(v, w, current, g, target, span, r1=11e3, c1=80e-12, c2=4e-12, steps=20000):
    h = span / steps

    def slope(v, w):
        return (current + g * (target - v) - (v - w) / r1) / c2, (v - w) / (r1 * c1)

    for _ in range(steps):
        k1 = slope(v, w)
        k2 = slope(v + h / 2 * k1[0], w + h / 2 * k1[1])
        k3 = slope(v + h / 2 * k2[0], w + h / 2 * k2[1])
        k4 = slope(v + h * k3[0], w + h * k3[1])
        v += h / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        w += h / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
    return v, w


def test_the_filter_matches_a_fine_integration(tmp_path):
    image = model_runs.compile_bench(tmp_path, CASES / "model_filter_tb.sv", control=False)
    done = model_runs.subprocess.run(["vvp", "-n", str(image), f"+params={CASES / 'model_params_typed.txt'}"],
                                     capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {line.split()[0]: (float(line.split()[1]), float(line.split()[2]))
             for line in done.stdout.split("\n") if line.split()[:1] and line.split()[0] in ("pulse", "rest", "preset")}
    state = integrate(0.5, 0.5, 40e-6, 0.0, 0.0, 1e-9)
    assert found["pulse"] == (pytest.approx(state[0], abs=1e-7), pytest.approx(state[1], abs=1e-7))
    state = integrate(*state, 0.0, 0.0, 0.0, 20e-9)
    assert found["rest"] == (pytest.approx(state[0], abs=1e-7), pytest.approx(state[1], abs=1e-7))
    state = integrate(*state, 0.0, 1 / 3000, 1.25, 200e-9)
    assert found["preset"] == (pytest.approx(state[0], abs=1e-6), pytest.approx(state[1], abs=1e-6))

    # 1 mA for 20 ns would take vctrl far past the supply, where the pump's current stops
    model_runs.check_log(done.stdout, done.returncode, "filter")
    overdrive = [line.split() for line in done.stdout.split("\n") if line.startswith("overdrive")]
    assert len(overdrive) == 1
    assert float(overdrive[0][1]) == pytest.approx(1.8, abs=1e-6)
    assert model_runs.assertion_count(done.stdout) == 0


# the monitor's window, with late/early 350/408 ps at 62.5 MHz and 800/902 ps at 31.25 MHz typed in

def monitor_output(tmp_path, oscillator_ps, offsets, extra=()):
    image = model_runs.compile_bench(tmp_path, CASES / "model_monitor_tb.sv", control=False)
    command = ["vvp", "-n", str(image), f"+params={CASES / 'model_params_typed.txt'}",
               f"+oscillator_ps={oscillator_ps}"] + [f"+offset{index}={value}" for index, value in enumerate(offsets)]
    done = model_runs.subprocess.run(command + list(extra), capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return [line.split() for line in done.stdout.split("\n") if line.strip()]


def monitor_run(tmp_path, oscillator_ps, offsets):
    cycles = [fields for fields in monitor_output(tmp_path, oscillator_ps, offsets) if fields[0] == "cycle"]
    assert len(cycles) == len(offsets)
    return [int(fields[5]) for fields in cycles], [int(fields[7]) for fields in cycles]


def captures(lines):
    """mon_hit as the falling-edge capture saw it, by cycle."""
    found = {int(fields[1]): int(fields[3]) for fields in lines if fields[0] == "capture"}
    return [found[cycle] for cycle in sorted(found)]


@pytest.mark.parametrize("oscillator_ps, late, early", [(1000, 350, 408), (2000, 800, 902), (1562.5, 603.1, 685.9)])
def test_the_monitor_keeps_the_locked_word_inside_the_measured_window(tmp_path, oscillator_ps, late, early):
    offsets = [0, late - 8, late + 8, 0, -early + 8, -early - 8, 0]
    words, hits = monitor_run(tmp_path, oscillator_ps, offsets)
    assert words[:2] == [0, 0] and words[3:5] == [0, 0] and words[6] == 0
    assert words[2] != 0 and words[5] != 0
    assert hits == [0, 0, 1, 1, 0, 1, 1]


def test_the_monitor_reads_the_next_count_a_period_late(tmp_path):
    words, hits = monitor_run(tmp_path, 1000, [0, 700, 700, 1000 - 408 - 1300])
    assert words == [0, 1, 1, 0b1000]
    assert hits == [0, 1, 0, 1]


# a hit at each window edge crossed, and one as the reference comes back to the locked word
WINDOW_OFFSETS = [0, 342, 358, 0, -400, -416, 0]
WINDOW_HITS = [0, 0, 1, 1, 0, 1, 1]


@pytest.mark.parametrize("capture_ps", [0, 600, 6500])
def test_a_late_capture_still_sees_the_held_hit(tmp_path, capture_ps):
    lines = monitor_output(tmp_path, 1000, WINDOW_OFFSETS, [f"+capture_ps={capture_ps}"])
    assert captures(lines) == WINDOW_HITS


def test_gating_drops_the_held_hit_at_once(tmp_path):
    lines = monitor_output(tmp_path, 1000, WINDOW_OFFSETS, ["+capture_ps=3000", "+gate_cycle=2"])
    assert ["held", "2", "hit", "1"] in lines
    assert ["gated", "2", "hit", "0"] in lines
    # the capture of cycle 2 comes after the gate, and the monitor stays stopped after it
    assert captures(lines) == [0, 0, 0, 0, 0, 0, 0]
    hits = [int(fields[7]) for fields in lines if fields[0] == "cycle"]
    assert hits == [0, 0, 1, 0, 0, 0, 0]


def test_the_model_locks_at_62_5_mhz_on_the_tt_file(image, tmp_path):
    text = model_runs.simulate(image, CASES / "model_params_tt.txt", {"scenario": "lock", "fref": "62.5e6"},
                               tmp_path / "lock.log")
    found = model_runs.lock_figures(text)
    assert 1.0 < found["lock_us"] < 40.0
    assert 0.45 < found["vctrl"] < 1.25
    assert model_runs.assertion_count(text) == 0


def test_a_step_run_follows_an_early_reference_with_a_late_feedback(tmp_path):
    period = 16e-9
    edges = [(cycle + 1) * period - (100e-12 if cycle >= 10 else 0.0) for cycle in range(24)]
    phases = model_runs.run_step(CASES / "model_params_typed.txt", tmp_path, edges, band=2, step=0,
                                 vctrl=0.8476, c1=0.8476, start=15.2e-9, count=15)
    assert len(phases) == len(edges)
    # the feedback edge jumps late by the step against the trend of the cycles before, then recovers
    jump = (phases[10] - phases[9]) - (phases[9] - phases[8])
    assert 80e-12 < jump < 105e-12
    assert phases[23] < phases[12]


# the lock trace

TRACE = """time_ps vctrl_v band rst_n preset lock mon_en
8106 0.000000 8 0 0 0 0
24106 0.850000 8 1 1 0 0
40106 0.830000 4 1 0 1 1
"""


def test_the_trace_reads_each_edge_in_seconds(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(TRACE)
    trace = model_runs.read_trace(path)
    assert trace["time_s"] == pytest.approx([8.106e-9, 24.106e-9, 40.106e-9])
    assert trace["vctrl_v"] == pytest.approx([0.0, 0.85, 0.83])
    assert trace["band"] == [8, 8, 4]
    assert (trace["rst_n"], trace["preset"], trace["lock"], trace["mon_en"]) == ([0, 1, 1], [0, 1, 0], [0, 0, 1], [0, 0, 1])


@pytest.mark.parametrize("change", [
    lambda text: text.replace("time_ps vctrl_v", "time_ps vctrl"),
    lambda text: text.replace("40106 0.830000 4", "40106 0.830000 x"),
    lambda text: text.replace("40106 0.830000 4 1 0 1 1", "40106 0.830000 4 1 0 1"),
    lambda text: text.replace("40106 0.830000 4", "40106 0.830000 16"),
    lambda text: text.replace("4 1 0 1 1", "4 1 0 2 1"),
    lambda text: text.replace("40106", "20000"),
    lambda text: text.split("24106")[0],
])
def test_a_garbled_or_short_trace_raises(tmp_path, change):
    path = tmp_path / "trace.txt"
    path.write_text(change(TRACE))
    with pytest.raises(BenchError):
        model_runs.read_trace(path)


def test_a_missing_trace_raises(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        model_runs.read_trace(tmp_path / "none.txt")


def test_the_traced_lock_is_the_untraced_one(image, tmp_path):
    plain = model_runs.lock_figures(model_runs.simulate(image, CASES / "model_params_tt.txt",
                                                        {"scenario": "lock", "fref": "62500000"}, tmp_path / "lock.log"))
    found, trace = model_runs.run_lock_trace(CASES / "model_params_tt.txt", tmp_path / "traced", 62.5e6)
    assert found == plain

    # the trace samples at reference edges, so the release and the lock each read up to a period late
    release = trace["time_s"][trace["rst_n"].index(1)]
    rise = trace["time_s"][trace["lock"].index(1)]
    assert abs(rise - release - found["lock_us"] * 1e-6) < 1 / 62.5e6
    assert trace["band"][-1] == found["band"]
    assert trace["vctrl_v"][-1] == pytest.approx(found["vctrl"], abs=2e-3)

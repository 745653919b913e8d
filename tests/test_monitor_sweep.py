import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_runs  # noqa: E402
import monitor_sweep  # noqa: E402
from common import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

ERROR_LOG = """ctrl_monitor_enable = 0
lock_us = 6.4801
lock_band = 1
lock_icp = 0
lock_vctrl = 0.82746
error_kind = stepped
error_size = -0.0150
observe_us = 20.0
error_flag_us = 0.0640
error_lol_us = none
error_lock_drop_us = 3.2000
error_hits = 6
mon_en_rises = 0
model_assertions = 0
"""


# figures from a log

def test_error_figures_read_each_time_and_none():
    found = monitor_sweep.error_figures(ERROR_LOG, "stepped", -0.015)
    assert found == {"observe_us": 20.0, "flag_us": pytest.approx(0.064), "lol_us": None,
                     "lock_drop_us": pytest.approx(3.2), "hits": 6, "assertions": 0}


def test_error_figures_refuse_the_wrong_kind_or_sign():
    with pytest.raises(BenchError, match="kinds"):
        monitor_sweep.error_figures(ERROR_LOG, "persistent", -0.015)
    with pytest.raises(BenchError, match="error of"):
        monitor_sweep.error_figures(ERROR_LOG, "stepped", 0.015)
    with pytest.raises(BenchError, match="error of"):
        monitor_sweep.error_figures(ERROR_LOG, "stepped", -0.03)


@pytest.mark.parametrize("old, new", [
    ("error_flag_us = 0.0640\n", ""),
    ("error_flag_us = 0.0640", "error_flag_us = 0.06x"),
    ("error_flag_us = 0.0640", "error_flag_us = -0.0640"),
    ("error_flag_us = 0.0640", "error_flag_us = nan"),
    ("error_lol_us = none", "error_lol_us = never"),
    ("error_lol_us = none", "error_lol_us = 25.0000"),
    ("error_lock_drop_us = 3.2000\n", "error_lock_drop_us = 3.2000\nerror_lock_drop_us = 4.0000\n"),
    ("error_hits = 6\n", ""),
    ("observe_us = 20.0\n", ""),
])
def test_a_missing_garbled_or_repeated_line_raises(old, new):
    with pytest.raises(BenchError):
        monitor_sweep.error_figures(ERROR_LOG.replace(old, new), "stepped", -0.015)


def test_a_run_that_stopped_before_the_error_raises():
    for line in ("not locked and quiet with the monitor gated before the error", "no lock within 100.0 us",
                 "unknown error kind steady"):
        with pytest.raises(BenchError, match=line.split()[0]):
            monitor_sweep.error_figures(line + "\nmodel_assertions = 0\n", "stepped", -0.015)


def test_a_gated_run_must_show_the_monitor_off():
    monitor_sweep.check_gated(ERROR_LOG)
    for old, new in (("ctrl_monitor_enable = 0\n", ""), ("ctrl_monitor_enable = 0", "ctrl_monitor_enable = 1"),
                     ("mon_en_rises = 0", "mon_en_rises = 1"), ("mon_en_rises = 0\n", "")):
        with pytest.raises(BenchError):
            monitor_sweep.check_gated(ERROR_LOG.replace(old, new))
    with pytest.raises(BenchError):
        monitor_sweep.check_gated(ERROR_LOG + "ctrl_monitor_enable = 1\n")


# worst picks

def test_worst_time_takes_the_latest_in_either_order_and_never_above_all():
    assert monitor_sweep.worst_time([0.144, 0.048]) == 0.144
    assert monitor_sweep.worst_time([0.048, 0.144]) == 0.144
    assert monitor_sweep.worst_time([None, 0.144]) is None
    assert monitor_sweep.worst_time([0.144, None]) is None
    with pytest.raises(BenchError):
        monitor_sweep.worst_time([])


def both_ways_figures(slow, fast):
    """Figures of the gated part with a lock time of slow at 31.25 MHz and fast elsewhere, a running
    detection of 0.144 us at 31.25 MHz and 0.048 us at 62.5 MHz, and a gated lol only at 62.5 MHz."""
    found = {}
    for mode in monitor_sweep.MODES:
        for fref in model_runs.LOCK_REFERENCES:
            found[mode, "lock", fref, ""] = {"lock_us": slow if fref == 31.25e6 else fast, "assertions": 0}
        for fref in monitor_sweep.REFERENCES:
            for sign in monitor_sweep.SIGNS:
                flag = (0.144 if fref == 31.25e6 else 0.048) if mode == "running" else None
                lol = 2.944 if mode == "gated" and fref == 62.5e6 else None
                found[mode, "detect", fref, sign] = {"flag_us": flag, "lol_us": lol, "assertions": 0}
                held = {"+": 13.45, "-": 3.72}[sign] if fref == 31.25e6 else 6.6
                found[mode, "held", fref, sign] = {"flag_us": flag, "lol_us": held if mode == "gated" else None,
                                                   "assertions": 0}
            found[mode, "quiet", fref, ""] = {"flags": 0, "hits": 0, "lol_rises": 0, "lock_drops": 0, "assertions": 0}
    return found


def test_the_gated_table_takes_the_worst_lock_and_detection():
    for slow, fast in ((12.872, 6.480), (6.480, 12.872)):
        lines = monitor_sweep.gated_table(both_ways_figures(slow, fast), 20.0)
        worst = next(line for line in lines if line.startswith("Reset to lock, worst"))
        assert worst.split()[-4:] == ["12.872", "us", "12.872", "us"]
    lines = monitor_sweep.gated_table(both_ways_figures(12.872, 6.480), 20.0)
    assert next(line for line in lines if line.startswith("mon_flag after 3 %, worst")).split()[-3:] == ["0.144", "us", "never"]
    assert next(line for line in lines if line.startswith("lol after 3 %, worst")).split()[-2:] == ["never", "never"]
    # the latest of the held 1 % errors, whichever sign it comes from, and never where one has none
    assert next(line for line in lines if line.startswith("lol after 1 %, worst")).split()[-3:] == ["never", "13.450", "us"]
    found = both_ways_figures(12.872, 6.480)
    found["gated", "held", 31.25e6, "+"]["lol_us"], found["gated", "held", 31.25e6, "-"]["lol_us"] = 3.72, 13.45
    lines = monitor_sweep.gated_table(found, 20.0)
    assert next(line for line in lines if line.startswith("lol after 1 %, worst")).split()[-2:] == ["13.450", "us"]
    assert next(line for line in lines if line.startswith("lol after -1.0 %, 31.25 MHz")).split()[-2:] == ["13.450", "us"]


def test_missed_lists_only_the_cases_without_a_flag():
    results = {("stepped", 31.25e6, "+", 0.005): {"flag_us": None},
               ("stepped", 31.25e6, "-", 0.005): {"flag_us": 0.592},
               ("persistent", 62.5e6, "+", 0.005): {"flag_us": None}}
    assert monitor_sweep.missed(results) == [("stepped", 31.25e6, "+", 0.005), ("persistent", 62.5e6, "+", 0.005)]


def test_the_sweep_covers_every_size_sign_kind_and_reference():
    cases = monitor_sweep.cases()
    assert len(cases) == len(set(cases)) == 80
    assert sorted({case[3] for case in cases}) == pytest.approx([0.005 * step for step in range(1, 11)])
    assert monitor_sweep.signed("-", 0.005) == -0.005
    assert monitor_sweep.signed("+", 0.005) == 0.005


# parameter file

def test_the_parameter_file_names_its_corner(tmp_path):
    run, corner = monitor_sweep.params_header((CASES / "model_params_tt.txt").read_text())
    assert corner == "tt_027C_1v80"
    assert run.startswith("bench blocks in ")
    with pytest.raises(BenchError, match="corner"):
        monitor_sweep.params_header("# bench blocks\ncorner_vdd 1.8\n")


def test_a_run_folder_must_hold_exactly_one_parameter_file(tmp_path):
    with pytest.raises(BenchError):
        monitor_sweep.find_params(tmp_path)
    with pytest.raises(BenchError):
        monitor_sweep.find_params(tmp_path / "nothing")
    (tmp_path / "a").mkdir()
    shutil.copy(CASES / "model_params_tt.txt", tmp_path / "a" / "model_params.txt")
    assert monitor_sweep.find_params(tmp_path) == (tmp_path / "a" / "model_params.txt").resolve()
    (tmp_path / "b").mkdir()
    shutil.copy(CASES / "model_params_tt.txt", tmp_path / "b" / "model_params.txt")
    with pytest.raises(BenchError):
        monitor_sweep.find_params(tmp_path)


# one short run each way in Icarus

def test_a_held_error_flags_with_the_monitor_running_and_not_gated(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model's tests")
    image = model_runs.compile_bench(tmp_path)
    found = {}
    for monitor in (1, 0):
        plusargs = {"scenario": "error", "fref": "62.5e6", "error": "0.0300", "kind": "persistent", "observe_us": "2",
                    "monitor": monitor}
        text = model_runs.simulate(image, CASES / "model_params_tt.txt", plusargs, tmp_path / f"{monitor}.log")
        found[monitor] = monitor_sweep.error_figures(text, "persistent", 0.03)
        if monitor == 0:
            monitor_sweep.check_gated(text)
    assert 0 < found[1]["flag_us"] < 2
    assert found[1]["hits"] > 0
    assert found[0]["flag_us"] is None
    assert found[0]["hits"] == 0

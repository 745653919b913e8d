import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from common import BenchError  # noqa: E402
from crossings import (check_temperature, grid, header_at, judge, needed_vctrl, read_figures,  # noqa: E402
                       run_result, runs, search_band, summary, window_miss_pct)
from measure import MeasureError  # noqa: E402

HEADER = "* tt_027C_1v80\n.option seed=1 method=trap\n.temp 27\n.param vdd=1.8\n"


def band(low, middle, high):
    return {0.45: low, 0.85: middle, 1.25: high}


# Temperature of a run

def test_header_takes_the_new_temperature():
    text = header_at(HEADER, -40)
    assert ".temp -40" in text.split("\n")
    assert ".temp 27" not in text
    assert ".param vdd=1.8" in text


@pytest.mark.parametrize("text", ["* no temperature\n", HEADER + ".temp 125\n"])
def test_header_needs_exactly_one_temperature(text):
    with pytest.raises(BenchError):
        header_at(text, -40)


def test_temperature_of_the_log():
    check_temperature("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n", -40, "bands_cold")
    with pytest.raises(BenchError, match="125"):
        check_temperature("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n", -40, "bands_cold")
    with pytest.raises(BenchError, match="no analysis"):
        check_temperature("ngspice stopped\n", -40, "bands_cold")
    mixed = "Doing analysis at TEMP = -40.000000\nDoing analysis at TEMP = 27.000000\n"
    with pytest.raises(BenchError):
        check_temperature(mixed, -40, "bands_cold")


# Band search

TABLE = {0: band(900e6, 1100e6, 1400e6), 1: band(700e6, 850e6, 1050e6), 2: band(550e6, 660e6, 800e6)}


def test_search_keeps_the_nearest_band_at_vmid():
    assert search_band(TABLE, 860e6) == (1, 0.85, True)
    assert search_band(TABLE, 1090e6) == (0, 0.85, True)
    # the same table in the other order
    reordered = dict(reversed(list(TABLE.items())))
    assert search_band(reordered, 860e6) == (1, 0.85, True)
    assert search_band(reordered, 680e6) == (2, 0.85, True)


def test_search_recounts_at_the_window_end_on_the_target_side():
    # 950 MHz is 11.8 % above code 1 at vmid and nearer it than code 0
    assert search_band(TABLE, 950e6) == (1, 1.25, True)
    # 620 MHz is below code 2 at vmid by more than one count in 32
    assert search_band(TABLE, 620e6) == (2, 0.45, True)
    # one count in 32 is the limit: 3 % off stays at vmid, 4 % off moves
    assert search_band(TABLE, 850e6 / 1.03)[1] == 0.85
    assert search_band(TABLE, 850e6 / 1.04)[1] == 0.45


def test_search_reports_a_band_out_of_reach():
    assert search_band(TABLE, 500e6) == (2, 0.45, False)
    assert search_band(TABLE, 1500e6) == (0, 1.25, False)


@pytest.mark.parametrize("table", [{}, {0: {0.45: 1e9, 0.85: 1.2e9}}, {0: band(1e9, 0.0, 1.4e9)}, {0: band(1e9, "fast", 1.4e9)}])
def test_search_refuses_a_bad_table(table):
    with pytest.raises(MeasureError):
        search_band(table, 1e9)


# Control voltage and miss

LINE = [(volts, 1e9 * (0.5 + volts)) for volts in (0.0, 0.45, 0.85, 1.25, 1.8)]


def test_needed_vctrl_on_a_line():
    assert needed_vctrl(LINE, 1.35e9) == pytest.approx(0.85)
    assert needed_vctrl(LINE, 1.0e9) == pytest.approx(0.5)
    assert needed_vctrl(list(reversed(LINE)), 1.0e9) == pytest.approx(0.5)
    falling = [(volts, 2e9 - f) for volts, f in LINE]
    assert needed_vctrl(falling, 1.0e9) == pytest.approx(0.5)


def test_needed_vctrl_outside_the_curve():
    assert needed_vctrl(LINE, 0.4e9) is None
    assert needed_vctrl(LINE, 2.4e9) is None


@pytest.mark.parametrize("curve", [[], [(0.45, 1e9)], [(0.45, 1e9), (0.45, 1.1e9)], [(0.45, "x"), (0.85, 1e9)],
                                   [(0.45, float("nan")), (0.85, 1e9)], None])
def test_needed_vctrl_refuses_a_bad_curve(curve):
    with pytest.raises(MeasureError):
        needed_vctrl(curve, 1e9)


def test_needed_vctrl_refuses_two_crossings():
    with pytest.raises(MeasureError, match="2 times"):
        needed_vctrl([(0.45, 0.9e9), (0.85, 1.1e9), (1.25, 0.9e9)], 1e9)


def test_window_miss():
    curve = [(0.0, 540e6), (0.45, 550e6), (0.85, 650e6), (1.25, 800e6), (1.8, 900e6)]
    assert window_miss_pct(curve, 500e6) == pytest.approx(10.0)
    assert window_miss_pct(curve, 1000e6) == pytest.approx(-20.0)
    assert window_miss_pct(curve, 700e6) == 0.0
    with pytest.raises(MeasureError):
        window_miss_pct([(0.0, 540e6), (0.85, 650e6)], 700e6)


def test_grid_holds_the_window_and_the_supply():
    points = grid(1.71)
    assert points[0] == 0.0 and points[-1] == 1.71
    assert 0.45 in points and 0.85 in points and 1.25 in points
    assert points == sorted(set(points))


# Summary of make crossings

def test_read_figures():
    text = "info: oscillator took 10 s of CPU\nspe_ps = 42.5\nbench_cpu_s = 100\n"
    assert read_figures(text) == {"spe_ps": 42.5, "bench_cpu_s": 100.0}


@pytest.mark.parametrize("text", ["spe_ps = fast\n", "spe_ps = nan\n", "spe_ps = 1\nspe_ps = 2\n"])
def test_read_figures_refuses_garbled_lines(text):
    with pytest.raises(MeasureError):
        read_figures(text)


def test_judge():
    assert judge(500, "max", 500) and not judge(501, "max", 500)
    assert judge(8, "min", 8) and not judge(7.9, "min", 8)
    assert judge(0.1, "above", 0) and not judge(0, "above", 0)
    assert judge(16.05, "equal", 16) and not judge(16.5, "equal", 16) and not judge(8, "equal", 16)
    assert judge(-299, "magnitude", 300) and not judge(-301, "magnitude", 300)
    with pytest.raises(ValueError):
        judge(1, "least", 0)


BLOCKS_FIGURES = {"f_low_mhz": 300, "f_high_mhz": 1500, "overlap_min_pct": 12, "div_ratio_at_top": 16.0,
                  "div_headroom_pct": 40, "vco_floor_mhz": 250, "cp_dump_mv": 6, "mon_margin_early_ps_62": 400,
                  "mon_margin_late_ps_62": 350, "mon_margin_early_ps_31": 900, "mon_margin_late_ps_31": 800,
                  "bw_min_mhz": 1.1, "bw_max_mhz": 1.9, "pm_min_deg": 57, "lock_time_us": 13, "mon_detect_us": 0.144,
                  "mon_false_flags": 0, "model_assertions": 0, "bench_cpu_s": 900}


def write_run(folder, name, text):
    log = folder / name / "spec" / "pfdcp" / "corner" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_run_result(tmp_path):
    write_run(tmp_path, "good", "spe_ps = 20\nbench_cpu_s = 5\n")
    write_run(tmp_path, "broken", "error: ngspice failed in dump\n")
    write_run(tmp_path, "cut", "spe_ps = 20\n")
    assert run_result(tmp_path, "good") == ({"spe_ps": 20.0, "bench_cpu_s": 5.0}, "")
    assert run_result(tmp_path, "broken")[1].startswith("error:")
    assert run_result(tmp_path, "cut")[1] == "the bench did not finish"
    (tmp_path / "missing.log").write_text("SIGNOFF ERROR: no such corner\n")
    assert run_result(tmp_path, "missing") == ({}, "no bench log (SIGNOFF ERROR: no such corner)")


def test_summary_fails_on_a_missed_or_missing_run(tmp_path):
    names = [name for name, _ in runs(["pfdcp"])]
    for name in names:
        write_run(tmp_path, name, "spe_ps = 20\nbench_cpu_s = 5\n")
    text, failed = summary(tmp_path, ["pfdcp"])
    assert not failed and "FAIL" not in text
    (tmp_path / names[1] / "spec" / "pfdcp" / "corner" / "command.log").write_text("spe_ps = 151\nbench_cpu_s = 5\n")
    text, failed = summary(tmp_path, ["pfdcp"])
    assert failed and "151 FAIL" in text
    (tmp_path / names[1] / "spec" / "pfdcp" / "corner" / "command.log").unlink()
    text, failed = summary(tmp_path, ["pfdcp"])
    assert failed and "FAIL (run)" in text


def test_summary_of_blocks_needs_every_figure_but_the_drift(tmp_path):
    figures = dict(BLOCKS_FIGURES)
    text = "".join(f"{name} = {value}\n" for name, value in figures.items())
    for name, _ in runs(["blocks"]):
        write_run(tmp_path, name, text)
    assert not summary(tmp_path, ["blocks"])[1]
    name = runs(["blocks"])[0][0]
    (tmp_path / name / "spec" / "pfdcp" / "corner" / "command.log").write_text(text.replace("cp_dump_mv = 6\n", ""))
    text, failed = summary(tmp_path, ["blocks"])
    assert failed and "FAIL (not printed)" in text



def test_drift_runs_once_for_each_end_of_the_window():
    drift = runs(["drift"])
    assert [name for name, _ in drift[:2]] == ["drift_ss_cold_0.45", "drift_ss_cold_1.25"]
    assert drift[0][1].endswith("--at window_end=0.45 --samples 0")
    assert len(drift) == 2 * len(runs(["pfdcp"]))


def test_summary_fails_on_a_false_monitor_flag(tmp_path):
    figures = dict(BLOCKS_FIGURES, mon_false_flags=1)
    for name, _ in runs(["blocks"]):
        write_run(tmp_path, name, "".join(f"{key} = {value}\n" for key, value in figures.items()))
    text, failed = summary(tmp_path, ["blocks"])
    assert failed and "1 FAIL" in text

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402
from logic import CaseResult, LogicBenchError, parse_case, parse_x_outputs, reach, scaled, summarise  # noqa: E402

LOCK_LOG = """\
PASS lock_62m5: some band holds 1000.00 MHz inside the window
PASS lock_62m5: lock 6.49 us after reset release, limit 40 us
INFO lock_62m5: band 2, pump step 0, vctrl 0.847 V
FAIL lock_62m5: mon_flag never rises
PASS lock_62m5: cal_fail stays low
DONE lock_62m5 checks=4 failed=1
- Verilator: $finish at 17us; walltime 0.175 s; speed 102.214 us/s
"""


# case logs

def test_a_known_log_gives_its_checks():
    result = parse_case("lock_62m5", LOCK_LOG)
    assert len(result.passed) == 3
    assert result.missed == ["mon_flag never rises"]
    assert result.assertions == []


def test_failures_count_every_miss_and_unexpected_assertions():
    clean = parse_case("lock_62m5", LOCK_LOG.replace("FAIL", "PASS").replace("failed=1", "failed=0"))
    window = "model assertion: vctrl 1.31 V outside the control window in lock at 20.0 ns\n"
    supply = "model assertion: vctrl -0.01 V outside 0 to 1.800 V at 30.0 ns\n"
    asserted = parse_case("lock_62m5", window + LOCK_LOG)
    assert asserted.assertions == ["vctrl 1.31 V outside the control window in lock at 20.0 ns"]
    # the window assertion is expected while a dead div_clk is noticed, the supply one never
    stopped = parse_case("div_dead_62m5", window + supply + supply + "PASS div_dead_62m5: lol rises\n"
                         "DONE div_dead_62m5 checks=1 failed=0\n")
    # the watchdog drops lock at once, so a stopped reference may not leave the window in lock
    ref_stop = parse_case("ref_stop_62m5", window + "PASS ref_stop_62m5: lol rises\nDONE ref_stop_62m5 checks=1 failed=0\n")
    failures, misses = summarise([clean, asserted, stopped, ref_stop, CaseResult("reg_read", missed=["COUNT 40 in lock"])])
    assert failures == 5
    assert misses == ["lock_62m5: mon_flag never rises",
                      "lock_62m5: 1 model assertions, the first: vctrl 1.31 V outside the control window in lock at 20.0 ns",
                      "div_dead_62m5: 2 model assertions, the first: vctrl -0.01 V outside 0 to 1.800 V at 30.0 ns",
                      "ref_stop_62m5: 1 model assertions, the first: vctrl 1.31 V outside the control window in lock at 20.0 ns",
                      "reg_read: COUNT 40 in lock"]


def test_a_log_without_its_done_line_raises():
    with pytest.raises(LogicBenchError, match="did not finish"):
        parse_case("lock_62m5", LOCK_LOG.replace("DONE lock_62m5 checks=4 failed=1\n", ""))


def test_a_log_with_counts_that_disagree_raises():
    with pytest.raises(LogicBenchError, match="disagree"):
        parse_case("lock_62m5", LOCK_LOG.replace("checks=4", "checks=5"))


def test_garbled_lines_and_other_cases_raise():
    with pytest.raises(LogicBenchError, match="garbled"):
        parse_case("lock_62m5", "PASS lock_62m5 lock\n" + LOCK_LOG)
    with pytest.raises(LogicBenchError, match="another case"):
        parse_case("lock_45m", LOCK_LOG.replace("DONE lock_62m5", "DONE lock_45m"))
    with pytest.raises(LogicBenchError):
        parse_case("lock_62m5", "%Error: model/pll_vco.sv:40: $fatal\n" + LOCK_LOG)


def test_an_empty_log_raises():
    with pytest.raises(LogicBenchError):
        parse_case("lock_62m5", "")


# reset test

def test_the_reset_count_is_read_once():
    assert parse_x_outputs("x_outputs = 0\n") == 0
    assert parse_x_outputs("checked 58 bits\nx_outputs = 3\n") == 3
    with pytest.raises(LogicBenchError):
        parse_x_outputs("checked 58 bits\n")
    with pytest.raises(LogicBenchError):
        parse_x_outputs("x_outputs = 0\nx_outputs = 0\n")


# cases from the tuning curves

def test_reach_takes_the_bands_that_hold_the_target():
    values = {f"osc_band{band}_hz_{point}": (1000e6 - 50e6 * band) * (1 + 0.2 * point)
              for band in range(16) for point in range(3)}
    # band 0 spans 1000 to 1400 MHz, band 4 800 to 1120 MHz, band 5 750 to 1050 MHz
    assert reach(values, 1080e6) == 0b11111
    assert reach(values, 1400e6) == 0b1
    assert reach(values, 1401e6) == 0


def test_a_scaled_bank_moves_the_tuning_points_floor_and_top_alone():
    values = {"osc_band3_hz_1": 500e6, "osc_floor_hz": 200e6, "osc_top_hz": 2e9, "osc_volts_1": 0.85, "lf_c1_f": 80e-12}
    assert scaled(values, 0.5) == {"osc_band3_hz_1": 250e6, "osc_floor_hz": 100e6, "osc_top_hz": 1e9,
                                   "osc_volts_1": 0.85, "lf_c1_f": 80e-12}


def test_the_taps_move_alone():
    values = {"preset_low_v": 0.476, "preset_high_v": 1.327, "preset_mid_v": 0.851, "window_high": 1.25}
    assert logic.with_taps(values, 0.43, 1.27) == {"preset_low_v": 0.43, "preset_high_v": 1.27, "preset_mid_v": 0.851,
                                                   "window_high": 1.25}
    assert values["preset_high_v"] == 1.327


def vmid_bank(frequencies):
    return {f"osc_band{band}_hz_1": hz for band, hz in enumerate(frequencies)}


def test_the_lock_timeout_reference_puts_the_band_two_percent_fast():
    # 16 x 1.02 x 40 MHz and 16 x 1.02 x 50 MHz at vmid, the rest out of range
    near, far = 16 * 1.02 * 40e6, 16 * 1.02 * 50e6
    for order in ((near, far), (far, near)):
        bank = vmid_bank(list(order) + [5e9] * 14)
        assert logic.no_lock_reference(bank) == pytest.approx(40e6)
    with pytest.raises(LogicBenchError, match="no band"):
        logic.no_lock_reference(vmid_bank([5e9] * 16))


def test_a_held_error_that_a_band_could_lock_on_raises():
    # band 1 reads 1.2 % slow at vmid, so +1 % leaves it 0.2 % slow and within the long window's reach
    bank = vmid_bank([5e9, 16 * 62.5e6 / 1.012] + [5e9] * 14)
    with pytest.raises(LogicBenchError, match="could lock"):
        logic.check_never_locks(bank, 62.5e6, 0.01)
    # 0.3 % fast at vmid, 1.3 % with the error
    logic.check_never_locks(vmid_bank([5e9, 16 * 62.5e6 * 1.003] + [5e9] * 14), 62.5e6, 0.01)


def test_the_lowest_band_of_a_mask():
    assert logic.lowest_band(0b0110) == 1
    assert logic.lowest_band(0b1000_0000_0000_0000) == 15
    with pytest.raises(LogicBenchError):
        logic.lowest_band(0)


def test_every_case_is_named_once_and_the_steps_cover_each_pair_and_point():
    from model import params as model_params
    values = model_params.read(logic.PARAMS)
    listed = logic.cases(values)
    names = [name for name, _, _ in listed]
    assert len(names) == len(set(names))
    # a stopped reference in lock at both ends of the range, for three lengths of the stop
    stops = {(a["fref"], a.get("stop_us", 5.0)) for name, a, _ in listed if a["scenario"] == "ref_stop"}
    assert stops == {(fref, stop) for fref in (31.25e6, 62.5e6) for stop in (0.5, 2.0, 5.0)}
    never = [a for name, a, _ in listed if a["scenario"] == "never_lock"]
    assert len(never) == 3 and all(a["auto"] == 1 and a["quiet_us"] >= 300 for a in never)
    steps = [arguments for name, arguments, _ in listed if arguments["scenario"] == "ref_step"]
    assert len(steps) == 6 * 5 * 2
    assert {(a["fref"], a["fref_step"]) for a in steps} == {(a, b) for a in logic.REFERENCES.values()
                                                          for b in logic.REFERENCES.values() if a != b}
    # the cases beyond the bank run with the taps outside the window by the bias block's tolerance
    beyond = {name: bank for name, arguments, bank in listed if name.startswith("beyond_")}
    assert len(beyond) == 6
    for bank in beyond.values():
        assert bank["preset_high_v"] == pytest.approx(values["window_high"] + logic.TAP_TOLERANCE)
        assert bank["preset_low_v"] == pytest.approx(values["window_low"] - logic.TAP_TOLERANCE)


# build

def test_a_build_error_raises(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module logic_tb; initial begin $display(\"x\") end endmodule\n")
    monkeypatch.setattr(logic, "sources", lambda: [broken])
    with pytest.raises(LogicBenchError, match="build failed"):
        logic.build(tmp_path / "build")


def test_the_runner_fails_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    run = subprocess.run([sys.executable, str(Path(logic.__file__))], capture_output=True, text=True)
    assert run.returncode != 0
    assert "failures =" not in run.stdout

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import params as parameter_file  # noqa: E402
from model import pump_table  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "model_params_tt.txt"


def test_lock_voltage_solves_the_band_curve_inside_the_window():
    params = parameter_file.read(TYPICAL)
    band = 7
    middle = params[f"osc_band{band}_hz_1"]
    assert pump_table.lock_voltage(params, band, middle) == pytest.approx(params["osc_volts_1"], abs=1e-6)
    assert pump_table.lock_voltage(params, band, 2 * params[f"osc_band{band}_hz_2"]) is None
    assert pump_table.lock_voltage(params, band, 0.5 * params[f"osc_band{band}_hz_0"]) is None


def test_typical_file_meets_the_rows_with_the_logics_table():
    params = parameter_file.read(TYPICAL)
    (low, high, margin), (every_low, every_high, every_margin) = pump_table.judge(params, pump_table.pump_steps())
    assert 0.6 < every_low <= low < high <= every_high < 3.0
    assert margin >= every_margin > 50


def test_a_doubled_pump_raises_the_bandwidth():
    params = parameter_file.read(TYPICAL)
    steps = pump_table.pump_steps()
    (_, high, _), _ = pump_table.judge(params, steps)
    doubled = dict(params)
    for step in range(parameter_file.PUMP_STEPS):
        for side in ("up", "dn"):
            doubled[f"cp_{side}_a_{step}"] *= 2
    (_, high_doubled, _), _ = pump_table.judge(doubled, steps)
    assert high_doubled > 1.5 * high

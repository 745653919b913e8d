"""Block figures at one corner (oscillator, divider, pump and monitor), then the model on the parameters they give."""

import measure
from common import reference_delay
from floor import floor_figures
from model_params import MID_CODES, check_ready, run_model_params, tap_errors, window_taps
from monitor import monitor_figures
from oscillator import divider_fmax, top_with_divider, tuning_curves
from pump import dump_offset


def run_blocks(setup):
    check_ready()
    curves, floor = tuning_curves(setup, MID_CODES)
    f_min, f_max = measure.band_edges(curves)
    figures = {
        "f_low_mhz": measure.worst_min(f_min) / 1e6,
        "f_high_mhz": measure.worst_max(f_max) / 1e6,
        "overlap_min_pct": measure.band_overlap(f_min, f_max),
        "band_step_min_pct": min(100 * (f_min[code] / f_min[code + 1] - 1) for code in range(15)),
    }
    top, ratio = top_with_divider(setup, curves)
    figures["vco_top_mhz"] = top / 1e6
    figures["vco_floor_mhz"] = floor / 1e6
    figures["div_ratio_at_top"] = ratio
    figures["div_fmax_mhz"] = divider_fmax(setup, top) / 1e6
    figures["div_headroom_pct"] = 100 * (figures["div_fmax_mhz"] / figures["vco_top_mhz"] - 1)
    figures["cp_dump_mv"] = dump_offset(setup) * 1e3
    figures.update(floor_figures(setup))
    for name, error in tap_errors(window_taps(setup)).items():
        figures[f"tap_{name}_error_mv"] = error * 1e3
    figures["tap_error_max_mv"] = max(figures["tap_low_error_mv"], figures["tap_high_error_mv"])
    receiver = reference_delay(setup)
    for fref in (62.5e6, 31.25e6):
        for name, value in monitor_figures(setup, fref, receiver).items():
            figures[f"{name}_{int(fref / 1e6)}"] = value
    for code in (0, 15):
        span = 100 * (f_max[code] / f_min[code] - 1)
        figures[f"band{code}_span_pct"] = span
    figures.update(run_model_params(setup, figures, curves, floor, top, receiver))
    return figures

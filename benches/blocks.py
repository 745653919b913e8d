"""Block figures at one corner: oscillator, divider, pump and monitor."""

import measure
from common import WINDOW, reference_delay
from monitor import monitor_figures
from oscillator import divider_fmax, divider_ratio, tuning_curves
from pump import dump_offset


def run_blocks(setup):
    curves, sweep = tuning_curves(setup)
    inside = {code: [(volts, frequency) for volts, frequency in curve if WINDOW[0] <= volts <= WINDOW[1]] for code, curve in curves.items()}
    f_min, f_max = measure.band_edges(inside)
    figures = {
        "f_low_mhz": measure.worst_min(f_min) / 1e6,
        "f_high_mhz": measure.worst_max(f_max) / 1e6,
        "overlap_min_pct": measure.band_overlap(f_min, f_max),
    }
    top = [entry for entry in sweep if entry[0] == 0 and entry[1] == setup.vdd][0]
    floor = [entry for entry in sweep if entry[0] == 15 and entry[1] == 0.0][0]
    figures["vco_top_mhz"] = top[2] / 1e6
    figures["vco_floor_mhz"] = floor[2] / 1e6
    figures["div_ratio_at_top"] = divider_ratio(top[3], top[4], top[5], setup.vdd)
    figures["div_fmax_mhz"] = divider_fmax(setup) / 1e6
    figures["div_headroom_pct"] = 100 * (figures["div_fmax_mhz"] / figures["vco_top_mhz"] - 1)
    figures["cp_dump_mv"] = dump_offset(setup) * 1e3
    receiver = reference_delay(setup)
    for fref in (62.5e6, 31.25e6):
        for name, value in monitor_figures(setup, fref, receiver).items():
            figures[f"{name}_{int(fref / 1e6)}"] = value
    for code in (0, 15):
        span = 100 * (f_max[code] / f_min[code] - 1)
        figures[f"band{code}_span_pct"] = span
    return figures

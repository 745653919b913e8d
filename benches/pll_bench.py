#!/usr/bin/env python3
"""Block and closed-loop benches of the PLL, run by signoff as the benches blocks and loop."""

import argparse
import math
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from common import WINDOW, BenchError, Setup, _environment, reference_delay  # noqa: E402
from loop import run_loop  # noqa: E402
from monitor import monitor_figures  # noqa: E402
from oscillator import divider_fmax, divider_ratio, tuning_curves  # noqa: E402
from pump import dump_offset  # noqa: E402


# Blocks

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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["blocks", "loop"])
    parser.add_argument("--behavioural", default="", help="cells to replace by their behavioural stand-ins (closure path only)")
    args = parser.parse_args()
    try:
        setup = Setup([name for name in args.behavioural.split(",") if name])
        if args.behavioural:
            print(f"note: behavioural stand-ins for {args.behavioural}; these figures are not the transistors'")
        if args.bench == "blocks":
            figures = run_blocks(setup)
        else:
            fref = float(_environment("SIGNOFF_FREF"))
            figures = run_loop(setup, fref)
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")

    # every simulation of this bench ran as a child process
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {used.ru_utime + used.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

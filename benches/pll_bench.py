#!/usr/bin/env python3
"""The PLL's benches, one per signoff bench name."""

import argparse
import importlib
import math
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from common import BenchError, Setup, _environment  # noqa: E402


# bench name: (module, function, reads SIGNOFF_FREF)
BENCHES = {
    "blocks": ("blocks", "run_blocks", False),
    "loop": ("loop", "run_loop", True),
    "pfdcp": ("pump", "run_pfdcp", False),
    "noise": ("noise", "run_noise", False),
    "osc": ("oscillator", "run_osc", False),
    "drift": ("oscillator", "run_drift", False),
    "temperature": ("crossings", "run_temperature_case", False),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--behavioural", default="", help="cells to replace by their behavioural stand-ins (closure path only)")
    args = parser.parse_args()
    module, function, reads_fref = BENCHES[args.bench]
    try:
        setup = Setup([name for name in args.behavioural.split(",") if name])
        if args.behavioural:
            print(f"note: behavioural stand-ins for {args.behavioural}; these figures are not the transistors'")
        run = getattr(importlib.import_module(module), function)
        if reads_fref:
            figures = run(setup, float(_environment("SIGNOFF_FREF")))
        else:
            figures = run(setup)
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

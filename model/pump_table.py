"""The logic's pump table judged over the whole reference range, on parameter files of bench blocks.

    python3 -m model.pump_table build/signoff/tuning_extracted_*/spec/blocks/*/model_params.txt

At each of 65 references from 31.25 to 62.5 MHz the band that the search picks is the one nearest
the target at mid-window that reaches it inside the window. Every band that reaches the target
inside the window is judged too, to cover a search that ends one band off.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import loop
from . import params as parameter_file

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "pll_seq.sv"
REFERENCES = np.linspace(31.25e6, 62.5e6, 65)


def pump_steps():
    sys.path.insert(0, str(ROOT / "benches"))
    from loop import pump_table  # noqa: E402  (the bench's reader of the logic's table)
    return pump_table(SEQUENCER.read_text())


def lock_voltage(params, band, target):
    """Control voltage where the band's parabola meets the target, or None outside the window."""
    volts = [params[f"osc_volts_{index}"] for index in range(parameter_file.OSC_POINTS)]
    frequencies = [params[f"osc_band{band}_hz_{index}"] for index in range(parameter_file.OSC_POINTS)]
    curve = np.polyfit(volts, frequencies, len(volts) - 1)
    curve[-1] -= target
    low, high = params["window_low"], params["window_high"]
    inside = [root.real for root in np.roots(curve) if abs(root.imag) < 1e-12 and low <= root.real <= high]
    return min(inside) if inside else None


def judge(params, steps):
    """Bandwidth range and least margin, for the picked band and for every band that reaches each target."""
    picked, every = [], []
    for fref in REFERENCES:
        target = loop.N * fref
        reaching = {band: volts for band in range(parameter_file.BANDS)
                    if (volts := lock_voltage(params, band, target)) is not None}
        if not reaching:
            raise loop.LoopError(f"no band reaches {target / 1e6:.1f} MHz inside the window")
        chosen = min(reaching, key=lambda band: abs(np.log(params[f"osc_band{band}_hz_1"] / target)))
        for band, volts in reaching.items():
            found = loop.loop_for(params, band, steps[band], volts, fref)
            figures = (found.bandwidth() / 1e6, found.phase_margin())
            every.append(figures)
            if band == chosen:
                picked.append(figures)
    return [(min(bw for bw, _ in group), max(bw for bw, _ in group), min(pm for _, pm in group))
            for group in (picked, every)]


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("files", nargs="+", type=Path, help="model_params.txt of bench blocks runs")
    args = parser.parse_args()
    steps = pump_steps()
    print("table " + " ".join(str(steps[band]) for band in range(parameter_file.BANDS)))
    status = 0
    for path in args.files:
        try:
            params = parameter_file.read(path)
            (low, high, margin), (every_low, every_high, every_margin) = judge(params, steps)
        except (parameter_file.ParamsError, loop.LoopError) as error:
            print(f"{path}: error: {error}")
            status = 1
            continue
        print(f"{path}: picked {low:.2f} to {high:.2f} MHz, {margin:.1f} deg; "
              f"every band {every_low:.2f} to {every_high:.2f} MHz, {every_margin:.1f} deg")
    return status


if __name__ == "__main__":
    sys.exit(main())

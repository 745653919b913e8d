#!/usr/bin/env python3
"""Generates doc/tuning_curves.png and doc/vco_extracted.rst from runs of bench blocks (and bench drift).

Give it signoff output folders, for example

    python3 doc/plots/tuning.py build/signoff/sch_blocks_tt build/signoff/ext_blocks_tt ...

The netlists that signoff keeps in each folder say whether its run simulated the schematic or the
extracted oscillator, and each run of bench blocks leaves its tuning curves in model_params.txt.
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

CORNERS = ["tt_027C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
NETLISTS = ["schematic", "extracted"]
TARGETS = [500e6, 1000e6]
BANDS = 16
HERE = Path(__file__).resolve().parent
PNG = HERE.parent / "tuning_curves.png"
TABLE = HERE.parent / "vco_extracted.rst"


class PlotError(Exception):
    pass


def netlist_of(run):
    """Whether a run simulated the extracted oscillator or its schematic, from the netlists signoff kept."""
    folder = run / "netlists"
    extracted, schematic = folder / "pll_vco.spice", folder / "pll_vco.schematic.spice"
    if extracted.is_file() and extracted.read_text().startswith("* pll_vco, extracted"):
        return "extracted"
    if schematic.is_file():
        return "schematic"
    raise PlotError(f"{folder} holds neither an extracted nor a schematic pll_vco")


def read_params(path):
    params = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, value = line.split()
        params[name] = float(value)
    return params


def curves_of(params, source):
    try:
        volts = np.array([params[f"osc_volts_{point}"] for point in range(3)])
        bands = np.array([[params[f"osc_band{code}_hz_{point}"] for point in range(3)] for code in range(BANDS)])
    except KeyError as missing:
        raise PlotError(f"{source} lacks {missing}") from None
    return volts, bands


def lock_point(volts, bands, target):
    """Band nearest the target at mid-window, its lock voltage and its gain there."""
    code = int(np.argmin(np.abs(np.log(bands[:, 1] / target))))
    curve = bands[code]
    if not curve[0] <= target <= curve[-1]:
        return code, float("nan"), float("nan")
    segment = 0 if target <= curve[1] else 1
    slope = (curve[segment + 1] - curve[segment]) / (volts[segment + 1] - volts[segment])
    return code, float(volts[segment] + (target - curve[segment]) / slope), float(slope)


def collect(runs):
    found = {}
    for run in runs:
        kind = netlist_of(run)
        for params in sorted((run / "spec" / "blocks").glob("*/model_params.txt")):
            corner = params.parent.name
            found.setdefault(("curves", kind, corner), (curves_of(read_params(params), params), run))
        with (run / "spec" / "values.csv").open() as handle:
            for row in csv.DictReader(handle):
                if row["row"] == "band_drift":
                    corner, *conditions = row["where"].split()
                    key = ("drift", kind, corner)
                    worst, ends = found.get(key, (0.0, set()))
                    found[key] = (max(worst, float(row["value"])), ends | set(conditions))
    return found


def plot(found):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    figure, axes = plt.subplots(1, 3, figsize=(10, 3.6), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for kind, style in zip(NETLISTS, ("--", "-")):
            entry = found.get(("curves", kind, corner))
            if not entry:
                continue
            (volts, bands), _ = entry
            for code in range(BANDS):
                axis.plot(volts, bands[code] / 1e6, style, color=plt.cm.viridis(code / (BANDS - 1)), linewidth=1,
                          label=kind if code == 0 else None)
        axis.axhspan(500, 1000, color="0.9", zorder=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.set_yscale("log")
        axis.set_yticks([200, 300, 500, 700, 1000, 1500, 2000])
        axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
        axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    axes[0].legend(fontsize=8)
    figure.suptitle("Bands 0 to 15, schematic dashed, extracted solid (bench blocks)", fontsize=10)
    figure.tight_layout()
    figure.savefig(PNG, dpi=80)


def drift_cell(entry):
    """Worst drift of the runs given, and the window ends they covered unless both."""
    if not entry:
        return "not run"
    worst, conditions = entry
    ends = sorted(condition.split("=", 1)[1] for condition in conditions if condition.startswith("window_end="))
    return f"{worst:.1f} ppm" + ("" if len(ends) == 2 else f" ({', '.join(ends) or 'no'} V only)")


def table(found, runs):
    lines = [".. Generated by doc/plots/tuning.py from the runs of bench blocks and bench drift below.", "",
             "Runs read: " + ", ".join(f"``{run}``" for run in runs) + ".", ""]
    for corner in CORNERS:
        schematic, extracted = found.get(("curves", "schematic", corner)), found.get(("curves", "extracted", corner))
        if not schematic or not extracted:
            lines += [f"{corner}: no pair of runs given.", ""]
            continue
        (volts, sch), _ = schematic
        (_, ext), _ = extracted
        lines += [f".. list-table:: Band ends at {corner}, schematic and extracted, MHz",
                  "   :header-rows: 1", "",
                  "   * - Band", f"     - {volts[0]:.2f} V schematic", f"     - {volts[0]:.2f} V extracted",
                  f"     - {volts[-1]:.2f} V schematic", f"     - {volts[-1]:.2f} V extracted", "     - Ratio at the top"]
        for code in range(BANDS):
            lines += [f"   * - {code}", f"     - {sch[code, 0] / 1e6:.1f}", f"     - {ext[code, 0] / 1e6:.1f}",
                      f"     - {sch[code, -1] / 1e6:.1f}", f"     - {ext[code, -1] / 1e6:.1f}",
                      f"     - {ext[code, -1] / sch[code, -1]:.3f}"]
        lines.append("")

    lines += [".. list-table:: Gain at lock and drift, schematic and extracted", "   :header-rows: 1", "",
              "   * - Corner", "     - Target", "     - Schematic: band, vctrl, gain",
              "     - Extracted: band, vctrl, gain"]
    for corner in CORNERS:
        for target in TARGETS:
            cells = []
            for kind in NETLISTS:
                entry = found.get(("curves", kind, corner))
                if not entry:
                    cells.append("not run")
                    continue
                code, vctrl, gain = lock_point(*entry[0], target)
                cells.append(f"{code}, {vctrl:.3f} V, {gain / 1e6:.0f} MHz/V" if np.isfinite(vctrl)
                             else f"{code}, not reached")
            lines += [f"   * - {corner}", f"     - {target / 1e6:.0f} MHz", f"     - {cells[0]}", f"     - {cells[1]}"]
    for corner in CORNERS:
        cells = [drift_cell(found.get(("drift", kind, corner))) for kind in NETLISTS]
        lines += [f"   * - {corner}", "     - drift, 50 ns to 2 us", f"     - {cells[0]}", f"     - {cells[1]}"]
    TABLE.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs", nargs="+", type=Path, help="signoff output folders of bench blocks or drift")
    args = parser.parse_args()
    try:
        found = collect(args.runs)
        if not any(key[0] == "curves" for key in found):
            raise PlotError("no model_params.txt of bench blocks in the runs given")
        plot(found)
        table(found, args.runs)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

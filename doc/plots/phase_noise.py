#!/usr/bin/env python3
"""Generates doc/phase_noise.png from the phase-noise table of a bench noise run.

    python3 doc/plots/phase_noise.py build/signoff/noise/spec/noise/tt_027C_1v80/phase_noise.txt
"""

import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PNG = HERE.parent / "phase_noise.png"
SPAN = (10e3, 100e6)
LABELS = {
    "ring": "ring devices",
    "tuning": "tuning path",
    "floor": "floor and bias block",
    "pump": "pump",
    "r1": "R1",
    "edges": "detector, divider, retimer and buffer",
}


class PlotError(Exception):
    pass


def read_table(path):
    """Column name -> values of the bench's table, which names its columns on its first line that is not a comment."""
    try:
        lines = [line for line in Path(path).read_text().split("\n") if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror or error}") from None
    if len(lines) < 3:
        raise PlotError(f"{path} holds no phase-noise table")
    names = lines[0].split()
    required = {"frequency_hz", "free_ring", "free_oscillator", "total", *LABELS}
    if not required <= set(names):
        raise PlotError(f"{path} lacks the columns {sorted(required - set(names))}")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise PlotError(f"{path} holds a value that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise PlotError(f"{path} has rows of the wrong length or values that are not finite")
    table = dict(zip(names, rows.T))
    if table["frequency_hz"][0] > SPAN[0] or table["frequency_hz"][-1] < SPAN[1]:
        raise PlotError(f"{path} does not span {SPAN[0]:g} to {SPAN[1]:g} Hz")
    return table


def plot(table, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = table["frequency_hz"]
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=100)
    axes.semilogx(f, table["free_oscillator"], color="0.55", linestyle="--", label="oscillator free-running")
    axes.semilogx(f, table["free_ring"], color="0.55", linestyle=":", label="ring devices free-running")
    for name, label in LABELS.items():
        axes.semilogx(f, table[name], label=f"{label}, in lock")
    axes.semilogx(f, table["total"], color="black", linewidth=2, label="total in lock")
    axes.set_xlim(*SPAN)
    axes.set_ylim(-170, -40)
    axes.set_xlabel("Offset from 1 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", color="0.9")
    axes.axvspan(10e3, 15e6, color="0.96", zorder=0)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("table", type=Path, help="phase_noise.txt of a bench noise run")
    args = parser.parse_args()
    try:
        plot(read_table(args.table), PNG)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {PNG}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Draws doc/lock_transient.png from a run of bench loop and a run of bench blocks at the same corner."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model_runs  # noqa: E402
from common import WINDOW, BenchError  # noqa: E402

PNG = ROOT / "doc" / "lock_transient.png"
MODEL_FOLDER = ROOT / "build" / "plots" / "lock_transient"
LOCK_WINDOW_CYCLES = 32
LOCK_LIMIT_PS = 150


class PlotError(Exception):
    pass


def run_folder(run, bench, marker):
    """The one point folder of a signoff run of bench that holds marker."""
    found = sorted((run / "spec" / bench).glob(f"*/{marker}"))
    if len(found) != 1:
        raise PlotError(f"{run} holds {len(found)} runs of bench {bench} with {marker}, one expected")
    return found[0].parent


def point_of(folder):
    """Corner and conditions of a point folder, from the first line of the header that signoff wrote."""
    header = folder / "header.spice"
    if not header.is_file():
        raise PlotError(f"{header} is missing")
    words = header.read_text().split("\n", 1)[0].split()
    if len(words) < 2 or words[0] != "*":
        raise PlotError(f"{header} does not begin with a corner line")
    conditions = {}
    for word in words[2:]:
        name, equals, value = word.partition("=")
        try:
            conditions[name] = float(value)
        except ValueError:
            raise PlotError(f"{header} names a condition {word!r} that is not name=number") from None
        if not equals:
            raise PlotError(f"{header} names a condition {word!r} that is not name=number")
    return words[1], conditions


def read_settling(path):
    """Reference edge times and phase errors of each settling run, by plate state, from bench loop's table."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    runs = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["state", "cycle", "t_ref_s", "phase_error_s"]:
            raise PlotError(f"{path} does not have the columns state, cycle, t_ref_s, phase_error_s")
        for number, row in enumerate(reader, 2):
            try:
                time_, error = float(row["t_ref_s"]), float(row["phase_error_s"])
            except (TypeError, ValueError):
                raise PlotError(f"line {number} of {path} is not a time and a phase error") from None
            if not (np.isfinite(time_) and np.isfinite(error)):
                raise PlotError(f"line {number} of {path} is not finite")
            runs.setdefault(row["state"], []).append((time_, error))
    if not runs:
        raise PlotError(f"{path} holds no settling run")
    for state, points in runs.items():
        times = [time_ for time_, _ in points]
        if len(points) <= LOCK_WINDOW_CYCLES or np.any(np.diff(times) <= 0):
            raise PlotError(f"the settling run {state} in {path} holds {len(points)} edges, not over "
                            f"{LOCK_WINDOW_CYCLES} in rising time")
        runs[state] = np.array(points)
    return runs


def settling_data(loop_run):
    folder = run_folder(loop_run, "loop", "settling_phase_error.csv")
    corner, conditions = point_of(folder)
    if "fref" not in conditions:
        raise PlotError(f"{folder} names no reference frequency")
    runs = read_settling(folder / "settling_phase_error.csv")
    vctrl = {}
    for state in runs:
        try:
            waves = measure.read_raw(folder / f"settling_{state}.raw")
        except measure.MeasureError as error:
            raise PlotError(str(error)) from None
        if "v(xcore.vctrl)" not in waves:
            raise PlotError(f"settling_{state}.raw in {folder} holds no v(xcore.vctrl)")
        vctrl[state] = (waves["time"], waves["v(xcore.vctrl)"])
    return corner, conditions, runs, vctrl


def model_data(blocks_run, corner, fref):
    """The model's traced lock at fref on bench blocks' parameters, checked against bench blocks' own lock run."""
    folder = run_folder(blocks_run, "blocks", "model_params.txt")
    if point_of(folder)[0] != corner:
        raise PlotError(f"bench blocks in {blocks_run} ran at {point_of(folder)[0]}, bench loop at {corner}")
    own = folder / "model" / f"lock_{fref / 1e6:g}MHz.log"
    if not own.is_file():
        raise PlotError(f"{own} is missing, so bench blocks ran no lock at {fref / 1e6:g} MHz")
    try:
        expected = model_runs.lock_figures(own.read_text())
        found, trace = model_runs.run_lock_trace(folder / "model_params.txt", MODEL_FOLDER, fref)
    except BenchError as error:
        raise PlotError(str(error)) from None
    if found != expected:
        raise PlotError(f"the traced lock run gave {found}, bench blocks' own {expected}")
    return found, {name: np.array(values) for name, values in trace.items()}


def spans(times, flags):
    """(start, stop) of each stretch where flags is 1, each sample standing until the next."""
    edges = np.diff(np.concatenate(([0], flags, [0])))
    starts, stops = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)
    ends = np.append(times[1:], times[-1])
    return [(times[start], ends[stop - 1]) for start, stop in zip(starts, stops)]


def plot(corner, fref, runs, vctrl, found, trace, names):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D
    from matplotlib.patches import Patch

    figure, axes = plt.subplots(2, 2, figsize=(10, 5.6), sharex="col")
    colours = ["tab:blue", "tab:orange"]

    # settling runs
    origin = min(points[0, 0] for points in runs.values())
    for colour, (state, points) in zip(colours, runs.items()):
        label = state.replace("_", " ")
        times = (points[:, 0] - origin) * 1e6
        axes[0, 0].plot(times, points[:, 1] * 1e12, ".-", color=colour, markersize=3, linewidth=0.8, label=label)
        # vctrl a quarter period before each reference edge, where bench loop reads it
        time_, volts = vctrl[state]
        axes[1, 0].plot(times, np.interp(points[:, 0] - 0.25 / fref, time_, volts), ".-", color=colour,
                        markersize=3, linewidth=0.8, label=label)
    window = min((points[-LOCK_WINDOW_CYCLES, 0] - origin) * 1e6 for points in runs.values())
    end = max((points[-1, 0] - origin) * 1e6 for points in runs.values())
    for axis in axes[:, 0]:
        axis.axvspan(window, end, color="0.9", zorder=0)
    for limit in (-LOCK_LIMIT_PS, LOCK_LIMIT_PS):
        axes[0, 0].axhline(limit, color="0.4", linestyle="--", linewidth=0.8,
                           label=f"±{LOCK_LIMIT_PS} ps" if limit > 0 else None)
    axes[0, 0].set_ylabel("t_fb − t_ref (ps)")
    axes[0, 0].set_title(f"Bench loop, settling run, {corner}, {fref / 1e6:g} MHz", fontsize=9)
    axes[0, 0].legend(fontsize=7, loc="upper right")
    axes[0, 0].text(window, 0.5, " last 32 cycles", fontsize=7, transform=axes[0, 0].get_xaxis_transform())
    axes[1, 0].set_ylabel("vctrl before each edge (V)")
    axes[1, 0].set_xlabel("time from the first reference edge (µs)")

    # model cold start
    times = trace["time_s"] * 1e6
    axes[0, 1].plot(times, trace["vctrl_v"], color="tab:blue", linewidth=0.8)
    for level in WINDOW:
        axes[0, 1].axhline(level, color="0.4", linestyle="--", linewidth=0.8)
    axes[1, 1].step(times, trace["band"], where="post", color="tab:purple", linewidth=1.0)
    for axis in axes[:, 1]:
        for start, stop in spans(times, 1 - trace["rst_n"]):
            axis.axvspan(start, stop, color="0.8", zorder=0)
        for start, stop in spans(times, trace["preset"]):
            axis.axvspan(start, stop, color="tab:orange", alpha=0.15, zorder=0)
        for start, stop in spans(times, trace["lock"]):
            axis.axvspan(start, stop, color="tab:green", alpha=0.15, zorder=0)
        for start, _ in spans(times, trace["mon_en"]):
            axis.axvline(start, color="tab:red", linewidth=0.8)
    axes[0, 1].set_ylabel("vctrl (V)")
    axes[0, 1].set_title(f"Model cold start with band search, {corner}, {fref / 1e6:g} MHz", fontsize=9)
    axes[1, 1].set_ylabel("band code")
    axes[1, 1].set_ylim(-0.5, 15.5)
    axes[1, 1].set_xlabel("model time (µs)")
    key = [Patch(color="0.8", label="reset"), Patch(color="tab:orange", alpha=0.3, label="preset"),
           Patch(color="tab:green", alpha=0.3, label=f"lock ({found['lock_us']:.2f} µs from reset)"),
           Line2D([], [], color="tab:red", linewidth=0.8, label="mon_en rises")]
    axes[1, 1].legend(handles=key, fontsize=7, loc="upper right")

    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    figure.text(0.5, 0.005, f"Runs: {names[0]} (bench loop), {names[1]} (bench blocks' parameter file, model run "
                f"by this script)", ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(PNG, dpi=80)
    size = PNG.stat().st_size
    if size > 200_000:
        raise PlotError(f"{PNG.name} has {size} bytes, over 200 kB")
    return size


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("loop_run", type=Path,
                        help="signoff output folder of bench loop at one corner and reference, whose settling runs are drawn")
    parser.add_argument("blocks_run", type=Path,
                        help="signoff output folder of bench blocks at the same corner, whose parameter file the model's "
                             "traced lock runs on")
    args = parser.parse_args()
    try:
        corner, conditions, runs, vctrl = settling_data(args.loop_run)
        fref = conditions["fref"]
        found, trace = model_data(args.blocks_run, corner, fref)
        size = plot(corner, fref, runs, vctrl, found, trace, (args.loop_run, args.blocks_run))
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {PNG.relative_to(ROOT)} ({size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The temperature case of the band search, and the runs and summary of make crossings."""

import argparse
import copy
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from common import VMID, WINDOW, BenchError  # noqa: E402
import oscillator  # noqa: E402

COLD, HOT = -40.0, 125.0
TARGETS = (500e6, 1000e6)
# the search recounts at the window's end when the count in 32 reference cycles misses 32 by more than 1
SEARCH_TOLERANCE = 1 / 32


# Temperature of a run

def header_at(text, temp):
    """The corner header with its temperature replaced."""
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.temp\b", line)]
    if len(found) != 1:
        raise BenchError(f"the corner header holds {len(found)} .temp lines, exactly 1 expected")
    lines[found[0]] = f".temp {temp:g}"
    return "\n".join(lines)


def analysis_temperatures(text):
    """Every temperature that ngspice reports an analysis at."""
    found = re.findall(r"Doing analysis at TEMP = (\S+)", text)
    try:
        return [float(value) for value in found]
    except ValueError:
        raise measure.MeasureError("an analysis temperature is not a number") from None


def check_temperature(text, temp, name):
    used = analysis_temperatures(text)
    if not used:
        raise BenchError(f"{name} reports no analysis temperature")
    wrong = [value for value in used if abs(value - temp) > 0.01]
    if wrong:
        raise BenchError(f"{name} ran at {wrong[0]:g} C, not {temp:g} C")


def at_temperature(setup, temp, label):
    """A copy of the bench set-up whose decks run at temp."""
    moved = copy.copy(setup)
    moved.header = setup.folder / f"header_{label}.spice"
    moved.header.write_text(header_at(setup.header.read_text(), temp))
    return moved


# Band search and reach

def search_band(table, f_target):
    """The code the logic keeps and whether the band reaches f_target inside the window.

    table maps each code to its frequencies at the window's low end, at VMID and at the high end.
    The logic keeps the code whose count at VMID is nearest the target, and when that misses by
    more than one count it recounts at the window's end on the target's side.
    """
    f_target = _positive(f_target, "f_target")
    if not table:
        raise measure.MeasureError("the band table is empty")
    rows = {}
    for code, row in table.items():
        try:
            low, middle, high = (float(row[key]) for key in (WINDOW[0], VMID, WINDOW[1]))
        except (KeyError, TypeError, ValueError):
            raise measure.MeasureError(f"code {code} lacks a frequency at {WINDOW[0]}, {VMID} or {WINDOW[1]} V") from None
        if not all(math.isfinite(f) and f > 0 for f in (low, middle, high)):
            raise measure.MeasureError(f"code {code} holds a frequency that is not positive")
        rows[code] = (low, middle, high)
    code = min(sorted(rows), key=lambda one: abs(rows[one][1] - f_target))
    low, middle, high = rows[code]
    if abs(middle / f_target - 1) <= SEARCH_TOLERANCE:
        preset = VMID
    else:
        preset = WINDOW[1] if middle < f_target else WINDOW[0]
    return code, preset, min(low, high) <= f_target <= max(low, high)


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"{name} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise measure.MeasureError(f"{name} must be positive and finite")
    return number


def _table(curve):
    if not curve:
        raise measure.MeasureError("the curve is empty")
    try:
        points = sorted((float(volts), float(f)) for volts, f in curve)
    except (TypeError, ValueError):
        raise measure.MeasureError("the curve is not a list of (vctrl, f) pairs") from None
    if len(points) < 2:
        raise measure.MeasureError("the curve has fewer than 2 points")
    if any(not (math.isfinite(v) and math.isfinite(f)) for v, f in points):
        raise measure.MeasureError("the curve holds a value that is not finite")
    if any(a[0] == b[0] for a, b in zip(points, points[1:])):
        raise measure.MeasureError("the curve repeats a control voltage")
    return points


def needed_vctrl(curve, f_target):
    """Control voltage at which a band's curve crosses f_target, or None where it never does."""
    points = _table(curve)
    f_target = _positive(f_target, "f_target")
    found = []
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if (f0 - f_target) * (f1 - f_target) <= 0 and f0 != f1:
            volts = v0 + (f_target - f0) * (v1 - v0) / (f1 - f0)
            if not found or abs(volts - found[-1]) > 1e-9:
                found.append(volts)
    if len(found) > 1:
        raise measure.MeasureError(f"the curve crosses {f_target:g} Hz {len(found)} times")
    return found[0] if found else None


def window_miss_pct(curve, f_target):
    """How far the band misses f_target inside the window, in percent of the target, 0 where it reaches it.

    Positive when the band is too fast at the window's low end, negative when it is too slow at the high end.
    """
    points = dict(_table(curve))
    f_target = _positive(f_target, "f_target")
    ends = [points.get(end) for end in WINDOW]
    if None in ends:
        raise measure.MeasureError(f"the curve has no point at {WINDOW[0]} or {WINDOW[1]} V")
    slowest, fastest = min(ends), max(ends)
    if f_target < slowest:
        return 100 * (slowest / f_target - 1)
    if f_target > fastest:
        return 100 * (fastest / f_target - 1)
    return 0.0


# Temperature case

def grid(vdd):
    """Control voltages of a chosen band's curve: ground, the window in 0.1 V steps, and up to the supply."""
    inside = [round(WINDOW[0] + 0.1 * step, 3) for step in range(round((WINDOW[1] - WINDOW[0]) / 0.1) + 1)]
    above = [volts for volts in (1.35, 1.45, 1.55) if volts < vdd - 0.05]
    return [0.0, *inside, *above, vdd]


# Counting time inside the window, in ns: three rising edges of the heaviest band at ss and -40 C
# (about 8 ns a cycle) at any phase.
COUNT_NS = 30.0


def sweep_at(setup, name, temp, points):
    """Frequencies at each (code, vctrl), from the oscillator bench's sweep at one temperature."""
    found = oscillator.oscillator_sweep(setup, name, points, load="input", count=COUNT_NS)
    check_temperature((setup.folder / f"{name}.log").read_text(), temp, name)
    return [(code, volts, frequency) for code, volts, frequency, *_ in found]


def run_temperature_case(setup):
    temps = {"cold": COLD, "hot": HOT}
    other = {"cold": "hot", "hot": "cold"}
    setups = {label: at_temperature(setup, temp, label) for label, temp in temps.items()}

    # every band at the window's ends and VMID
    tables = {}
    for label, temp in temps.items():
        points = [(code, volts) for code in range(16) for volts in (VMID, WINDOW[0], WINDOW[1])]
        tables[label] = {code: {} for code in range(16)}
        for code, volts, frequency in sweep_at(setups[label], f"bands_{label}", temp, points):
            tables[label][code][volts] = frequency
        for code, row in tables[label].items():
            print(f"info: {temp:g} C, code {code}: " + ", ".join(f"{row[volts] / 1e6:.1f}" for volts in sorted(row))
                  + f" MHz at {', '.join(f'{volts:g}' for volts in sorted(row))} V", file=sys.stderr)
    choices = {(target, label): search_band(tables[label], target) for target in TARGETS for label in temps}

    # the chosen bands at the other temperature
    curves = {}
    for label, temp in temps.items():
        codes = sorted({choices[(target, other[label])][0] for target in TARGETS})
        points = [(code, volts) for code in codes for volts in grid(setup.vdd)]
        for code, volts, frequency in sweep_at(setups[label], f"chosen_{label}", temp, points):
            curves.setdefault((label, code), []).append((volts, frequency))
        for code in codes:
            print(f"info: {temp:g} C, code {code}: " + ", ".join(f"{f / 1e6:.1f} MHz at {volts:g} V" for volts, f in curves[(label, code)]),
                  file=sys.stderr)

    figures, misses, cal_fails = {}, 0, 0
    for target in TARGETS:
        for chosen in temps:
            code, preset, reached = choices[(target, chosen)]
            case = f"temp_{int(target / 1e6)}_{chosen}_to_{other[chosen]}"
            curve = curves[(other[chosen], code)]
            vctrl = needed_vctrl(curve, target)
            miss = window_miss_pct(curve, target)
            figures[f"{case}_band"] = code
            figures[f"{case}_preset_v"] = preset
            if vctrl is not None:
                figures[f"{case}_vctrl_v"] = vctrl
            figures[f"{case}_miss_pct"] = miss
            misses += miss != 0.0
            cal_fails += not reached
    figures["temperature_misses"] = misses
    figures["temperature_cal_fails"] = cal_fails

    # speed-up from cold to hot at VMID, for the cause
    for code in (0, 15):
        figures[f"temp_code{code}_hot_over_cold_pct"] = 100 * (tables["hot"][code][VMID] / tables["cold"][code][VMID] - 1)
    return figures


# make crossings

CONFIG = "crossings/pll_crossings.toml"
MAIN = "signoff/pll.toml"

# run name, configuration, options of signoff sim
CROSSINGS = [
    ("ss_cold", MAIN, "--corner ss_125C_1v71 --at temp=-40 --at vdd=1.71"),
    ("ff_hot", MAIN, "--corner ff_n40C_1v89 --at temp=125 --at vdd=1.71"),
    ("ss_low_rc", CONFIG, "--corner ss_125C_1v71_low_rc"),
    ("ff_high_rc", CONFIG, "--corner ff_n40C_1v89_high_rc"),
]
TEMPERATURE_CORNERS = [
    ("tt", "--corner tt_027C_1v80"),
    ("ss", "--corner ss_125C_1v71"),
    ("ff", "--corner ff_n40C_1v89"),
    ("ff_1v71", "--corner ff_n40C_1v89 --at vdd=1.71"),
    ("ss_low_rc", "--corner ss_125C_1v71_low_rc"),
    ("ff_high_rc", "--corner ff_n40C_1v89_high_rc"),
]


def runs(benches):
    """Every run of make crossings as (name, command line arguments of signoff sim)."""
    found = []
    for bench in benches:
        if bench == "temperature":
            found += [(f"temperature_{name}", f"{CONFIG} temperature {options}") for name, options in TEMPERATURE_CORNERS]
        elif bench == "drift":
            # one run for each end of the control window, as the row band_drift runs them
            found += [(f"drift_{name}_{end}", f"{config} drift {options} --at window_end={end}")
                      for name, config, options in CROSSINGS for end in WINDOW_ENDS]
        else:
            found += [(f"{bench}_{name}", f"{config} {bench} {options}") for name, config, options in CROSSINGS]
    # the mismatch samples stay in CI's runs
    return [(name, f"{arguments} --samples 0") for name, arguments in found]


def benches_in(path):
    with open(path, "rb") as stream:
        return [bench["name"] for bench in tomllib.load(stream).get("bench", [])]


# figure, test, bound, note; a test of "info" is shown and not judged
FIGURES = {
    "blocks": [
        ("f_low_mhz", "max", 500, "row range_low"),
        ("f_high_mhz", "min", 1000, "row range_high"),
        ("overlap_min_pct", "min", 8, "row band_overlap"),
        ("div_ratio_at_top", "equal", 16, "within 0.1"),
        ("div_headroom_pct", "above", 0, "plan"),
        ("vco_floor_mhz", "above", 0, "plan"),
        ("cp_dump_mv", "max", 10, "plan"),
        ("mon_margin_early_ps_62", "min", 150, "plan"),
        ("mon_margin_late_ps_62", "min", 150, "plan"),
        ("mon_margin_early_ps_31", "min", 150, "plan"),
        ("mon_margin_late_ps_31", "min", 150, "plan"),
        ("bw_min_mhz", "min", 0.6, "row bandwidth_low"),
        ("bw_max_mhz", "max", 3.0, "row bandwidth_high"),
        ("pm_min_deg", "min", 50, "row phase_margin"),
        ("lock_time_us", "max", 40, "row lock_time"),
        ("mon_detect_us", "max", 2, "row monitor_detect"),
        ("mon_false_flags", "max", 0, "row monitor_quiet_model"),
        ("model_assertions", "max", 0, "model's guards"),
        ("bench_cpu_s", "info", None, ""),
    ],
    "drift": [
        ("vco_drift_ppm", "magnitude", 300, "aim"),
        ("bench_cpu_s", "info", None, ""),
    ],
    "pfdcp": [
        ("spe_ps", "max", 150, "row static_phase_error"),
        ("bench_cpu_s", "info", None, ""),
    ],
    "temperature": [
        ("temperature_misses", "max", 0, "review R4"),
        ("temperature_cal_fails", "max", 0, "review R4"),
        *((f"temp_{target}_{chosen}_{key}", "info", None, "") for target in (500, 1000)
          for chosen in ("cold_to_hot", "hot_to_cold") for key in ("band", "vctrl_v", "miss_pct")),
        ("temp_code0_hot_over_cold_pct", "info", None, ""),
        ("temp_code15_hot_over_cold_pct", "info", None, ""),
        ("bench_cpu_s", "info", None, ""),
    ],
}
OPTIONAL = {f"temp_{target}_{chosen}_vctrl_v" for target in (500, 1000) for chosen in ("cold_to_hot", "hot_to_cold")}
DIVIDER_TOLERANCE = 0.1
WINDOW_ENDS = tuple(f"{end:g}" for end in WINDOW)


def read_figures(text):
    """The 'name = number' lines of a bench log; a repeated or unreadable figure is an error."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, word = match[1], match[2]
        try:
            value = float(word)
        except ValueError:
            raise measure.MeasureError(f"figure {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise measure.MeasureError(f"figure {name} is not finite")
        if name in figures:
            raise measure.MeasureError(f"figure {name} is printed twice")
        figures[name] = value
    return figures


def judge(value, test, bound):
    """True where value meets its bound; info figures are never judged."""
    if test == "max":
        return value <= bound
    if test == "min":
        return value >= bound
    if test == "above":
        return value > bound
    if test == "equal":
        return abs(value - bound) <= DIVIDER_TOLERANCE
    if test == "magnitude":
        return abs(value) <= bound
    if test == "info":
        return True
    raise ValueError(f"unknown test {test!r}")


def run_result(folder, name):
    """(figures, failure) of one run: the bench's figures, or why there are none."""
    logs = sorted((folder / name).glob("**/command.log"))
    if not logs:
        last = _last_line(folder / f"{name}.log")
        return {}, f"no bench log ({last})" if last else "no bench log"
    if len(logs) > 1:
        return {}, f"{len(logs)} bench logs, one expected"
    text = logs[0].read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.startswith("error:")]
    if errors:
        return {}, errors[0]
    try:
        figures = read_figures(text)
    except measure.MeasureError as error:
        return {}, str(error)
    if "bench_cpu_s" not in figures:
        return {}, "the bench did not finish"
    return figures, ""


def _last_line(path):
    if not path.is_file():
        return ""
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1].strip() if lines else ""


def run_cpu_s(folder, name):
    """CPU seconds of signoff and everything it started, from /usr/bin/time."""
    path = folder / f"{name}.time"
    if not path.is_file():
        return None
    match = re.search(r"cpu_s\s+(\S+)\s+(\S+)", path.read_text())
    return float(match[1]) + float(match[2]) if match else None


def cell(figures, failure, figure, test, bound):
    """Text of one table cell and whether it fails."""
    if failure:
        return "FAIL (run)", True
    if figure not in figures:
        if figure in OPTIONAL:
            return "-", False
        return "FAIL (not printed)", True
    value = figures[figure]
    text = f"{value:.4g}"
    if judge(value, test, bound):
        return text, False
    return f"{text} FAIL", True


def summary(folder, benches):
    """The summary table of every run, and whether any of it fails."""
    lines, failed = [], False
    for bench in benches:
        names = [name for name, _ in runs([bench])]
        results = {name: run_result(folder, name) for name in names}
        heads = [name.removeprefix(f"{bench}_") for name in names]
        rows = [["figure", "bound", *heads]]
        for figure, test, bound, note in FIGURES[bench]:
            limit = "" if test == "info" else {"max": "<=", "min": ">=", "above": ">", "equal": "=", "magnitude": "|x| <="}[test] + f" {bound:g}"
            row = [figure, f"{limit} ({note})" if note else limit]
            for name in names:
                text, bad = cell(*results[name], figure, test, bound)
                row.append(text)
                failed |= bad
            rows.append(row)
        cpu = [run_cpu_s(folder, name) for name in names]
        rows.append(["run_cpu_s", "", *("-" if value is None else f"{value:.0f}" for value in cpu)])
        widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
        lines.append(f"{bench}")
        lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
        for name in names:
            if results[name][1]:
                lines.append(f"  {name}: {results[name][1]}")
        lines.append("")
    return "\n".join(lines), failed


def main():
    parser = argparse.ArgumentParser(description="make crossings: the run list and the summary table")
    parser.add_argument("action", choices=["commands", "summary"])
    parser.add_argument("folder", type=Path)
    args = parser.parse_args()
    root = Path(__file__).resolve().parent.parent
    benches = [bench for bench in FIGURES if bench in benches_in(root / MAIN) + ["temperature"]]
    if args.action == "commands":
        for name, arguments in runs(benches):
            out = args.folder / name
            print(f"/usr/bin/time -o {out}.time -f 'cpu_s %U %S' signoff sim {arguments} --out {out} > {out}.log 2>&1")
        return 0
    text, failed = summary(args.folder, benches)
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

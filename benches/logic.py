#!/usr/bin/env python3
"""Bench logic: pll_ctrl closed around the model in Verilator, then the Icarus reset test."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import params as model_params  # noqa: E402

BENCH = ROOT / "benches" / "logic"
TOP = BENCH / "logic_tb.sv"
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
RESET_TEST = ROOT / "benches" / "logic_reset.py"
N = 16
BUILD_JOBS = 2
SEED = 1

# The edge cases run at the ends of the reference range on a copy of the parameter file whose bank
# is scaled, every band with the floor and the top, so that 16 fref sits at these fractions of the
# fastest band's top and the slowest band's bottom. The out-of-range references run on the file
# itself and lie well beyond the bank, because 80 and 20 MHz can still be reached at tt.
EDGE_FAST = 0.96
EDGE_SLOW = 1.03
BEYOND = (0.01, 0.02, 0.03)
RANGE_HIGH_HZ = 125e6
RANGE_LOW_HZ = 10e6
# The bias block holds the window taps within this of the window's ends. The cases beyond the bank
# put them this far outside, where the recount reaches furthest.
TAP_TOLERANCE = 0.02
# The reference for the lock timeout lies this far above the band's vmid frequency, so that with the
# pump held the long window misses 256 by more than one count.
NO_LOCK_OFFSET = 1.02
REFERENCES = {"31m25": 31.25e6, "45m": 45e6, "62m5": 62.5e6}
SEARCH_COUNTS = (1, 2, 3, 4)
# From lock, a wait that puts the start of a held +1 % error about a fifth of the way into a long
# window at 31.25 MHz on the typical parameter file
GATED_LATE_US = 6.9
JITTER_PS = 15.0
# A fault that never locks is watched this long through its reruns, within a longer case bound
NEVER_LOCK_US = 300.0
NEVER_LOCK_ERROR = 0.01
NEVER_LOCK_LIMIT_US = 700.0
# The long window passes 256 +- 1, so a clock more than two counts in 256 off can't lock
NEVER_LOCK_MISS = 2 / 256
JITTER_SEED = 20261221
# A forced band must lock this far inside the window, clear of the loop's overshoot. At 62.5 MHz
# the neighbours of the band found lock within 0.1 V of the window's ends at tt, so the override
# case runs at 31.25 MHz.
INNER_MARGIN = 0.15

# These cases push the loop out of its window on purpose. The lock detector lets lock stand for
# up to two windows, so the model's window assertion can fire before lock falls and is not a miss
# there. Every other assertion is, in a stopped reference's cases too, since the watchdog drops lock
# within a few divided cycles.
IN_LOCK_OUTSIDE_WINDOW = "outside the control window in lock"
EXPECTED_ASSERTIONS = {
    "lol_step_auto": IN_LOCK_OUTSIDE_WINDOW,
    "lol_step_manual": IN_LOCK_OUTSIDE_WINDOW,
    "div_dead_62m5": IN_LOCK_OUTSIDE_WINDOW,
    "div_dead_31m25": IN_LOCK_OUTSIDE_WINDOW,
}
# and a step of the reference in lock does too
EXPECTED_ASSERTIONS.update({f"step_{a}_{b}_lock_{mode}": IN_LOCK_OUTSIDE_WINDOW
                            for a in REFERENCES for b in REFERENCES if a != b for mode in ("auto", "manual")})


class LogicBenchError(Exception):
    pass


@dataclass
class CaseResult:
    name: str
    passed: list = field(default_factory=list)
    missed: list = field(default_factory=list)
    assertions: list = field(default_factory=list)


PASS_FAIL = re.compile(r"^(PASS|FAIL) (\S+): (.+)$")
DONE = re.compile(r"^DONE (\S+) checks=(\d+) failed=(\d+)$")
PACKAGE = re.compile(r"^\s*package\s+\w+\s*;", re.M)
X_OUTPUTS = re.compile(r"^x_outputs = (\d+)$", re.M)
TUNING_POINT = re.compile(r"^osc_band\d+_hz_\d+$")


def parse_case(name, text):
    """The checks in one case's log, which must hold the case's DONE line."""
    result = CaseResult(name)
    done = None
    for line in text.splitlines():
        if "model assertion:" in line:
            result.assertions.append(line.split("model assertion:", 1)[1].strip())
        elif line.startswith(("PASS", "FAIL")):
            match = PASS_FAIL.match(line)
            if not match:
                raise LogicBenchError(f"{name}: garbled line {line!r}")
            if match[2] != name:
                raise LogicBenchError(f"{name}: line of another case {line!r}")
            (result.passed if match[1] == "PASS" else result.missed).append(match[3])
        elif line.startswith("DONE"):
            match = DONE.match(line)
            if not match or match[1] != name or done is not None:
                raise LogicBenchError(f"{name}: garbled or repeated line {line!r}")
            done = (int(match[2]), int(match[3]))
        elif line.startswith("%Error"):
            raise LogicBenchError(f"{name}: {line}")
    if done is None:
        raise LogicBenchError(f"{name}: no DONE line, so the case did not finish")
    if done != (len(result.passed) + len(result.missed), len(result.missed)):
        raise LogicBenchError(f"{name}: DONE counts {done} disagree with the PASS and FAIL lines")
    if not done[0]:
        raise LogicBenchError(f"{name}: no check ran")
    return result


def parse_x_outputs(text):
    """The reset test's count of unknown outputs, given exactly once."""
    found = X_OUTPUTS.findall(text)
    if len(found) != 1:
        raise LogicBenchError(f"the reset test printed {len(found)} x_outputs lines, not one")
    return int(found[0])


def summarise(results):
    """Failed checks over all cases, with the misses named as CASE: CHECK.

    A case's unexpected model assertions count as one failed check.
    """
    misses = []
    for result in results:
        misses += [f"{result.name}: {what}" for what in result.missed]
        expected = EXPECTED_ASSERTIONS.get(result.name)
        unexpected = [message for message in result.assertions if not (expected and expected in message)]
        if unexpected:
            misses.append(f"{result.name}: {len(unexpected)} model assertions, the first: {unexpected[0]}")
    return len(misses), misses


# cases

def reach(values, target):
    """Bands whose tuning curve holds target inside the control window, as a bit mask."""
    mask = 0
    for band in range(model_params.BANDS):
        points = [values[f"osc_band{band}_hz_{point}"] for point in range(model_params.OSC_POINTS)]
        if min(points) <= target <= max(points):
            mask |= 1 << band
    return mask


def reach_inside(values, target, margin):
    """Bands that hold target with vctrl at least margin inside the window, on the model's straight
    lines between tuning points, as a bit mask."""
    volts = [values[f"osc_volts_{point}"] for point in range(model_params.OSC_POINTS)]
    low, high = values["window_low"] + margin, values["window_high"] - margin
    mask = 0
    for band in range(model_params.BANDS):
        hz = [values[f"osc_band{band}_hz_{point}"] for point in range(model_params.OSC_POINTS)]
        ends = [_interpolate(volts, hz, low), _interpolate(volts, hz, high)]
        if min(ends) <= target <= max(ends):
            mask |= 1 << band
    return mask


def _interpolate(xs, ys, x):
    for index in range(len(xs) - 1):
        if x <= xs[index + 1] or index == len(xs) - 2:
            return ys[index] + (ys[index + 1] - ys[index]) * (x - xs[index]) / (xs[index + 1] - xs[index])


def reach_at_rails(values, target):
    """Bands that hold target somewhere from 0 V to the supply, as a bit mask.

    The model takes every band below the window along band 15's way to the floor and above it along
    band 0's way to the top, scaled to the band's own end points, and this follows it.
    """
    slowest, fastest = model_params.BANDS - 1, 0
    mask = 0
    for band in range(model_params.BANDS):
        lowest = values[f"osc_band{band}_hz_0"] * values["osc_floor_hz"] / values[f"osc_band{slowest}_hz_0"]
        highest = values[f"osc_band{band}_hz_2"] * values["osc_top_hz"] / values[f"osc_band{fastest}_hz_2"]
        if lowest <= target <= highest:
            mask |= 1 << band
    return mask


def scaled(values, factor):
    """The parameters with every tuning point, the floor and the top multiplied by factor."""
    bank = dict(values)
    for name in values:
        if TUNING_POINT.match(name) or name in ("osc_floor_hz", "osc_top_hz"):
            bank[name] = values[name] * factor
    return bank


def with_taps(values, low, high):
    """The parameters with the preset's window taps at low and high."""
    bank = dict(values)
    bank["preset_low_v"], bank["preset_high_v"] = low, high
    return bank


def no_lock_reference(values):
    """A reference in range whose nearest band at vmid runs NO_LOCK_OFFSET fast."""
    candidates = [values[f"osc_band{band}_hz_1"] / (N * NO_LOCK_OFFSET) for band in range(model_params.BANDS)]
    inside = [fref for fref in candidates if 31.25e6 <= fref <= 62.5e6]
    if not inside:
        raise LogicBenchError("no band's vmid frequency gives a reference in range for the lock timeout case")
    return min(inside, key=lambda fref: abs(fref - 40e6))


def check_never_locks(values, fref, error):
    """Raise unless every band, with vctrl at vmid and the oscillator moved by error, misses the
    target by more than NEVER_LOCK_MISS. A search that recounts leaves vctrl at a tap where the band
    lies beyond the target by the recount's spare count, so vmid is the only place it could lock."""
    target = N * fref
    for band in range(model_params.BANDS):
        miss = values[f"osc_band{band}_hz_1"] * (1 + error) / target - 1
        if abs(miss) <= NEVER_LOCK_MISS:
            raise LogicBenchError(f"band {band} with a {100 * error:+g} % error is {100 * miss:+.2f} % from "
                                  f"{target / 1e6:.2f} MHz at vmid and could lock, so the never-lock case can't run")


def lowest_band(mask):
    if not mask:
        raise LogicBenchError("no band to force")
    return (mask & -mask).bit_length() - 1


def cases(values):
    """(name, plusargs, parameters or None for the file itself) of every case."""
    bands = range(model_params.BANDS)
    points = range(model_params.OSC_POINTS)
    top = max(values[f"osc_band{band}_hz_{point}"] for band in bands for point in points)
    bottoms = sorted(min(values[f"osc_band{band}_hz_{point}"] for point in points) for band in bands)
    # the slow edge stays below the next band's bottom, so that band 15 alone reaches it
    edge_slow = min(EDGE_SLOW, math.sqrt(bottoms[1] / bottoms[0]))

    def case(name, scenario, fref, bank=None, **extra):
        arguments = {"scenario": scenario, "fref": fref, "reach": reach(bank or values, N * fref)}
        arguments.update(extra)
        return name, arguments, bank

    # up from the bottom of the range, since the model lets a band run on below the window
    stepped = {"fref_step": 62.5e6, "reach_step": reach(values, N * 62.5e6),
               "rails_step": reach_at_rails(values, N * 62.5e6)}
    fast, slow = N * 62.5e6, N * 31.25e6
    never = {"auto": 1, "quiet_us": NEVER_LOCK_US, "limit_us": NEVER_LOCK_LIMIT_US}
    for fref in (31.25e6, 62.5e6):
        check_never_locks(values, fref, NEVER_LOCK_ERROR)
    listed = [
        case("lock_31m25", "lock", 31.25e6),
        case("lock_45m", "lock", 45e6),
        case("lock_62m5", "lock", 62.5e6),
        case("edge_fast", "edge", 62.5e6, scaled(values, fast / (EDGE_FAST * top)), side="high"),
        case("edge_slow", "edge", 31.25e6, scaled(values, slow / (edge_slow * bottoms[0])), side="low"),
    ]
    taps = (values["window_low"] - TAP_TOLERANCE, values["window_high"] + TAP_TOLERANCE)
    for beyond in BEYOND:
        listed += [
            case(f"beyond_fast_{100 * beyond:g}pct", "unreachable", 62.5e6,
                 with_taps(scaled(values, fast / ((1 + beyond) * top)), *taps), side="high"),
            case(f"beyond_slow_{100 * beyond:g}pct", "unreachable", 31.25e6,
                 with_taps(scaled(values, slow / ((1 - beyond) * bottoms[0])), *taps), side="low"),
        ]
    listed += [
        case("range_high", "unreachable", RANGE_HIGH_HZ, side="high"),
        case("range_low", "unreachable", RANGE_LOW_HZ, side="low"),
        case("lol_step_auto", "lol_step", 31.25e6, auto=1, **stepped),
        case("lol_step_manual", "lol_step", 31.25e6, auto=0, **stepped),
        case("lol_error_auto", "lol_error", 62.5e6, auto=1),
        case("lol_error_manual", "lol_error", 62.5e6, auto=0),
        case("ref_stop_62m5", "ref_stop", 62.5e6),
        case("ref_stop_31m25", "ref_stop", 31.25e6, auto=1),
        case("ref_stop_62m5_0u5", "ref_stop", 62.5e6, stop_us=0.5),
        case("ref_stop_62m5_2u", "ref_stop", 62.5e6, auto=1, stop_us=2.0),
        case("ref_stop_31m25_0u5", "ref_stop", 31.25e6, auto=1, stop_us=0.5),
        case("ref_stop_31m25_2u", "ref_stop", 31.25e6, stop_us=2.0),
        case("div_dead_62m5", "div_dead", 62.5e6, side="early"),
        case("div_dead_31m25", "div_dead", 31.25e6, side="late"),
        case("div_dead_start", "div_dead", 62.5e6, side="start"),
        case("detect_62m5_fast", "detect", 62.5e6, sign=1),
        case("detect_62m5_slow", "detect", 62.5e6, sign=-1),
        case("detect_31m25_fast", "detect", 31.25e6, sign=1),
        case("detect_31m25_slow", "detect", 31.25e6, sign=-1),
        case("reg_band", "reg_band", 31.25e6, inner=reach_inside(values, N * 31.25e6, INNER_MARGIN)),
        case("reg_pump", "reg_pump", 62.5e6),
        case("reg_enable", "reg_enable", 62.5e6),
        case("reg_restart", "reg_restart", 62.5e6),
        case("reg_monitor", "reg_monitor", 31.25e6),
        case("reg_moncfg", "reg_moncfg", 62.5e6),
        case("reg_read", "reg_read", 62.5e6),
        case("gated_31m25_fast_1pct", "gated", 31.25e6, sign=1, error=0.01),
        # the error starts just late enough in a long window for that window to pass, the worst phase at tt
        case("gated_31m25_fast_1pct_late", "gated", 31.25e6, sign=1, error=0.01, offset_us=GATED_LATE_US),
        case("gated_31m25_slow_1pct", "gated", 31.25e6, sign=-1, error=0.01),
        case("gated_31m25_fast_3pct", "gated", 31.25e6, sign=1, error=0.03),
        case("gated_31m25_slow_3pct", "gated", 31.25e6, sign=-1, error=0.03),
        case("gated_62m5_fast_1pct", "gated", 62.5e6, sign=1, error=0.01),
        case("no_lock_manual", "no_lock", no_lock_reference(values), auto=0),
        case("no_lock_auto", "no_lock", no_lock_reference(values), auto=1),
        case("never_lock_error_31m25", "never_lock", 31.25e6, side="error", sign=1, error=NEVER_LOCK_ERROR, **never),
        case("never_lock_error_62m5", "never_lock", 62.5e6, side="error", sign=1, error=NEVER_LOCK_ERROR, **never),
        case("never_lock_pump", "never_lock", no_lock_reference(values), side="pump", **never),
        case("fail_return_high", "fail_return", RANGE_HIGH_HZ, fref_step=62.5e6, reach_step=reach(values, N * 62.5e6)),
        case("fail_return_low", "fail_return", RANGE_LOW_HZ, fref_step=31.25e6, reach_step=reach(values, N * 31.25e6)),
        case("quiet_62m5", "quiet", 62.5e6, jitter_ps=JITTER_PS, jitter_seed=JITTER_SEED),
        case("quiet_31m25", "quiet", 31.25e6, jitter_ps=JITTER_PS, jitter_seed=JITTER_SEED),
    ]
    for side in ("restart", "disable", "band"):
        listed.append(case(f"retry_{side}", "retry_write", RANGE_HIGH_HZ, side=side, fref_step=62.5e6,
                           forced_band=lowest_band(reach_inside(values, N * 62.5e6, INNER_MARGIN))))
    for before, first in REFERENCES.items():
        for after, second in REFERENCES.items():
            if before == after:
                continue
            step = {"fref_step": second, "reach_step": reach(values, N * second)}
            for count in SEARCH_COUNTS + (0,):
                when = f"count{count}" if count else "lock"
                for mode, auto in (("manual", 0), ("auto", 1)):
                    listed.append(case(f"step_{before}_{after}_{when}_{mode}", "ref_step", first, step_count=count,
                                       auto=auto, **step))
    return listed


def case_params(folder, name, bank, source):
    """The file a case runs on: the source itself, or a scaled copy written beside the case's log."""
    if bank is None:
        return source
    corner = next((line[len("corner "):] for line in model_params.header(source) if line.startswith("corner ")),
                  "that of the source")
    factor = bank["osc_top_hz"] / model_params.read(source)["osc_top_hz"]
    path = folder / f"{name}_params.txt"
    model_params.write(path, bank, f"{source.name} with the bank scaled by {factor:.6f} for the logic bench's case {name}",
                       corner)
    return path


def plusargs(name, arguments, params_path):
    words = [f"+name={name}", f"+params={params_path}", f"+verilator+seed+{SEED}"]
    for key, value in arguments.items():
        if key in ("reach", "reach_step", "rails_step", "inner"):
            words.append(f"+{key}={value:04x}")
        elif isinstance(value, float):
            words.append(f"+{key}={value:.9g}")
        else:
            words.append(f"+{key}={value}")
    return words


# build and runs

def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    model = sorted((ROOT / "model").glob("*.sv"))
    if not rtl or not model:
        raise LogicBenchError("rtl/*.sv or model/*.sv is missing")
    # Verilator wants a package ahead of the modules that import it
    files = rtl + model
    packages = [path for path in files if PACKAGE.search(path.read_text())]
    return packages + [path for path in files if path not in packages] + [TOP]


def build(folder):
    folder.mkdir(parents=True, exist_ok=True)
    # The logic carries no timescale of its own. The model's delays are reals worked out as it runs,
    # which Verilator can't size when it builds, hence ZERODLY.
    command = ["verilator", "--binary", "--timing", "-j", str(BUILD_JOBS), "--top-module", "logic_tb",
               "--timescale", "1ps/1fs", "-Wno-fatal", "-Wno-ZERODLY",
               "-I" + str(BENCH), "-I" + str(ROOT / "rtl"), "-I" + str(ROOT / "model"),
               "--Mdir", str(folder / "obj"), "-o", "logic_tb"] + [str(path) for path in sources()]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "build.log").write_text(run.stdout + run.stderr)
    binary = folder / "obj" / "logic_tb"
    if run.returncode or not binary.is_file():
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-30:])
        raise LogicBenchError(f"Verilator build failed (exit {run.returncode}):\n{tail}")
    return binary


def run_case(binary, folder, name, arguments, params_path):
    run = subprocess.run([str(binary)] + plusargs(name, arguments, params_path), cwd=folder,
                         capture_output=True, text=True)
    text = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(text)
    for line in text.splitlines():
        if line.startswith(("PASS", "FAIL", "INFO")):
            print(line)
    try:
        result = parse_case(name, text)
    except LogicBenchError as error:
        result = CaseResult(name, missed=[f"did not finish (exit {run.returncode}): {error}"])
        print(f"FAIL {name}: {result.missed[0]}")
    if run.returncode and not result.missed:
        result.missed.append(f"exit {run.returncode}")
    if result.assertions:
        print(f"INFO {name}: {len(result.assertions)} model assertions, the first: {result.assertions[0]}")
    return result


def run_reset_test(folder):
    run = subprocess.run([sys.executable, str(RESET_TEST), str(folder / "reset")], cwd=ROOT,
                         capture_output=True, text=True)
    if run.returncode:
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-20:])
        raise LogicBenchError(f"the reset test failed (exit {run.returncode}):\n{tail}")
    return parse_x_outputs(run.stdout)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="build folder (default $SIGNOFF_DIR/logic)")
    parser.add_argument("--params", default=str(PARAMS), help="model parameter file")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = parser.parse_args()
    try:
        if args.folder:
            folder = Path(args.folder)
        elif os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"]) / "logic"
        else:
            raise LogicBenchError("give a build folder or set SIGNOFF_DIR")
        folder = folder.resolve()
        params_path = Path(args.params).resolve()
        values = model_params.read(params_path)
        listed = cases(values)
        if args.case:
            unknown = set(args.case) - {name for name, _, _ in listed}
            if unknown:
                raise LogicBenchError(f"unknown case {', '.join(sorted(unknown))}")
            listed = [entry for entry in listed if entry[0] in args.case]

        binary = build(folder)
        built = cpu_seconds()
        print(f"info: the Verilator build took {built:.0f} s of CPU")
        results = [run_case(binary, folder, name, arguments, case_params(folder, name, bank, params_path))
                   for name, arguments, bank in listed]
        print(f"info: {len(results)} cases took {cpu_seconds() - built:.0f} s of CPU")
        failures, misses = summarise(results)
        for miss in misses:
            print(f"miss: {miss}")
        print(f"failures = {failures}")

        before = cpu_seconds()
        x_outputs = run_reset_test(folder)
        print(f"info: the reset test took {cpu_seconds() - before:.0f} s of CPU")
        print(f"x_outputs = {x_outputs}")
    except (LogicBenchError, model_params.ParamsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"bench_cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

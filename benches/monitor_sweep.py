"""The monitor's missed errors over a sweep of oscillator errors, and the model's rows with the monitor gated."""

import argparse
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_runs  # noqa: E402
from common import ROOT, BenchError  # noqa: E402

SIZES = tuple(step / 200 for step in range(1, 11))
SIGNS = ("+", "-")
KINDS = ("persistent", "stepped")
REFERENCES = (31.25e6, 62.5e6)
# ten times the detection row's limit, 625 reference cycles at 31.25 MHz
OBSERVE_US = 20.0
# the smallest held error that the counting detector must see with the monitor gated
HELD = 0.01
MODES = {"running": 1, "gated": 0}
TIMES = {"flag_us": "error_flag_us", "lol_us": "error_lol_us", "lock_drop_us": "error_lock_drop_us"}
LABEL = 48


# Parameter file

def find_params(path):
    """Bench blocks' parameter file: path itself, or the one model_params.txt under a run folder."""
    path = Path(path)
    if path.is_file():
        return path.resolve()
    if not path.is_dir():
        raise BenchError(f"{path} is neither a parameter file nor a run folder")
    found = sorted(path.rglob("model_params.txt"))
    if len(found) != 1:
        raise BenchError(f"{len(found)} model_params.txt under {path}, exactly one expected")
    return found[0].resolve()


def params_header(text):
    """The run line and the corner's name from the first two comment lines of a parameter file."""
    lines = text.split("\n")
    if len(lines) < 2 or not lines[0].startswith("# "):
        raise BenchError("the parameter file does not begin with its run line")
    corner = re.match(r"# corner (\w+)(,|$)", lines[1])
    if not corner:
        raise BenchError(f"the parameter file's second line names no corner: {lines[1]!r}")
    return lines[0][2:], corner[1]


# Figures from a log

def optional_time(text, name):
    """The one value of 'name = value', in us, or None for 'none'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} values of {name} in the model's log, one expected")
    if found[0] == "none":
        return None
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} in the model's log is neither a time nor none") from None
    if not (math.isfinite(value) and value >= 0):
        raise BenchError(f"{name} = {found[0]} in the model's log is not a time from the error")
    return value


def error_figures(text, kind, size):
    """Times from the error to mon_flag, lol and the fall of lock (None where it never came), the
    hits captured and the assertions raised, from one run of the error scenario."""
    stopped = re.search(r"(?m)^(no lock within|not locked and quiet|unknown error kind).*$", text)
    if stopped:
        raise BenchError(stopped[0])
    kinds = re.findall(r"(?m)^error_kind = (\S+)$", text)
    if kinds != [kind]:
        raise BenchError(f"the model's log gives the error kinds {kinds}, not {kind}")
    logged = model_runs.figure(text, "error_size")
    if abs(logged - size) > 5e-5:
        raise BenchError(f"the model's log gives an error of {logged}, not {size}")
    observe = model_runs.figure(text, "observe_us")
    found = {"observe_us": observe}
    for key, name in TIMES.items():
        value = optional_time(text, name)
        if value is not None and value > observe + 1e-3:
            raise BenchError(f"{name} = {value} lies past the observation of {observe} us")
        found[key] = value
    found["hits"] = int(model_runs.figure(text, "error_hits"))
    found["assertions"] = model_runs.assertion_count(text)
    return found


def check_gated(text):
    """A gated run must show the CTRL write reading back a cleared monitor enable, and mon_en never rising."""
    written = re.findall(r"(?m)^ctrl_monitor_enable = (\S+)$", text)
    if not written:
        raise BenchError("the gated run's log shows no CTRL write")
    if any(value != "0" for value in written):
        raise BenchError(f"CTRL read back monitor enables {written} in a gated run")
    rises = model_runs.figure(text, "mon_en_rises")
    if rises != 0:
        raise BenchError(f"mon_en rose {rises:g} times in a gated run")


# Worst picks

def worst_time(times):
    """The latest of the times, or None (never) when any of them is None."""
    if not times:
        raise BenchError("no times to pick the worst of")
    if any(time is None for time in times):
        return None
    return max(times)


def missed(results):
    """The cases whose mon_flag never came, in the sweep's order."""
    return [case for case, found in results.items() if found["flag_us"] is None]


# Runs

def cases():
    return [(kind, fref, sign, size) for kind in KINDS for fref in REFERENCES for size in SIZES for sign in SIGNS]


def signed(sign, size):
    return size if sign == "+" else -size


def run_all(image, params, folder, runs, jobs):
    """Run each (log name, plusargs) of runs, jobs at a time, and return the logs' texts in order."""
    folder.mkdir(parents=True, exist_ok=True)

    def one(run):
        name, plusargs = run
        return model_runs.simulate(image, params, plusargs, folder / f"{name}.log")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, runs))


def sweep(image, params, folder, jobs, observe_us):
    """Every case of the sweep with the monitor running, as case -> error_figures."""
    runs = []
    for kind, fref, sign, size in cases():
        plusargs = {"scenario": "error", "fref": f"{fref:.9g}", "error": f"{signed(sign, size):.4f}", "kind": kind,
                    "observe_us": f"{observe_us:g}"}
        runs.append((f"{kind}_{sign}{100 * size:g}pct_{fref / 1e6:g}MHz", plusargs))
    texts = run_all(image, params, folder, runs, jobs)
    return {case: error_figures(text, case[0], signed(case[2], case[3])) for case, text in zip(cases(), texts)}


def both_ways(image, params, folder, jobs, observe_us):
    """The rows lock_time, monitor_detect (3 %) and monitor_quiet_model with the monitor running and gated."""
    runs, keys = [], []
    for mode, monitor in MODES.items():
        for fref in model_runs.LOCK_REFERENCES:
            keys.append((mode, "lock", fref, ""))
            runs.append((f"{mode}_lock_{fref / 1e6:g}MHz", {"scenario": "lock", "fref": f"{fref:.9g}", "monitor": monitor}))
        for fref in REFERENCES:
            for scenario, size in (("detect", model_runs.PULL), ("held", HELD)):
                for sign in SIGNS:
                    keys.append((mode, scenario, fref, sign))
                    runs.append((f"{mode}_{scenario}_{sign}{100 * size:g}pct_{fref / 1e6:g}MHz",
                                 {"scenario": "error", "fref": f"{fref:.9g}", "error": f"{signed(sign, size):.4f}",
                                  "kind": "persistent", "observe_us": f"{observe_us:g}", "monitor": monitor}))
            keys.append((mode, "quiet", fref, ""))
            runs.append((f"{mode}_quiet_{fref / 1e6:g}MHz",
                         {"scenario": "quiet", "fref": f"{fref:.9g}", "jitter_ps": model_runs.JITTER_PS,
                          "quiet_us": model_runs.QUIET_US, "seed": model_runs.SEED, "monitor": monitor}))
    texts = run_all(image, params, folder, runs, jobs)
    found = {}
    for key, text in zip(keys, texts):
        mode, scenario, fref, sign = key
        if mode == "gated":
            check_gated(text)
        if scenario == "lock":
            figures = model_runs.lock_figures(text)
        elif scenario in ("detect", "held"):
            figures = error_figures(text, "persistent", signed(sign, model_runs.PULL if scenario == "detect" else HELD))
        else:
            figures = model_runs.quiet_figures(text)
            figures["lol_rises"] = int(model_runs.figure(text, "quiet_lol_rises"))
        figures["assertions"] = model_runs.assertion_count(text)
        found[key] = figures
    return found


# Tables

def shown(time):
    return "never" if time is None else f"{time:.3f} us"


def percent(sign, size):
    return f"{sign}{100 * size:.1f} %"


def errors_table(results, observe_us):
    lines = [f"{'Error':>8}  {'Kind':<10}  {'Reference':>10}  {'mon_flag':>10}  {'lol':>10}  {'lock falls':>10}  "
             f"{'Hits':>5}  {'Assertions':>10}"]
    for (kind, fref, sign, size), found in results.items():
        lines.append(f"{percent(sign, size):>8}  {kind:<10}  {fref / 1e6:>6.2f} MHz  {shown(found['flag_us']):>10}  "
                     f"{shown(found['lol_us']):>10}  {shown(found['lock_drop_us']):>10}  {found['hits']:>5}  "
                     f"{found['assertions']:>10}")
    lines += ["", f"Missed, no mon_flag within {observe_us:g} us of the error:"]
    lines += [f"  {percent(sign, size)} {kind} at {fref / 1e6:g} MHz" for kind, fref, sign, size in missed(results)] or ["  none"]
    return lines


def gated_table(found, observe_us):
    def row(label, scenario, fref, sign, text):
        cells = [text(found[mode, scenario, fref, sign]) for mode in MODES]
        return f"{label:<{LABEL}}  {cells[0]:>10}  {cells[1]:>10}"

    lines = [f"{'Figure':<{LABEL}}  {'Running':>10}  {'Gated':>10}"]
    for fref in model_runs.LOCK_REFERENCES:
        lines.append(row(f"Reset to lock, {fref / 1e6:g} MHz", "lock", fref, "", lambda f: f"{f['lock_us']:.3f} us"))
    worst = [max(found[mode, "lock", fref, ""]["lock_us"] for fref in model_runs.LOCK_REFERENCES) for mode in MODES]
    lines.append(f"{'Reset to lock, worst (lock_time)':<{LABEL}}  {worst[0]:>7.3f} us  {worst[1]:>7.3f} us")
    for fref in REFERENCES:
        for sign in SIGNS:
            lines.append(row(f"mon_flag after {percent(sign, model_runs.PULL)}, {fref / 1e6:g} MHz", "detect", fref, sign,
                             lambda f: shown(f["flag_us"])))
            lines.append(row(f"lol after {percent(sign, model_runs.PULL)}, {fref / 1e6:g} MHz", "detect", fref, sign,
                             lambda f: shown(f["lol_us"])))
    for label, key in (("mon_flag", "flag_us"), ("lol", "lol_us")):
        cells = [shown(worst_time([found[mode, "detect", fref, sign][key] for fref in REFERENCES for sign in SIGNS]))
                 for mode in MODES]
        lines.append(f"{f'{label} after 3 %, worst':<{LABEL}}  {cells[0]:>10}  {cells[1]:>10}")
    for fref in REFERENCES:
        for sign in SIGNS:
            lines.append(row(f"lol after {percent(sign, HELD)}, {fref / 1e6:g} MHz", "held", fref, sign,
                             lambda f: shown(f["lol_us"])))
    cells = [shown(worst_time([found[mode, "held", fref, sign]["lol_us"] for fref in REFERENCES for sign in SIGNS]))
             for mode in MODES]
    lines.append(f"{f'lol after {100 * HELD:g} %, worst':<{LABEL}}  {cells[0]:>10}  {cells[1]:>10}")
    for label, key in (("mon_flag rises", "flags"), ("mon_hit captures", "hits"), ("lol rises", "lol_rises"),
                       ("lock falls", "lock_drops")):
        for fref in REFERENCES:
            lines.append(row(f"{label} in {model_runs.QUIET_US:g} us of lock, {fref / 1e6:g} MHz", "quiet", fref, "",
                             lambda f: str(f[key])))
    total = [sum(figures["assertions"] for key, figures in found.items() if key[0] == mode) for mode in MODES]
    lines.append(f"{'Model assertions, every run':<{LABEL}}  {total[0]:>10}  {total[1]:>10}")
    lines += ["", f"The 3 % and {100 * HELD:g} % errors hold the pump from lock and are watched for {observe_us:g} us. The quiet runs take "
              f"{model_runs.JITTER_PS:g} ps rms reference jitter, seed {model_runs.SEED}."]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="bench blocks' parameter file, or a run folder that holds one")
    parser.add_argument("--out", default=str(ROOT / "build" / "monitor_sweep"),
                        help="folder for the tables, one subfolder a corner")
    parser.add_argument("--gated", action="store_true",
                        help="run the rows with the monitor running and gated rather than the sweep")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--observe-us", type=float, default=OBSERVE_US)
    options = parser.parse_args(argv)
    try:
        params = find_params(options.params)
        run_line, corner = params_header(params.read_text())
        folder = Path(options.out).resolve() / corner
        image = model_runs.compile_bench(folder / "image")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        name = "gated" if options.gated else "errors"
        runs, table = (both_ways, gated_table) if options.gated else (sweep, errors_table)
        found = runs(image, params, folder / name, options.jobs, options.observe_us)
        body = table(found, options.observe_us)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    except BenchError as error:
        print(f"monitor_sweep: {error}", file=sys.stderr)
        return 1
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    assertions = sum(figures["assertions"] for figures in found.values())
    head = [f"Model on {params}", f"({run_line})", f"Corner {corner}", ""]
    path = folder / f"{name}.txt"
    path.write_text("\n".join(head + body) + "\n")
    print("\n".join(head + body), flush=True)
    print(f"info: {len(found)} model runs took {cpu:.0f} s of CPU; table in {path}", file=sys.stderr)
    if assertions:
        print(f"monitor_sweep: the model raised {assertions} assertions, so the cases that show them mean nothing",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

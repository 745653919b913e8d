"""The model's runs for bench blocks (lock, detect, quiet) and the step runs, in Icarus Verilog."""

import math
import re
import subprocess
from pathlib import Path

import measure
from common import ROOT, BenchError

MODEL = ROOT / "model"
# the package first, then every block, then the top
MODEL_SOURCES = [MODEL / f"{name}.sv" for name in (
    "pll_params", "pll_delay", "pll_refbuf", "pll_pfd", "pll_bias", "pll_cp", "pll_lf", "pll_vco", "pll_div",
    "pll_mon", "pll_obuf", "pll_model")]
BLOCKS_BENCH = MODEL / "bench" / "blocks_tb.sv"
STEP_BENCH = MODEL / "bench" / "step_tb.sv"

LOCK_REFERENCES = (31.25e6, 40e6, 50e6, 62.5e6)
MONITOR_REFERENCES = (31.25e6, 62.5e6)
PULL = 0.03
JITTER_PS = 15.0
QUIET_US = 200.0
SEED = 20261221

ASSERTION = re.compile(r"(?m)^model assertion:")
FATAL = re.compile(r"(?m)^(FATAL|%Fatal|%Error|ERROR)\b|\bsyntax error\b")


def control_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "pll_ctrl.sv" for path in sources):
        raise BenchError("rtl/pll_ctrl.sv is missing, and the model runs around it")
    return sources


def compile_bench(folder, bench=BLOCKS_BENCH, sources=None, control=True):
    """Compile a model testbench with iverilog into folder and return the image. Without control,
    the blocks are compiled alone, without pll_model and the logic."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if control:
        files = MODEL_SOURCES + list(control_sources() if sources is None else sources) + [bench]
    else:
        files = MODEL_SOURCES[:-1] + [bench]
    for path in files:
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    image = folder / f"{Path(bench).stem}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in files],
                          capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on the model's {Path(bench).stem}:\n{done.stdout}{done.stderr}")
    return image


def simulate(image, params, plusargs, log):
    """Run one scenario and return its log. A fatal, a crash or an unfinished run raises."""
    params = Path(params)
    if not params.is_file():
        raise BenchError(f"the model's parameter file {params} is missing")
    command = ["vvp", "-n", str(image), f"+params={params}"] + [f"+{name}={value}" for name, value in plusargs.items()]
    done = subprocess.run(command, capture_output=True, text=True, cwd=Path(image).parent)
    text = done.stdout + done.stderr
    Path(log).write_text(text)
    check_log(text, done.returncode, log)
    return text


def check_log(text, returncode, name):
    if returncode != 0 or FATAL.search(text):
        tail = "\n".join(text.strip().split("\n")[-6:])
        raise BenchError(f"the model run {name} failed (exit {returncode}):\n{tail}")
    if not re.search(r"(?m)^model_assertions = \d+$", text):
        tail = "\n".join(text.strip().split("\n")[-6:])
        raise BenchError(f"the model run {name} did not finish:\n{tail}")


# Figures from a log

def figure(text, name):
    """The one value printed as 'name = value'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} values of {name} in the model's log, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} in the model's log is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} = {found[0]} in the model's log is not finite")
    return value


def assertion_count(text):
    return len(ASSERTION.findall(text))


def lock_figures(text):
    """Lock time from reset release, and the band, pump step and vctrl at lock."""
    if re.search(r"(?m)^no lock within", text):
        raise BenchError(re.search(r"(?m)^no lock within.*$", text)[0])
    return {
        "lock_us": figure(text, "lock_us"),
        "band": int(figure(text, "lock_band")),
        "step": int(figure(text, "lock_icp")),
        "vctrl": figure(text, "lock_vctrl"),
    }


def detect_figures(text):
    """Time from the pull to mon_flag for the high pull and the low one, in that order."""
    missed = re.search(r"(?m)^(no flag within|not locked with).*$", text)
    if missed:
        raise BenchError(missed[0])
    times = {}
    for sign, value in re.findall(r"(?m)^detect_us ([+-])0\.030 = (\S+)$", text):
        if sign in times:
            raise BenchError(f"two detection times for the {sign} pull in the model's log")
        times[sign] = float(value)
    if set(times) != {"+", "-"}:
        raise BenchError("the model's log lacks a detection time for each sign of the pull")
    return times["+"], times["-"]


def quiet_figures(text):
    return {name: int(figure(text, f"quiet_{name}")) for name in ("flags", "hits", "lock_drops")}


def combine(locks, detects, quiets, assertions):
    """Figures of bench blocks from the runs: worst lock time, worst detection, flags and assertions summed."""
    if not locks or not detects or not quiets:
        raise BenchError("a scenario of the model gave no run")
    return {
        "lock_time_us": max(lock["lock_us"] for lock in locks.values()),
        "mon_detect_us": max(max(pair) for pair in detects.values()),
        "mon_false_flags": sum(quiet["flags"] for quiet in quiets.values()),
        "mon_quiet_hits": sum(quiet["hits"] for quiet in quiets.values()),
        "mon_quiet_lock_drops": sum(quiet["lock_drops"] for quiet in quiets.values()),
        "model_assertions": sum(assertions),
        "locks": locks,
    }


# Runs

def run_model(setup, path, folder=None, sources=None):
    """Run the model's scenarios on the parameter file at path and return bench blocks' figures.

    setup is the bench's Setup (its folder, $SIGNOFF_DIR, takes the build and the logs) or None when
    folder is given. sources replaces rtl/*.sv for the control logic. Returns a dict with
    lock_time_us (worst over 31.25, 40, 50 and 62.5 MHz, reset release to lock, search included),
    mon_detect_us (worst of +3 % and -3 % at 31.25 and 62.5 MHz), mon_false_flags (mon_flag rises in
    200 us of lock with 15 ps rms reference jitter at each of 31.25 and 62.5 MHz),
    mon_quiet_hits (mon_hit captures in those runs), mon_quiet_lock_drops, model_assertions (over every run), and locks, which maps each reference in Hz
    to {"lock_us", "band", "step", "vctrl"} at lock. Any failed, unfinished or unreadable run raises
    BenchError."""
    folder = Path(folder if folder is not None else setup.folder) / "model"
    image = compile_bench(folder, BLOCKS_BENCH, sources)
    assertions = []

    def run(scenario, fref, **extra):
        log = folder / f"{scenario}_{fref / 1e6:g}MHz.log"
        text = simulate(image, path, {"scenario": scenario, "fref": f"{fref:.9g}", **extra}, log)
        assertions.append(assertion_count(text))
        return text

    locks = {fref: lock_figures(run("lock", fref)) for fref in LOCK_REFERENCES}
    detects = {fref: detect_figures(run("detect", fref, error=PULL)) for fref in MONITOR_REFERENCES}
    quiets = {fref: quiet_figures(run("quiet", fref, jitter_ps=JITTER_PS, quiet_us=QUIET_US, seed=SEED))
              for fref in MONITOR_REFERENCES}
    return combine(locks, detects, quiets, assertions)


# Lock trace

TRACE_COLUMNS = ("time_ps", "vctrl_v", "band", "rst_n", "preset", "lock", "mon_en")


def read_trace(path):
    """The model's state at each reference edge, from a file that blocks_tb wrote under +trace. Returns
    time_s, vctrl_v and band, rst_n, preset, lock and mon_en as lists, one entry an edge."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the model's trace {path} is missing")
    lines = path.read_text().split("\n")
    if lines[0].split() != list(TRACE_COLUMNS):
        raise BenchError(f"{path} does not begin with the trace's columns ({' '.join(TRACE_COLUMNS)})")
    columns = {name: [] for name in TRACE_COLUMNS}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(fields[0]), float(fields[1])] + [int(field) for field in fields[2:]]
        except ValueError:
            values = []
        if len(fields) != len(TRACE_COLUMNS) or len(values) != len(TRACE_COLUMNS) or not all(map(math.isfinite, values)):
            raise BenchError(f"line {number} of {path} is not a time, a voltage and five codes: {line!r}")
        if not 0 <= values[2] <= 15 or any(flag not in (0, 1) for flag in values[3:]):
            raise BenchError(f"line {number} of {path} holds a band or a flag out of range: {line!r}")
        for name, value in zip(TRACE_COLUMNS, values):
            columns[name].append(value)
    times = columns.pop("time_ps")
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path} holds {len(times)} edges, not two or more in rising time")
    return {"time_s": [time_ * 1e-12 for time_ in times], **columns}


def run_lock_trace(path, folder, fref):
    """The model's lock from reset at fref on the parameter file at path, with its state at each reference
    edge. Returns the lock figures (as lock_figures) and the trace (as read_trace)."""
    # vvp runs in the image's folder, so both files are named in full
    folder, path = Path(folder).resolve(), Path(path).resolve()
    image = compile_bench(folder)
    trace = folder / f"lock_trace_{fref / 1e6:g}MHz.txt"
    trace.unlink(missing_ok=True)
    text = simulate(image, path, {"scenario": "lock", "fref": f"{fref:.9g}", "trace": trace},
                    folder / f"lock_trace_{fref / 1e6:g}MHz.log")
    if assertion_count(text):
        raise BenchError(f"{assertion_count(text)} model assertions in the traced lock run")
    return lock_figures(text), read_trace(trace)


# Step runs

# only the blocks that a step run places, so that no other block is elaborated as a top and asks
# the step file for its entries
STEP_SOURCES = [MODEL / f"{name}.sv" for name in (
    "pll_params", "pll_delay", "pll_refbuf", "pll_pfd", "pll_cp", "pll_lf", "pll_vco", "pll_div")]
STEP_NAMES = ("corner_vdd", "window_low", "window_high", "div_delay_s", "refbuf_delay_s", "pfd_reset_s",
              "lf_r1_ohm", "lf_c1_f", "lf_c2_f", "cp_offset_c")
STEP_NAMES += tuple(f"cp_{side}_a_{step}" for step in range(4) for side in ("up", "dn"))
CURVE_MAX = 33


def curve_names(band, points):
    return [name for point in range(points)
            for name in (f"osc_band{band}_curve_v_{point}", f"osc_band{band}_curve_hz_{point}")]


def write_step_params(path, values, band, curve, run, corner):
    """Write a step file: the entries of STEP_NAMES from values and band's curve of (vctrl, Hz) points,
    which must rise in both. The first comment lines name the run and the corner."""
    missing = [name for name in STEP_NAMES if name not in values]
    unknown = sorted(set(values) - set(STEP_NAMES))
    if missing or unknown:
        raise BenchError(f"the step file's entries: missing {missing}, unknown {unknown}")
    if not 0 <= band <= 15:
        raise BenchError(f"band {band} is not 0 to 15")
    points = sorted(curve)
    if not 2 <= len(points) <= CURVE_MAX:
        raise BenchError(f"a step file holds 2 to {CURVE_MAX} curve points, not {len(points)}")
    entries = dict(values)
    for point, (volts, frequency) in enumerate(points):
        entries[f"osc_band{band}_curve_v_{point}"] = volts
        entries[f"osc_band{band}_curve_hz_{point}"] = frequency
    for name, value in entries.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise BenchError(f"the step file's {name} is {value!r}")
    if any(b[0] <= a[0] or b[1] <= a[1] for a, b in zip(points, points[1:])):
        raise BenchError(f"band {band}'s curve does not rise with vctrl: {points}")
    for label, text in (("run", run), ("corner", corner)):
        if not text or "\n" in text:
            raise BenchError(f"the {label} line must be one line of text, got {text!r}")
    lines = [f"# {run}", f"# corner {corner}"] + [f"{name} {value:.12g}" for name, value in entries.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return len(points)


def compile_step(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = STEP_SOURCES + [STEP_BENCH]
    for path in files:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    image = folder / "step_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "step_tb", "-o", str(image)] + [str(path) for path in files],
                          capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on the model's step_tb:\n{done.stdout}{done.stderr}")
    return image


def step_phases(text):
    """t_fb - t_ref at the detector for each reference edge of a step run's log, in seconds."""
    reference = [float(value) for value in re.findall(r"(?m)^ref_edge_s = (\S+)$", text)]
    feedback = [float(value) for value in re.findall(r"(?m)^fb_edge_s = (\S+)$", text)]
    if not reference or not feedback:
        raise BenchError(f"the step run gave {len(reference)} reference and {len(feedback)} feedback edges")
    try:
        return [float(error) for error in measure.pair_edges(reference, feedback)]
    except measure.MeasureError as error:
        raise BenchError(f"the step run's edges: {error}") from None


def run_step(path, folder, reference_edges, band, step, vctrl, c1, start=0.0, count=0, error=0.0, curve_points=0):
    """Phase error per reference cycle of the model started in a given state, the logic bypassed.

    The analog blocks start with the band and pump step fixed, the preset off, vctrl and C1's
    voltage as given at 1 ps and the divider at count, and the oscillator starts at start (s), its
    frequency scaled by 1 + error. The reference rises at ref_in at each of reference_edges (s, in
    order). path is a step file with band's curve of curve_points points, or bench blocks' whole
    file when curve_points is 0. Returns t_fb - t_ref at the detector for each reference edge (s,
    feedback late positive)."""
    folder = Path(folder)
    image = compile_step(folder)
    edges = folder / "reference_edges.txt"
    edges.write_text("".join(f"{edge:.15e}\n" for edge in reference_edges))
    plusargs = {"edges": edges, "band": band, "step": step, "vctrl": f"{vctrl:.12g}", "c1": f"{c1:.12g}",
                "start_ps": f"{start * 1e12:.6f}", "count": count, "osc_error": f"{error:.12g}"}
    if curve_points:
        plusargs.update(curve_band=band, curve_points=curve_points)
    text = simulate(image, path, plusargs, folder / "step.log")
    if assertion_count(text):
        raise BenchError(f"{assertion_count(text)} model assertions in the step run; see {folder / 'step.log'}")
    phases = step_phases(text)
    if len(phases) != len(reference_edges):
        raise BenchError(f"the step run saw {len(phases)} of its {len(reference_edges)} reference edges")
    return phases

"""The model's parameter file: one "name value" pair a line in SI units, # for comments."""

import math
from pathlib import Path

BANDS = 16
OSC_POINTS = 3
PUMP_STEPS = 4
MONITOR_REFERENCES = (62.5e6, 31.25e6)


def _names():
    names = ["corner_vdd", "window_low", "window_high"]
    names += [f"osc_volts_{point}" for point in range(OSC_POINTS)]
    names += [f"osc_band{band}_hz_{point}" for band in range(BANDS) for point in range(OSC_POINTS)]
    names += ["osc_floor_hz", "osc_top_hz", "div_delay_s", "refbuf_delay_s", "pfd_reset_s"]
    for step in range(PUMP_STEPS):
        names += [f"cp_up_a_{step}", f"cp_dn_a_{step}"]
    names += ["cp_offset_c"]
    names += ["lf_r1_ohm", "lf_c1_f", "lf_c2_f"]
    names += ["preset_mid_v", "preset_low_v", "preset_high_v", "preset_r_ohm", "preset_settle_s"]
    for index in range(len(MONITOR_REFERENCES)):
        names += [f"mon_fref_hz_{index}", f"mon_late_s_{index}", f"mon_early_s_{index}"]
    names += ["bias_start_s", "obuf_delay_s"]
    return tuple(names)


NAMES = _names()


class ParamsError(ValueError):
    """A parameter file or set that the model can't use."""


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParamsError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ParamsError(f"{name} is not finite: {value!r}")
    return number


def check(values):
    """The values as floats, in the file's order, or an error naming every missing or unknown name."""
    missing = [name for name in NAMES if name not in values]
    unknown = sorted(set(values) - set(NAMES))
    if missing or unknown:
        parts = []
        if missing:
            parts.append(f"missing {', '.join(missing)}")
        if unknown:
            parts.append(f"unknown {', '.join(unknown)}")
        raise ParamsError("; ".join(parts))
    return {name: _number(name, values[name]) for name in NAMES}


def write(path, values, run, corner):
    """Write the file, with the bench run and the corner in its first comment lines."""
    checked = check(values)
    for label, text in (("run", run), ("corner", corner)):
        if not text or "\n" in text:
            raise ParamsError(f"the {label} line must be one line of text, got {text!r}")
    lines = [f"# {run}", f"# corner {corner}"]
    lines += [f"{name} {value:.9g}" for name, value in checked.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """The parameters of a file, as name -> float."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamsError(f"cannot read the parameter file {path}: {error.strerror or error}") from None
    values = {}
    for number, line in enumerate(text.split("\n"), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split()
        if len(fields) != 2:
            raise ParamsError(f"{path}:{number}: expected 'name value', got {line!r}")
        name, value = fields
        if name in values:
            raise ParamsError(f"{path}:{number}: {name} is given twice")
        values[name] = value
    try:
        return check(values)
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}") from None


def header(path):
    """The comment lines at the top of a file, without their '#'."""
    lines = []
    for line in Path(path).read_text().split("\n"):
        if not line.startswith("#"):
            break
        lines.append(line[1:].strip())
    return lines

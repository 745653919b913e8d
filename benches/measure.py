"""Measurements on ngspice transient results for the PLL benches."""

import math
import re
from pathlib import Path

import numpy as np

VCTRL_LOW = 0.45
VCTRL_HIGH = 1.25
VCTRL_TOLERANCE = 1e-6

_DATA_MARKER = re.compile(rb"^(Binary|Values):[ \t]*\r?\n", re.MULTILINE)


class MeasureError(ValueError):
    """A measurement that cannot be made from its input."""


# Input checks

def _series(name, values, minimum=1):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} points, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds non-finite values")
    return array


def _scalar(name, value):
    if value is None:
        raise MeasureError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {number}")
    return number


def _positive(name, value):
    number = _scalar(name, value)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, got {number}")
    return number


def _trace(t, v, v_name="v"):
    time = _series("t", t, minimum=2)
    values = _series(v_name, v, minimum=2)
    if time.size != values.size:
        raise MeasureError(f"t has {time.size} points but {v_name} has {values.size}")
    if np.any(np.diff(time) < 0):
        raise MeasureError("t decreases")
    if time[-1] <= time[0]:
        raise MeasureError("t spans no time")
    return time, values


def _window(time, start, stop):
    start = float(time[0]) if start is None else _scalar("start", start)
    stop = float(time[-1]) if stop is None else _scalar("stop", stop)
    if stop <= start:
        raise MeasureError(f"window is empty: start {start:g} s, stop {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start:g} s to {stop:g} s leaves the data, "
            f"which covers {time[0]:g} s to {time[-1]:g} s"
        )
    return start, stop


# Raw files

def read_raw(path, scale="time"):
    """Read one real plot from an ngspice raw file, binary or ASCII, as lowercased name -> array. scale
    is the plot's running vector, time for a transient and frequency for a noise analysis."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read raw file {path}: {error.strerror or error}") from None
    if not data:
        raise MeasureError(f"raw file {path} is empty")

    marker = _DATA_MARKER.search(data)
    if marker is None:
        raise MeasureError(f"raw file {path} has no 'Binary:' or 'Values:' line")
    try:
        header = data[: marker.start()].decode("ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"raw file {path} has a header that is not text") from None
    fields, names = _parse_header(path, header)

    flags = fields.get("flags", "real").lower().split()
    if "complex" in flags:
        raise MeasureError(f"raw file {path} holds complex data; only real transient plots are read")
    if "real" not in flags:
        raise MeasureError(f"raw file {path} has unknown flags {fields['flags']!r}")

    count = _header_count(path, fields, "no. points")
    if count == 0:
        raise MeasureError(f"raw file {path} holds no points")

    body = data[marker.end():]
    if marker.group(1) == b"Binary":
        table = _binary_table(path, body, count, len(names))
    else:
        table = _ascii_table(path, body, count, len(names))

    columns = {}
    for index, name in enumerate(names):
        key = name.lower()
        if key in columns:
            raise MeasureError(f"raw file {path} names {key!r} twice")
        column = table[:, index].copy()
        if not np.all(np.isfinite(column)):
            raise MeasureError(f"raw file {path} has non-finite values in {key!r}")
        columns[key] = column

    if scale not in columns:
        raise MeasureError(f"raw file {path} has no {scale} vector; it is not the plot expected")
    if np.any(np.diff(columns[scale]) < 0):
        raise MeasureError(f"raw file {path} has {scale} running backwards")
    return columns


def _parse_header(path, header):
    fields = {}
    names = []
    in_variables = False
    for line in header.splitlines():
        if not line.strip():
            continue
        if in_variables and line[:1].isspace():
            parts = line.split()
            if len(parts) < 2 or parts[0] != str(len(names)):
                raise MeasureError(f"raw file {path} has a garbled variable line {line.strip()!r}")
            names.append(parts[1])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"raw file {path} has a garbled header line {line.strip()!r}")
        key = key.strip().lower()
        in_variables = key == "variables"
        fields[key] = value.strip()

    if "no. variables" not in fields:
        raise MeasureError(f"raw file {path} has no 'No. Variables' line; it is not an ngspice raw file")
    expected = _header_count(path, fields, "no. variables")
    if expected == 0 or len(names) != expected:
        raise MeasureError(f"raw file {path} lists {len(names)} variables but its header says {expected}")
    return fields, names


def _header_count(path, fields, key):
    text = fields.get(key)
    if text is None:
        raise MeasureError(f"raw file {path} has no {key!r} line")
    try:
        count = int(text)
    except ValueError:
        raise MeasureError(f"raw file {path} has a garbled {key!r} value {text!r}") from None
    if count < 0:
        raise MeasureError(f"raw file {path} has a negative {key!r} value {count}")
    return count


def _binary_table(path, body, count, width):
    expected = count * width * 8
    if len(body) < expected:
        raise MeasureError(
            f"raw file {path} is truncated: {len(body)} data bytes, its header promises {expected}"
        )
    if len(body) > expected:
        _extra_data(path, body[expected:].lstrip())
    return np.frombuffer(body[:expected], dtype="<f8").reshape(count, width)


def _ascii_table(path, body, count, width):
    try:
        tokens = body.decode("ascii").split()
    except UnicodeDecodeError:
        raise MeasureError(f"raw file {path} has values that are not text") from None
    expected = count * (width + 1)
    if len(tokens) < expected:
        raise MeasureError(
            f"raw file {path} is truncated: {len(tokens)} value fields, its header promises {expected}"
        )
    if len(tokens) > expected:
        _extra_data(path, tokens[expected].encode())
    try:
        table = np.array(tokens[:expected], dtype=float).reshape(count, width + 1)
    except ValueError:
        raise MeasureError(f"raw file {path} has a value that is not a real number") from None
    if not np.array_equal(table[:, 0], np.arange(count)):
        raise MeasureError(f"raw file {path} has point indices out of sequence")
    return table[:, 1:]


def _extra_data(path, rest):
    if rest.startswith(b"Title:"):
        raise MeasureError(f"raw file {path} holds more than one plot; write one plot per file")
    raise MeasureError(f"raw file {path} has data past the last point its header promises")


# Edges and frequency

def crossings(t, v, level, edge):
    """Times at which v crosses level on the given edge, interpolated linearly between samples."""
    time, values = _trace(t, v)
    level = _scalar("level", level)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")

    above = values >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency from the rising crossings inside [start, stop]."""
    time, values = _trace(t, v)
    start, stop = _window(time, start, stop)
    edges = crossings(time, values, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(
            f"{edges.size} rising edges through {level:g} in {start:g} s to {stop:g} s, at least 3 needed"
        )
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_period(edges):
    """Period of a clock from a least-squares line through its edges against their count.

    Every edge counts alike, so a few picoseconds of error on each moves the period far less
    than on the span's two end edges."""
    times = _edges("edges", edges, minimum=3)
    count = np.arange(times.size, dtype=float)
    slope = np.polyfit(count, times, 1)[0]
    if not slope > 0:
        raise MeasureError(f"the edges give a period of {slope!r} s")
    return float(slope)


def pair_edges(ref_edges, fb_edges):
    """For each reference edge, t_fb - t_ref to the nearest feedback edge (feedback late is positive)."""
    reference = _series("ref_edges", ref_edges)
    feedback = _series("fb_edges", fb_edges)
    if np.any(np.diff(feedback) < 0):
        raise MeasureError("fb_edges are not in time order")

    after = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    before = np.clip(after - 1, 0, feedback.size - 1)
    late = feedback[after] - reference
    early = feedback[before] - reference
    return np.where(np.abs(early) <= np.abs(late), early, late)


# Worst-case picks

def worst_abs(values):
    """Largest magnitude, returned unsigned so that it compares against a maximum limit."""
    return float(np.max(np.abs(_series("values", values))))


def worst_min(values):
    return float(np.min(_series("values", values)))


def worst_max(values):
    return float(np.max(_series("values", values)))


# Power and resampling

def mean_power(t, v, i, start, stop):
    """Time-weighted mean of v*i over [start, stop]; i flows into the circuit, so pass -i(vsource) from ngspice."""
    time, voltage = _trace(t, v)
    _, current = _trace(time, i, v_name="i")
    start, stop = _window(time, start, stop)

    power = voltage * current
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, power)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))


def resample(t, v, start, stop, points):
    """Linear interpolation onto points uniform samples from start to stop, both ends included."""
    time, values = _trace(t, v)
    start, stop = _window(time, start, stop)
    if isinstance(points, bool) or not isinstance(points, (int, np.integer)):
        raise MeasureError(f"points must be an integer, got {points!r}")
    if points < 2:
        raise MeasureError(f"points must be at least 2, got {points}")
    grid = np.linspace(start, stop, int(points))
    return grid, np.interp(grid, time, values)


# Reference spur

SPUR_POINTS_PER_PERIOD = 64


def spur_dbc(t, v, f_ref, f_carrier, start, stop, hann=False):
    """Larger reference sideband at f_carrier +- f_ref, in dB relative to the carrier."""
    time, values = _trace(t, v)
    start, stop = _window(time, start, stop)
    f_ref = _positive("f_ref", f_ref)
    f_carrier = _positive("f_carrier", f_carrier)
    if f_ref >= f_carrier:
        raise MeasureError(f"f_ref {f_ref:g} Hz is not below f_carrier {f_carrier:g} Hz")

    span = stop - start
    periods = span * f_ref
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-6 * periods:
        raise MeasureError(f"window holds {periods:.9g} reference periods, not a whole number")
    if hann and whole < 4:
        raise MeasureError("a Hann window needs at least 4 reference periods to keep the sidebands off the carrier")

    # Resample by averaging over each sample interval rather than by point sampling. Clock
    # harmonics that fold back onto the carrier carry h times its phase modulation, so even
    # a small folded harmonic moves the sidebands by decibels.
    count = int(math.ceil(SPUR_POINTS_PER_PERIOD * f_carrier * span))
    samples = _interval_means(time, values, start + span * np.arange(count + 1) / count)
    samples = samples - samples.mean()
    if hann:
        samples = samples * (0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count))
    spectrum = np.abs(np.fft.rfft(samples))

    low = max(1, math.ceil((f_carrier - f_ref / 2) * span - 1e-9))
    high = min(spectrum.size - 1, math.floor((f_carrier + f_ref / 2) * span + 1e-9))
    carrier = low + int(np.argmax(spectrum[low:high + 1]))
    if spectrum[carrier] <= 0 or carrier - whole < 1 or carrier + whole >= spectrum.size:
        raise MeasureError(f"no carrier found within f_ref/2 of {f_carrier:g} Hz")

    sideband = max(spectrum[carrier - whole], spectrum[carrier + whole])
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(sideband / spectrum[carrier]))


def _interval_means(time, values, bounds):
    running = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    k = np.clip(np.searchsorted(time, bounds, side="right") - 1, 0, time.size - 2)
    at_bounds = np.interp(bounds, time, values)
    integral = running[k] + 0.5 * (values[k] + at_bounds) * (bounds - time[k])
    return np.diff(integral) / np.diff(bounds)


# Oscillator bands

def band_overlap(f_min, f_max):
    """Least overlap in percent between band a and the slower band a+1."""
    low = _series("f_min", f_min, minimum=2)
    high = _series("f_max", f_max, minimum=2)
    if low.size != high.size:
        raise MeasureError(f"f_min has {low.size} bands but f_max has {high.size}")
    if np.any(low <= 0):
        raise MeasureError("f_min holds a frequency that is not positive")
    if np.any(high < low):
        raise MeasureError(f"band {int(np.argmax(high < low))} has f_max below f_min")
    return float(np.min(100 * (high[1:] - low[:-1]) / low[:-1]))


def band_edges(curves):
    """Per-code (f_min, f_max) lists over the control window, from curves of code -> [(vctrl, f)]."""
    codes = _codes(curves)
    f_min, f_max = [], []
    for code in codes:
        vctrl, f = _curve(curves[code], f"curve for code {code}")
        for end in (VCTRL_LOW, VCTRL_HIGH):
            if not np.any(np.abs(vctrl - end) <= VCTRL_TOLERANCE):
                raise MeasureError(f"curve for code {code} has no point at vctrl {end} V")
        inside = (vctrl >= VCTRL_LOW - VCTRL_TOLERANCE) & (vctrl <= VCTRL_HIGH + VCTRL_TOLERANCE)
        f_min.append(float(f[inside].min()))
        f_max.append(float(f[inside].max()))
    return f_min, f_max


def vctrl_for(curve, f_target):
    """Control voltage at which one band's monotonic curve of (vctrl, f) reaches f_target."""
    vctrl, f = _curve(curve, "curve")
    f_target = _positive("f_target", f_target)
    steps = np.diff(f)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("curve is not monotonic in frequency")
    if not f.min() <= f_target <= f.max():
        raise MeasureError(f"f_target {f_target:g} Hz is outside the curve, {f.min():g} Hz to {f.max():g} Hz")
    if steps[0] < 0:
        vctrl, f = vctrl[::-1], f[::-1]
    return float(np.interp(f_target, f, vctrl))


def choose_band(curves, f_target, v_mid=0.85):
    """Band search: the code whose frequency at v_mid is nearest f_target, else its nearest neighbour that reaches it."""
    codes = _codes(curves)
    f_target = _positive("f_target", f_target)
    v_mid = _scalar("v_mid", v_mid)

    distance = {}
    for code in codes:
        vctrl, f = _curve(curves[code], f"curve for code {code}")
        if not vctrl[0] <= v_mid <= vctrl[-1]:
            raise MeasureError(f"curve for code {code} does not cover v_mid {v_mid} V")
        distance[code] = abs(float(np.interp(v_mid, vctrl, f)) - f_target)

    best = min(codes, key=distance.get)
    neighbours = sorted((c for c in (best - 1, best + 1) if c in distance), key=distance.get)
    for code in [best] + neighbours:
        try:
            return code, vctrl_for(curves[code], f_target)
        except MeasureError:
            continue
    raise MeasureError(f"neither code {best} nor its neighbours reach {f_target:g} Hz")


def nearest_band(at_mid, f_target, last=15):
    """Code nearest f_target from a partial band scan, code -> frequency at one vctrl, faster at lower codes.

    Only codes that were read are compared, so the answer stands only where the target lies between
    two adjacent codes that were both read, or beyond code 0 or code last when that end was read.
    """
    if not at_mid:
        raise MeasureError("band frequencies are missing or empty")
    if not all(isinstance(code, (int, np.integer)) and not isinstance(code, bool) and 0 <= code <= last
               for code in at_mid):
        raise MeasureError(f"band codes must be integers 0 to {last}, got {sorted(at_mid, key=str)}")
    codes = sorted(at_mid)
    f = _series("band frequencies", [at_mid[code] for code in codes])
    f_target = _positive("f_target", f_target)
    if np.any(f <= 0):
        raise MeasureError("a band frequency is not positive")
    if np.any(np.diff(f) >= 0):
        raise MeasureError("band frequencies do not fall as the code rises")

    if f_target >= f[0]:
        if codes[0] != 0:
            raise MeasureError(f"{f_target:g} Hz is above code {codes[0]}, and the faster codes were not read")
        return 0
    if f_target <= f[-1]:
        if codes[-1] != last:
            raise MeasureError(f"{f_target:g} Hz is below code {codes[-1]}, and the slower codes were not read")
        return last
    index = int(np.flatnonzero(f > f_target)[-1])
    if codes[index + 1] != codes[index] + 1:
        raise MeasureError(f"{f_target:g} Hz lies between codes {codes[index]} and {codes[index + 1]}, "
                           "and the codes between them were not read")
    return codes[index] if f[index] - f_target <= f_target - f[index + 1] else codes[index + 1]


def _codes(curves):
    if not curves:
        raise MeasureError("curves are missing or empty")
    try:
        codes = sorted(curves)
    except TypeError:
        raise MeasureError("curve codes are not integers") from None
    if codes != list(range(len(codes))) or not all(isinstance(c, int) for c in codes):
        raise MeasureError(f"curve codes must run 0 to {len(codes) - 1}, got {codes}")
    return codes


def _curve(curve, name):
    if curve is None:
        raise MeasureError(f"{name} is missing")
    try:
        table = np.asarray(curve, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a list of (vctrl, f) pairs") from None
    if table.size == 0:
        raise MeasureError(f"{name} is empty")
    if table.ndim != 2 or table.shape[1] != 2:
        raise MeasureError(f"{name} is not a list of (vctrl, f) pairs")
    if table.shape[0] < 2:
        raise MeasureError(f"{name} has {table.shape[0]} point, at least 2 needed")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{name} holds non-finite values")
    table = table[np.argsort(table[:, 0], kind="stable")]
    if np.any(np.diff(table[:, 0]) == 0):
        raise MeasureError(f"{name} repeats a vctrl value")
    return table[:, 0], table[:, 1]


# Monitor sampling

def count_high(t, v, sample_times, level):
    """Number of sample times at which v, interpolated, is above level."""
    time, values = _trace(t, v)
    samples = _series("sample_times", sample_times)
    level = _scalar("level", level)
    if samples.min() < time[0] or samples.max() > time[-1]:
        raise MeasureError("sample_times fall outside the data")
    return int(np.count_nonzero(np.interp(samples, time, values) > level))


# Gray code

def _bits(name, word, width=None):
    if word is None:
        raise MeasureError(f"{name} is missing")
    try:
        bits = tuple(word)
    except TypeError:
        raise MeasureError(f"{name} is not a sequence of bits") from None
    if not bits:
        raise MeasureError(f"{name} is empty")
    if width is not None and len(bits) != width:
        raise MeasureError(f"{name} has {len(bits)} bits, {width} needed")
    if not all(isinstance(b, (int, np.integer, np.bool_)) and b in (0, 1) for b in bits):
        raise MeasureError(f"{name} holds a value that is not a bit: {bits}")
    return tuple(int(b) for b in bits)


def gray(q):
    """Gray word of a 4-bit count (q3, q2, q1, q0)."""
    q3, q2, q1, q0 = _bits("q", q, width=4)
    return (q3, q3 ^ q2, q2 ^ q1, q1 ^ q0)


def hamming(a, b):
    first = _bits("a", a)
    second = _bits("b", b)
    if len(first) != len(second):
        raise MeasureError(f"a has {len(first)} bits but b has {len(second)}")
    return sum(x != y for x, y in zip(first, second))


# Loop measurements from edge times

def _edges(name, edges, minimum=1):
    times = _series(name, edges, minimum=minimum)
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} are not in time order")
    return times


def edge_spur_dbc(edges, f_ref, start, stop):
    """Reference sideband of a clock from its rising edges, in dB relative to the carrier.

    The edge phases are taken against a straight line fitted through them, which removes the mean
    frequency, and weighted by a Hann window over whole reference periods. Edge times carry phase
    modulation alone, whose sidebands at +-f_ref are equal, so the figure is either of them.
    """
    times = _edges("edges", edges, minimum=2)
    f_ref = _positive("f_ref", f_ref)
    start, stop = _scalar("start", start), _scalar("stop", stop)
    if stop <= start:
        raise MeasureError(f"window is empty: start {start:g} s, stop {stop:g} s")
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"window {start:g} s to {stop:g} s leaves the edges, {times[0]:g} s to {times[-1]:g} s")
    periods = (stop - start) * f_ref
    whole = round(periods)
    if abs(periods - whole) > 1e-6 * periods:
        raise MeasureError(f"window holds {periods:.9g} reference periods, not a whole number")
    if whole < 4:
        raise MeasureError("a Hann window needs at least 4 reference periods to keep the sidebands off the carrier")

    inside = times[(times >= start) & (times < stop)]
    if inside.size < 8 * whole:
        raise MeasureError(f"{inside.size} edges in {whole} reference periods, at least 8 a period needed")
    gaps = np.diff(inside)
    typical = float(np.median(gaps))
    if np.any(np.abs(gaps - typical) > 0.5 * typical):
        raise MeasureError("an edge is missing or extra in the window")

    count = np.arange(inside.size)
    period, offset = np.polyfit(count, inside, 1)
    phase = 2 * np.pi * (inside - offset - period * count) / period
    weight = 0.5 - 0.5 * np.cos(2 * np.pi * (inside - start) / (stop - start))
    tone = np.sum(weight * phase * np.exp(-2j * np.pi * f_ref * (inside - start))) * 2 / np.sum(weight)
    # small-index phase modulation: each sideband is half the index
    return float(20 * np.log10(max(abs(tone) / 2, 1e-12)))


def count_errors(ck_edges, fb_edges, ratio):
    """Feedback cycles that do not hold exactly ratio rising edges of the oscillator."""
    ck = _edges("ck_edges", ck_edges)
    fb = _edges("fb_edges", fb_edges, minimum=2)
    if isinstance(ratio, bool) or not isinstance(ratio, (int, np.integer)) or ratio < 1:
        raise MeasureError(f"ratio must be a positive integer, got {ratio!r}")
    if ck[0] > fb[0] or ck[-1] < fb[-1]:
        raise MeasureError("ck_edges do not cover the feedback edges")
    held = np.diff(np.searchsorted(ck, fb))
    return int(np.count_nonzero(held != ratio))


def slope_changes(samples, steps, span):
    """Change of slope at each step, positive where it went the right way.

    samples holds the control voltage once a reference cycle. Each step is (cycle, sign): sign +1
    for the reference stepped early at that cycle, after which the slope must rise, and -1 for a
    step late. Each slope is taken over span cycles before and after the step.
    """
    values = _series("samples", samples, minimum=3)
    if isinstance(span, bool) or not isinstance(span, (int, np.integer)) or span < 1:
        raise MeasureError(f"span must be a positive integer, got {span!r}")
    if not steps:
        raise MeasureError("steps are missing or empty")
    changes = []
    for step in steps:
        try:
            cycle, sign = step
        except (TypeError, ValueError):
            raise MeasureError(f"a step must be (cycle, sign), got {step!r}") from None
        if isinstance(cycle, bool) or not isinstance(cycle, (int, np.integer)):
            raise MeasureError(f"step cycle must be an integer, got {cycle!r}")
        if sign not in (1, -1):
            raise MeasureError(f"step sign must be +1 or -1, got {sign!r}")
        if cycle - span < 0 or cycle + span >= values.size:
            raise MeasureError(f"a step at cycle {cycle} needs samples {cycle - span} to {cycle + span}, "
                               f"there are {values.size}")
        before = (values[cycle] - values[cycle - span]) / span
        after = (values[cycle + span] - values[cycle]) / span
        changes.append(float(sign * (after - before)))
    return changes


def correction_errors(samples, steps, span):
    """Steps after which the slope did not move the right way; see slope_changes."""
    return sum(change <= 0 for change in slope_changes(samples, steps, span))


def time_advance(edges, change, tail, times):
    """Final frequency of a clock after a change, and its time advance against that frequency.

    edges are rising edges, tail is the (start, stop) window at the end over which the final
    frequency is fitted, and the advance is read at each of times after the change, counted from
    the first of them. A clock that ran fast after the change has a positive advance.
    """
    all_edges = _edges("edges", edges, minimum=2)
    change = _scalar("change", change)
    try:
        tail_start, tail_stop = (_scalar("tail", value) for value in tail)
    except TypeError:
        raise MeasureError(f"tail must be (start, stop), got {tail!r}") from None
    after = _series("times", times)
    if np.any(np.diff(after) <= 0) or after[0] < 0:
        raise MeasureError("times must rise from zero or later")
    kept = all_edges[all_edges > change]
    if kept.size < 2 or not change < tail_start < tail_stop <= kept[-1]:
        raise MeasureError(f"the tail {tail_start:g} s to {tail_stop:g} s is not inside the edges after the change")
    if change + after[-1] > kept[-1]:
        raise MeasureError(f"times reach {after[-1]:g} s after the change, past the last edge")

    count = np.arange(kept.size)
    last = (kept >= tail_start) & (kept <= tail_stop)
    if np.count_nonzero(last) < 3:
        raise MeasureError("fewer than 3 edges in the tail")
    period, offset = np.polyfit(count[last], kept[last], 1)
    advance = np.interp(change + after, kept, offset + period * count - kept)
    return float(1 / period), advance - advance[0]


def lag_after(leading, following):
    """For each following edge, the time since the latest leading edge before it."""
    first = _edges("leading", leading)
    second = _edges("following", following)
    index = np.searchsorted(first, second, side="left") - 1
    if np.any(index < 0):
        raise MeasureError("a following edge comes before every leading edge")
    return second - first[index]


def edge_time(t, v, low, high):
    """Median 10 to 90 % rise time between levels low and high."""
    time, values = _trace(t, v)
    low, high = _scalar("low", low), _scalar("high", high)
    if high <= low:
        raise MeasureError(f"high {high:g} is not above low {low:g}")
    lower = crossings(time, values, low + 0.1 * (high - low), "rise")
    upper = crossings(time, values, low + 0.9 * (high - low), "rise")
    if lower.size == 0:
        raise MeasureError("no rising edge")
    index = np.searchsorted(upper, lower)
    paired = index < upper.size
    if not np.any(paired):
        raise MeasureError("no rising edge reaches 90 %")
    return float(np.median(upper[index[paired]] - lower[paired]))

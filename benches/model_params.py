"""The model's parameters from the block benches at one corner, the parameter file, and the model's figures."""

import math
import os
import resource
import sys
import time

import numpy as np

import measure
import pump
from common import (CLOCK_DRIVER, N, ROOT, SAMPLER_LOAD, VMID, WINDOW, BenchError, first_regular_edge, logic,
                    run_control, simulate, supplies)
from oscillator import paced_sweep
from pump import FEEDBACK_DRIVER, oscillator_input

sys.path.insert(0, str(ROOT))
from model import loop as loop_model  # noqa: E402
from model import params as parameter_file  # noqa: E402

OSC_VOLTS = (WINDOW[0], VMID, WINDOW[1])
# Bands whose tuning curve is also measured at vmid. The others take their vmid point from their
# own two ends and the bow of the curve, (f_mid - f_low) / (f_high - f_low), interpolated linearly
# in the code between the nearest measured bands of the same half of the bank. At tt, with every
# band measured once, this put every band within 0.12 % of its measured point, and measuring all
# sixteen would cost about 20 s more a corner.
MID_CODES = (0, 7, 8, 15)

SOURCE_EDGE = 200e-12
DELAY_CLOCK = 1e9
MONITOR_LABELS = {62.5e6: "62", 31.25e6: "31"}
# The filter's impedance is fitted where the loop's zero, crossover and C2's pole lie. Above about
# 50 MHz the V-to-I's gate charges through RV and no longer looks like a capacitor on vctrl.
AC_SPAN = (10e3, 30e6)
AC_POINTS_PER_DECADE = 20
FIT_TOLERANCE = 0.02
BIAS_STOP = 2e-6
BIAS_EDGE_AT = 0.1e-6
BIAS_TOLERANCE = 0.01
# vmid must hold still to the preset's own settling band before the search counts on it
TAP_SETTLE_V = 5e-3
# supplies at which the window taps are read, at the corner's process and temperature
TAP_SUPPLIES = (1.71, 1.80, 1.89)
PRESET_NAMES = ("preset_mid_v", "preset_low_v", "preset_high_v", "preset_r_ohm", "preset_settle_s")
LOOP_ENDS = (31.25e6, 62.5e6)

# The pump's steering switches as the detector's outputs see them, each device with its channel
# on its own rail. The pump itself is left out of the detector's run.
SWITCH_INPUT = """.subckt switch_input up upb dn dnb vdd vss
xpu vdd up vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8
xpub vdd upb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8
xnd vss dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
xndb vss dnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
.ends"""


# Tuning points

def mid_points(curves, measured):
    """Every band's frequency at vmid, from the measured codes and the bow of the others' curves."""
    for code in range(16):
        if code not in curves or not all(volts in dict(curves[code]) for volts in WINDOW):
            raise BenchError(f"band {code} lacks a point at an end of the control window")
    bows = {}
    for code in measured:
        points = dict(curves[code])
        if not all(volts in points for volts in OSC_VOLTS):
            raise BenchError(f"band {code} lacks a point at {OSC_VOLTS} V")
        low, middle, high = (points[volts] for volts in OSC_VOLTS)
        if not high > low:
            raise BenchError(f"band {code} runs {low / 1e6:.1f} MHz at {WINDOW[0]} V and {high / 1e6:.1f} MHz at "
                             f"{WINDOW[1]} V, so its frequency does not rise with vctrl")
        bows[code] = (middle - low) / (high - low)
    found = {}
    for code in range(16):
        points = dict(curves[code])
        low, high = points[WINDOW[0]], points[WINDOW[1]]
        if VMID in points:
            found[code] = points[VMID]
            continue
        half = [known for known in bows if known // 8 == code // 8]
        if not half:
            raise BenchError(f"no band of code {code}'s half of the bank is measured at {VMID} V")
        below = [known for known in half if known < code]
        above = [known for known in half if known > code]
        if below and above:
            left, right = max(below), min(above)
            bow = bows[left] + (bows[right] - bows[left]) * (code - left) / (right - left)
        else:
            bow = bows[max(below) if below else min(above)]
        found[code] = low + bow * (high - low)
    return found


def tuning_values(curves, floor, top):
    values = {f"osc_volts_{index}": volts for index, volts in enumerate(OSC_VOLTS)}
    middle = mid_points(curves, [code for code in range(16) if VMID in dict(curves[code])])
    for code in range(16):
        points = dict(curves[code])
        for index, frequency in enumerate((points[WINDOW[0]], middle[code], points[WINDOW[1]])):
            values[f"osc_band{code}_hz_{index}"] = frequency
    values["osc_floor_hz"] = floor
    values["osc_top_hz"] = top
    return values


# Filter

def read_ac_table(path):
    """Frequency and complex value from an ngspice wrdata table of one complex vector."""
    try:
        lines = path.read_text().strip().split("\n")
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    if len(lines) < 3 or not lines[0].split() or lines[0].split()[0].lower() != "frequency":
        raise measure.MeasureError(f"{path} is not a wrdata table with a frequency column")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: not numbers: {line!r}") from None
        if len(row) != 3 or not all(map(math.isfinite, row)):
            raise measure.MeasureError(f"{path}:{number}: expected frequency, real and imaginary parts, got {line!r}")
        rows.append(row)
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] <= 0:
        raise measure.MeasureError(f"{path}: the frequencies do not rise from above zero")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def fit_filter(frequencies, impedance):
    """R1, C1 and C2 of R1 in series with C1, C2 across both, from the impedance at each frequency.

    Y = sC2 + sC1 / (1 + sR1C1) is rewritten as Y = s(C1 + C2) + s^2 R1C1C2 - s R1C1 Y, which is
    linear in C1 + C2, R1C1C2 and R1C1, and solved by least squares relative to |Y|."""
    f = measure._series("frequencies", frequencies, minimum=4)
    z = np.asarray(impedance, dtype=complex)
    if z.shape != f.shape or not np.all(np.isfinite(z)) or np.any(z == 0):
        raise measure.MeasureError("the impedance needs one finite, nonzero value at each frequency")
    s = 2j * math.pi * f
    y = 1 / z
    columns = np.stack([s, s ** 2, -s * y], axis=1) / np.abs(y)[:, None]
    rows = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([(y / np.abs(y)).real, (y / np.abs(y)).imag])
    scale = np.abs(rows).max(axis=0)
    solution, *_ = np.linalg.lstsq(rows / scale, target, rcond=None)
    total, product, tau = solution / scale
    if not (total > 0 and product > 0 and tau > 0):
        raise measure.MeasureError(f"the impedance does not fit R1 + C1 across C2 (C1 + C2 {total:g}, R1C1C2 {product:g}, "
                                   f"R1C1 {tau:g})")
    c2 = product / tau
    c1 = total - c2
    if not c1 > 0:
        raise measure.MeasureError(f"the impedance gives C1 + C2 = {total:g} F below C2 = {c2:g} F")
    r1 = tau / c1
    model = 1 / (s * c2 + s * c1 / (1 + s * r1 * c1))
    misfit = float(np.max(np.abs(model / z - 1)))
    if misfit > FIT_TOLERANCE:
        raise measure.MeasureError(f"R1 {r1:.4g} ohm, C1 {c1:.4g} F, C2 {c2:.4g} F leave the impedance "
                                   f"{100 * misfit:.1f} % off, more than {100 * FIT_TOLERANCE:.0f} %")
    return r1, c1, c2


def ac_run(setup, name, body, node):
    """One small-signal run from AC_SPAN, as frequency and the complex voltage of node."""
    table = setup.folder / f"{name}.txt"
    table.unlink(missing_ok=True)
    run_control(setup, name, body, ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                                    f"ac dec {AC_POINTS_PER_DECADE} {AC_SPAN[0]:g} {AC_SPAN[1]:g}",
                                    f"wrdata {table.name} v({node})"])
    return read_ac_table(table)


def filter_values(setup):
    """R1, C1 and C2 as vctrl sees them: the filter with the oscillator's input and the wire on vctrl."""
    body = "\n".join([
        supplies(setup.vdd),
        "xlf vctrl VSS pll_lf",
        "cw_vctrl vctrl VSS 10f",
        oscillator_input(setup),
        # holds vctrl at vmid for the operating point, far above the filter's impedance from AC_SPAN up
        f"vhold hold 0 {VMID}",
        "rhold hold vctrl 1e12",
        "iac VSS vctrl dc 0 ac 1",
    ])
    frequencies, impedance = ac_run(setup, "filter_ac", body, "vctrl")
    try:
        r1, c1, c2 = fit_filter(frequencies, impedance)
    except measure.MeasureError as error:
        raise BenchError(f"filter_ac: {error}") from None
    return {"lf_r1_ohm": r1, "lf_c1_f": c1, "lf_c2_f": c2}


# Detector

def overlap_width(t, up, dn, level, start, stop):
    """Time that up and dn are both above level between start and stop, from one pulse of each."""
    time, up_values = measure._trace(t, up, "up")
    _, dn_values = measure._trace(t, dn, "dn")
    if up_values.size != dn_values.size:
        raise measure.MeasureError("up and dn need the same time points")
    start, stop = measure._window(time, start, stop)
    edges = {}
    for label, values in (("up", up_values), ("dn", dn_values)):
        for kind in ("rise", "fall"):
            found = measure.crossings(time, values, level, kind)
            found = found[(found >= start) & (found <= stop)]
            if found.size != 1:
                raise measure.MeasureError(f"{found.size} {kind} edges of {label} between {start:g} and {stop:g} s, one expected")
            edges[label, kind] = float(found[0])
        if edges[label, "fall"] <= edges[label, "rise"]:
            raise measure.MeasureError(f"{label} falls before it rises between {start:g} and {stop:g} s")
    width = min(edges["up", "fall"], edges["dn", "fall"]) - max(edges["up", "rise"], edges["dn", "rise"])
    if not width > 0:
        raise measure.MeasureError(f"up and dn do not overlap between {start:g} and {stop:g} s")
    return width


def detector_reset(setup, fref=62.5e6, cycles=3):
    """Overlap of up and dn with ref and fb arriving together, ref through the receiver and fb through the retimer's drive."""
    vdd, period = setup.vdd, 1 / fref
    rises = [2e-9 + cycle * period for cycle in range(cycles)]
    body = "\n".join([
        FEEDBACK_DRIVER,
        SWITCH_INPUT,
        supplies(vdd),
        f"vref ref_src 0 {pump.pulse_train(rises, vdd, period)}",
        "rref ref_src ref_in 50",
        "xrefbuf ref_in ref_clk VDDD VSS pll_refbuf",
        "cw_ref ref_clk VSS 12f",
        "cmon_ref ref_clk VSS 8f",
        f"vfb fb_src 0 {pump.pulse_train(rises, vdd, period)}",
        "rfb fb_src fb_in 50",
        "xfb fb_in fb VDDD VSS feedback_driver",
        "cw_fb fb VSS 6f",
        "xpfd ref_clk fb up upb dn dnb VDDD VSS pll_pfd",
        *(f"cw_{node} {node} VSS 3f" for node in ("up", "upb", "dn", "dnb")),
        "xswitch up upb dn dnb VDDA VSS switch_input",
    ])
    stop = rises[-1] + period / 2
    waves = simulate(setup, "detector_reset", body, ["v(up)", "v(dn)", "v(ref_clk)", "v(fb)"], stop=stop, step=20e-12)
    widths = []
    for rise in rises[1:]:
        widths.append(overlap_width(waves["time"], waves["v(up)"], waves["v(dn)"], vdd / 2, rise - 0.25 * period,
                                    rise + 0.25 * period))
    return measure.worst_max(widths)


# Divider and output buffer

def median_lag(leading, following, after):
    """Median time from each leading edge to the first following edge after it, over following edges past after."""
    following = np.asarray(following, dtype=float)
    following = following[following > after]
    if following.size < 3:
        raise measure.MeasureError(f"{following.size} following edges after {after:g} s, at least 3 needed")
    return float(np.median(measure.lag_after(leading, following)))


def retimed_delay(rises, falls, retimed):
    """Median time from the rising clock edge to each retimed edge, the retiming taken on the falling
    edge before it."""
    rises, falls, retimed = (measure._series(name, values) for name, values in
                             (("rises", rises), ("falls", falls), ("retimed", retimed)))
    fall = np.searchsorted(falls, retimed, side="left") - 1
    if np.any(fall < 0):
        raise measure.MeasureError("a retimed edge comes before every falling edge")
    rise = np.searchsorted(rises, falls[fall], side="left") - 1
    if np.any(rise < 0):
        raise measure.MeasureError("a falling edge comes before every rising edge")
    return float(np.median(retimed - rises[rise]))


def divider_deck(vdd, target, extra=()):
    """The divider clocked at target from a driver like the ring's, its fb loaded by the detector, and
    the lines of extra."""
    half = 0.5 / target
    return "\n".join([
        supplies(vdd),
        f"vck clock_src 0 pulse(0 {vdd} 0 30p 30p {half - 30e-12:.6g} {2 * half:.6g})",
        "rck clock_src clock 50",
        "xdrive1 clock clock_b VDDD VSS clock_driver",
        "xdrive2 clock_b ck VDDD VSS clock_driver",
        "xdiv ck q0 q1 q2 q3 fb div_clk VDDD VSS pll_div",
        "xpfd ref_clk fb up upb dn dnb VDDD VSS pll_pfd",
        "rref ref_clk VSS 1k",
        *(f"cq{bit} q{bit} VSS 7f" for bit in range(4)),
        "cw_fb fb VSS 6f",
        "cw_div_clk div_clk VSS 10f",
        *extra,
        CLOCK_DRIVER,
    ])


def path_delays(setup, target=DELAY_CLOCK):
    """ck to the feedback edge and ck to clk_out at target, ck from a driver like the ring's, loaded by the
    divider, the detector's fb input and the buffer with its sampler."""
    vdd, whole = setup.vdd, N / target
    body = divider_deck(vdd, target, ["cw_ck ck VSS 6f", "xobuf ck clk_out VDDD VSS pll_obuf", SAMPLER_LOAD])
    # two feedback edges after the settling cycles, at any phase of the divider's start
    stop = 8 / target + 2.2 * whole
    waves = simulate(setup, "path_delays", body, ["v(ck)", "v(fb)", "v(clk_out)"], stop=stop, step=1 / (30 * target))
    t, settled = waves["time"], 8 / target
    ck = measure.crossings(t, waves["v(ck)"], vdd / 2, "rise")
    ck_fall = measure.crossings(t, waves["v(ck)"], vdd / 2, "fall")
    fb = measure.crossings(t, waves["v(fb)"], vdd / 2, "rise")
    out = measure.crossings(t, waves["v(clk_out)"], vdd / 2, "rise")
    fb = fb[first_regular_edge(fb, whole, settled) - 1:]
    # fb is retimed on ck's falling edge, so its delay from the rising edge that ends the count is
    # ck's high time plus the retimer's own delay. At 1 GHz and ss that sum comes within 100 ps of
    # the next rising edge, so the lag is taken from the falling edge, where it is under half a cycle.
    delay = retimed_delay(ck, ck_fall, fb)
    return {"div_delay_s": delay, "obuf_delay_s": median_lag(ck, out, settled)}


# Bias

def settle_time(t, values, start, tolerance):
    """Time from start until values stay within tolerance (a fraction) of their final value, which the
    run's last tenth must hold to a tenth of the tolerance."""
    time, values = measure._trace(t, values)
    start = measure._scalar("start", start)
    if not time[0] <= start < time[-1]:
        raise measure.MeasureError(f"start {start:g} s is outside the run")
    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    final = float(np.mean(values[tail]))
    if final == 0:
        raise measure.MeasureError("the final value is zero")
    if np.max(np.abs(values[tail] / final - 1)) > 0.1 * tolerance:
        raise measure.MeasureError(f"still moving at the end of the run (last tenth spans "
                                   f"{100 * np.ptp(values[tail]) / abs(final):.2f} % of its final value)")
    outside = np.nonzero((time >= start) & (np.abs(values / final - 1) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise measure.MeasureError("never settles")
    # the crossing into the band, between the last point outside and the next
    edge = final * (1 + math.copysign(tolerance, values[last] - final))
    crossing = np.interp(edge, sorted((values[last], values[last + 1])),
                         (time[last], time[last + 1]) if values[last] < values[last + 1] else (time[last + 1], time[last]))
    return float(crossing) - start


def bias_start(setup):
    """bias_en rising to the later of the pump's bias current within 1 % of its final value and vmid
    within 5 mV of its own, the bias loaded by the pump (preset holding vctrl, as during the search) and
    the idle oscillator as in pll_core."""
    vdd = setup.vdd
    body = "\n".join([
        supplies(vdd),
        "xdecap_a VDDA VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=24 m=24",
        "xdecap_d VDDD VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=24 m=24",
        f"vbias_en bias_en_src 0 pwl(0 0 {BIAS_EDGE_AT:.6g} 0 {BIAS_EDGE_AT + 100e-12:.6g} {vdd})",
        "rbias_en bias_en_src bias_en 100",
        "xbias bias_en ibias_bias ibias_vco vmid vlo vhi VDDA VSS pll_bias",
        # the pump's bias current is read between the two blocks
        "vam ibias_cp ibias_bias 0",
        *(logic(name, level, vdd) for name, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1), ("icp0", 0),
                                                       ("icp1", 0), ("cp_en", 0), ("preset", 1), ("preset_lo", 0),
                                                       ("preset_hi", 0), ("vco_en", 0))),
        *(logic(f"band{bit}", 0, vdd) for bit in range(4)),
        "xcp up upb dn dnb icp0 icp1 cp_en preset preset_lo preset_hi vmid vlo vhi ibias_cp vctrl VDDA VSS pll_cp",
        "xlf vctrl VSS pll_lf",
        "xvco vctrl band0 band1 band2 band3 vco_en cp_en ibias_vco ck VDDA VSS pll_vco",
        "cw_ibcp ibias_cp VSS 8f",
        "cw_ibvco ibias_vco VSS 8f",
        "cw_vmid vmid VSS 8f",
        "cw_vlo vlo VSS 8f",
        "cw_vhi vhi VSS 8f",
        "cw_vctrl vctrl VSS 10f",
        "cw_ck ck VSS 6f",
    ])
    waves = simulate(setup, "bias_start", body, ["i(vam)", "v(vmid)"], stop=BIAS_STOP, step=2e-9)
    # trap makes the ammeter's current alternate from point to point by about 0.2 %, so
    # neighbouring points are averaged
    t, current = waves["time"], waves["i(vam)"]
    t, current = 0.5 * (t[1:] + t[:-1]), 0.5 * (current[1:] + current[:-1])
    try:
        pump_bias = settle_time(t, current, BIAS_EDGE_AT + 50e-12, BIAS_TOLERANCE)
    except measure.MeasureError as error:
        raise BenchError(f"bias_start: the pump's bias current is {error}") from None
    vmid = waves["v(vmid)"]
    try:
        tap = settle_time(waves["time"], vmid, BIAS_EDGE_AT + 50e-12, TAP_SETTLE_V / abs(vmid[-1]))
    except measure.MeasureError as error:
        raise BenchError(f"bias_start: vmid is {error}") from None
    return max(pump_bias, tap)


def window_taps(setup):
    """vlo, vmid and vhi at each supply of TAP_SUPPLIES, loaded by the pump as in pll_core, as
    {supply: (vlo, vmid, vhi)}."""
    levels = {"bias_en": 1, "up": 0, "upb": 1, "dn": 0, "dnb": 1, "icp0": 0, "icp1": 0, "cp_en": 0,
              "preset": 1, "preset_lo": 0, "preset_hi": 0}
    body = "\n".join([
        supplies(TAP_SUPPLIES[0]),
        *(logic(name, level, TAP_SUPPLIES[0]) for name, level in levels.items()),
        "xbias bias_en ibias_cp ibias_vco vmid vlo vhi VDDA VSS pll_bias",
        "rvco ibias_vco VDDA 60k",
        "xcp up upb dn dnb icp0 icp1 cp_en preset preset_lo preset_hi vmid vlo vhi ibias_cp vctrl VDDA VSS pll_cp",
        "xlf vctrl VSS pll_lf",
    ])
    # the high inputs follow the supply, so that none sits above it
    control = []
    for index, vdd in enumerate(TAP_SUPPLIES):
        control += [f"alter vsupa dc={vdd}", f"alter vsupd dc={vdd}"]
        control += [f"alter v{name}_src dc={vdd}" for name, level in levels.items() if level]
        control += ["op", f"echo point {index}", "print v(vlo) v(vmid) v(vhi)"]
    text = run_control(setup, "window_taps", body, control)
    points = pump.read_points(text, len(TAP_SUPPLIES), ["v(vlo)", "v(vmid)", "v(vhi)"])
    return {vdd: (point["v(vlo)"], point["v(vmid)"], point["v(vhi)"]) for vdd, point in zip(TAP_SUPPLIES, points)}


def tap_errors(taps):
    """Worst error of vlo and vhi against the window's ends, and of vmid against VMID, in volts, over
    every supply, each as a magnitude."""
    if not taps:
        raise measure.MeasureError("no window taps were read")
    errors = {"low": [], "mid": [], "high": []}
    for vdd, values in taps.items():
        if len(values) != 3 or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            raise measure.MeasureError(f"the taps at {vdd} V are {values!r}, not three voltages")
        low, mid, high = values
        if not low < mid < high:
            raise measure.MeasureError(f"the taps at {vdd} V are out of order: {low:.4f}, {mid:.4f}, {high:.4f} V")
        errors["low"].append(low - WINDOW[0])
        errors["mid"].append(mid - VMID)
        errors["high"].append(high - WINDOW[1])
    return {name: measure.worst_abs(values) for name, values in errors.items()}


# Pump and preset

def require_pump_functions():
    missing = [name for name in ("pump_currents", "preset_figures") if not callable(getattr(pump, name, None))]
    if missing:
        raise BenchError(f"benches/pump.py has no {' or '.join(missing)}, so the model's pump and preset "
                         "parameters can't be measured")


def check_ready():
    """Fail before any run when a part that the parameters or the model need is missing."""
    require_pump_functions()
    model_runner()


def pump_values(setup):
    """The pump's currents at each step and the preset's figures, from the pump's own bench functions."""
    require_pump_functions()
    values = {}
    currents = pump.pump_currents(setup)
    if sorted(currents) != list(range(parameter_file.PUMP_STEPS)):
        raise BenchError(f"pump_currents gave steps {sorted(currents)}, not 0 to {parameter_file.PUMP_STEPS - 1}")
    for step, pair in currents.items():
        if len(pair) != 2 or not all(isinstance(amps, (int, float)) and math.isfinite(amps) and amps > 0 for amps in pair):
            raise BenchError(f"pump_currents gave {pair!r} at step {step}, not two positive currents")
        values[f"cp_up_a_{step}"], values[f"cp_dn_a_{step}"] = (float(amps) for amps in pair)
    # at vmid and step 0, the step of the tt lock at 62.5 MHz
    values["cp_offset_c"] = pump.offset_charge(setup, VMID, 0)
    preset = pump.preset_figures(setup)
    if sorted(preset) != sorted(PRESET_NAMES):
        raise BenchError(f"preset_figures gave {sorted(preset)}, not {sorted(PRESET_NAMES)}")
    for name in PRESET_NAMES:
        value = preset[name]
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise BenchError(f"preset_figures gave {name} = {value!r}")
        values[name] = float(value)
    return values


# Monitor

def monitor_values(figures):
    """The monitor's sample margins in seconds, from the block figures in ps."""
    values = {}
    for index, fref in enumerate(parameter_file.MONITOR_REFERENCES):
        label = MONITOR_LABELS[fref]
        values[f"mon_fref_hz_{index}"] = fref
        for side in ("late", "early"):
            name = f"mon_margin_{side}_ps_{label}"
            if name not in figures:
                raise BenchError(f"no {name} among the block figures")
            margin = figures[name]
            if not margin > 0:
                raise BenchError(f"{name} is {margin!r}, not a positive margin")
            values[f"mon_{side}_s_{index}"] = margin * 1e-12
    return values


# The parameter file

def run_line(setup):
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    return f"bench blocks in {setup.folder}, {stamp}"


def corner_line(setup):
    words = [setup.corner or "unnamed corner"]
    for name in ("PROCESS", "TEMP"):
        value = os.environ.get(f"SIGNOFF_{name}", "")
        if value:
            words.append(f"{name.lower()} {value}")
    words.append(f"vdd {setup.vdd:g}")
    return ", ".join(words)


def measure_parameters(setup, figures, curves, floor, top, receiver):
    """Every parameter of the file at this corner. figures holds the block figures so far, curves the
    tuning curves, floor and top the oscillator's limits and receiver the reference's delay from its
    source's start."""
    values = {"corner_vdd": setup.vdd, "window_low": WINDOW[0], "window_high": WINDOW[1]}
    values.update(tuning_values(curves, floor, top))
    values.update(path_delays(setup))
    # the source's edge is 200 ps, so ref_in crosses mid-supply half of it after the start
    values["refbuf_delay_s"] = receiver - SOURCE_EDGE / 2
    values["pfd_reset_s"] = detector_reset(setup)
    values.update(filter_values(setup))
    values["bias_start_s"] = bias_start(setup)
    values.update(monitor_values(figures))
    values.update(pump_values(setup))
    return values


# Model runs

def model_runner():
    try:
        import model_runs
    except ModuleNotFoundError as error:
        raise BenchError(f"the model's runs can't start: {error}") from None
    run = getattr(model_runs, "run_model", None)
    if not callable(run):
        raise BenchError("benches/model_runs.py has no run_model(setup, path)")
    return run


def model_figures(setup, path):
    """The model's runs on the parameter file at path."""
    run = model_runner()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        found = run(setup, path)
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        setup.cpu_s["model"] = cpu
        print(f"info: model runs took {cpu:.0f} s of CPU", file=sys.stderr)
    return found


def lock_points(found):
    """(band, pump step, vctrl) at lock at each end of the reference range, from the model's runs."""
    locks = found.get("locks")
    if not isinstance(locks, dict):
        raise BenchError("the model's runs gave no lock points")
    points = {}
    for fref in LOOP_ENDS:
        match = [key for key in locks if math.isclose(float(key), fref, rel_tol=1e-6)]
        if len(match) != 1:
            raise BenchError(f"the model's runs gave no single lock point at {fref / 1e6:g} MHz")
        lock = locks[match[0]]
        try:
            points[fref] = (int(lock["band"]), int(lock["step"]), float(lock["vctrl"]))
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"the lock point at {fref / 1e6:g} MHz is {lock!r}, not a band, step and vctrl") from None
    return points


# Gain at lock

# The parabola through the three tuning points reads the slope at lock about 15 % low at tt, so the
# gain is read from the ring itself, over +-50 mV around the model's lock voltage
GAIN_SPREAD = 0.05
GAIN_COUNT_NS = 16.0


def local_gains(setup, locks):
    """The oscillator's gain at each lock point in Hz/V, from the ring's frequency GAIN_SPREAD either
    side of vctrl, in one run on the tuning curves' deck and bias."""
    keys, points = [], []
    for index, (fref, (band, _, vctrl)) in enumerate(locks.items()):
        # vctrl turns at each end rather than jumping back
        sides = (-1, 1) if index % 2 == 0 else (1, -1)
        keys += [(fref, side) for side in sides]
        points += [(band, vctrl + side * GAIN_SPREAD) for side in sides]
    sweep = paced_sweep(setup, "local_gain", points, [GAIN_COUNT_NS] * len(points))
    cpu = sum(seconds for name, seconds in setup.cpu_s.items() if name.startswith("local_gain"))
    print(f"info: the local gains took {cpu:.0f} s of CPU", file=sys.stderr)

    frequencies = {key: frequency for key, (_, _, frequency, *_) in zip(keys, sweep)}
    gains = {}
    for fref, (band, _, vctrl) in locks.items():
        try:
            gains[fref] = loop_model.local_gain(frequencies[fref, -1], frequencies[fref, 1], GAIN_SPREAD)
        except loop_model.LoopError as error:
            raise BenchError(f"band {band} at {vctrl:.3f} V: {error}") from None
    return gains


def run_model_params(setup, figures, curves, floor, top, receiver):
    """Write the parameter file, run the model on it, and return the model's figures."""
    values = measure_parameters(setup, figures, curves, floor, top, receiver)
    path = setup.folder / "model_params.txt"
    try:
        parameter_file.write(path, values, run_line(setup), corner_line(setup))
    except parameter_file.ParamsError as error:
        raise BenchError(f"the parameter file: {error}") from None
    params = parameter_file.read(path)

    found = model_figures(setup, path)
    results = {}
    for name in ("lock_time_us", "mon_detect_us", "mon_false_flags", "model_assertions"):
        if name not in found:
            raise BenchError(f"the model's runs gave no {name}")
        results[name] = float(found[name])
    if "mon_quiet_lock_drops" in found:
        results["mon_quiet_lock_drops"] = float(found["mon_quiet_lock_drops"])
    locks = lock_points(found)
    dynamics = loop_model.evaluate(params, locks, local_gains(setup, locks))
    results.update({name: dynamics[name] for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg")})
    for fref, end in dynamics["ends"].items():
        label = MONITOR_LABELS[fref]
        results[f"lock_band_{label}"] = end["band"]
        results[f"lock_step_{label}"] = end["step"]
        results[f"lock_vctrl_{label}"] = end["vctrl"]
        results[f"bw_mhz_{label}"] = end["bw_mhz"]
        results[f"pm_deg_{label}"] = end["pm_deg"]
        results[f"crossover_mhz_{label}"] = end["crossover_mhz"]
        results[f"kvco_mhz_per_v_{label}"] = end["kvco_hz_per_v"] / 1e6
        results[f"kvco_parabola_mhz_per_v_{label}"] = end["kvco_parabola_hz_per_v"] / 1e6
        results[f"icp_ua_{label}"] = end["icp_a"] * 1e6
    results["preset_settle_ns"] = params["preset_settle_s"] * 1e9
    results.update(parameter_figures(params))
    return results


def parameter_figures(params):
    """A few of the parameters as figures in the usual units, for the datasheet."""
    return {
        "div_delay_ps": params["div_delay_s"] * 1e12,
        "refbuf_delay_ps": params["refbuf_delay_s"] * 1e12,
        "pfd_reset_ps": params["pfd_reset_s"] * 1e12,
        "obuf_delay_ps": params["obuf_delay_s"] * 1e12,
        "lf_r1_kohm": params["lf_r1_ohm"] / 1e3,
        "lf_c1_pf": params["lf_c1_f"] * 1e12,
        "lf_c2_pf": params["lf_c2_f"] * 1e12,
        "bias_start_ns": params["bias_start_s"] * 1e9,
    }

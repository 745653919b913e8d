"""Oscillator tuning curves, drift after a band change, and the divider's top speed."""

import math
import os
import re
import sys

import numpy as np

import measure
from common import (CLOCK_DRIVER, N, RING_START, SAMPLER_LOAD, VMID, WARMUP_NS, WINDOW, BenchError, logic, ring_enable,
                    simulate, supplies)
from drift import cycles_per_feedback, drift_ppm, window_frequencies

# The PDK gives xhigh_po a voltage coefficient through v(), which makes each one a behavioural
# source. The oscillator's 15 of them took over half of a drift run's CPU, and at ff one of them
# overflowed its power term during the transistor run's gmin stepping. Every ring deck of the benches
# but osc's therefore takes the oscillator's as plain resistors of the value that
# ngspice gives the PDK's model at zero bias. That value has no temperature coefficient, because
# ngspice drops the model's on the behavioural body, so the plain body has none either. The copy
# leaves out the mismatch terms as well. Each bench compares the two models at its own corner
# before it uses the plain one.
XHIGH = "sky130_fd_pr__res_xhigh_po"
XHIGH_MODEL = re.compile(rf"(?i){XHIGH}(?:_(\d+p\d+))?")
XHIGH_LINEAR = """.subckt res_xhigh_po_linear r0 r1 sub mult=1 w=1 l=1
.param leff = {l-0.0592}
+ weff = {w-0.056+2*sw_polycd}
+ rhead = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)*sw_poly_head_res}
+ rbody = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}
rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}
xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
rbody t1 t2 r = {rbody}
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends"""
# ends of a resistor in the comparison, as the bank's hold resistors sit
XHIGH_CHECK_V = (1.0, 0.9)
XHIGH_TOLERANCE = 5e-3
SETTLE_NS = 6.0
# A bit that turns off leaves its plate to charge to the hold level through its resistor (up to
# 13 ns at ss for the LSB's 400 kOhm, 5 to 7 ns for the others), so the first point after such a
# change waits longer.
PLATE_SETTLE_NS = 40.0
UPPER_PLATE_SETTLE_NS = 20.0
STEP = 20e-12
EDGE = 50e-12
# vctrl ramps rather than steps: a 50 ps step of the ideal source stopped ngspice with "timestep too
# small" at ss and tt
VCTRL_EDGE = 1e-9

# Chains of codes in which each step only turns bits on, so that only the first point of a chain
# waits for plates. No chain starts by turning the LSB off, whose plate is the slowest.
LIGHT_CHAINS = ((0, 2, 6), (4, 5, 7), (1, 3))
HEAVY_CHAINS = ((8, 10, 14), (12, 13, 15), (9, 11))

# The bias block's output to the oscillator at tt, which bench osc draws from ibias in its place,
# so that the drawn oscillator is judged alone
IBIAS_NOMINAL = 10e-6

# Drift after the band changes that move the most plates, from the code on the left. Code 15 is
# entered from 14, as the search enters it: a change into 15 only turns bits on, and the switches
# settle that at once, while a start from 0 would need the steps of the fastest band throughout.
DRIFT_CHANGES = ((15, 0), (8, 7), (7, 8), (14, 15))
DRIFT_NS = (50.0, 2000.0)
DRIFT_WINDOW_NS = 50.0
# Fixed trap steps, at least 20 a cycle and none over 80 ps, with a whole number of them and the
# golden fraction to the ring's cycle as it runs under them. A fraction near a simple ratio leaves
# the edges' phase against the steps drifting slowly, and the windows beat: 199 ppm at tt, code 15,
# 0.45 V, with 29.9 steps a cycle, and 36 ppm at ss, code 7, 0.45 V, with 35.50, where 35.62 gave
# 12 ppm. These steps lengthen the cycle by about 2.5 % at 10.5 steps a cycle, falling with the
# square of the steps. A trace whose fraction lands near a whole or half step runs again on steps
# set from its own frequency, and stops the bench if it lands there again.
DRIFT_STEPS_PER_CYCLE = 20
DRIFT_STEP_MAX = 80e-12
DRIFT_FRACTION = (math.sqrt(5) - 1) / 2
DRIFT_STRETCH = 0.025 * 10.5 ** 2
DRIFT_BEAT_MARGIN = 0.2
DRIFT_HALF_MARGIN = 0.02

# Counting time of a point, in cycles of its expected frequency. Three cycles hold three rising edges
# at any phase, and the heavy bands' expected frequency, from the light bands, was up to 4 % high.
COUNT_CYCLES = 4
# the floor runs below code 15's speed at the window's bottom
FLOOR_COUNT_CYCLES = 5
# two feedback cycles, so that one whole feedback cycle falls inside at any phase
TOP_COUNT_CYCLES = 2 * N + 2
# The top runs with the divider, whose steps cost three times the ring's, so it starts counting
# earlier. Its frequency read 0.02 % low against the full warm-up at tt.
TOP_WARMUP_NS = 30.0
# Code 7 at the window's bottom, the slowest light band, is counted for 10 ns, and the others for
# less. Their periods grow by about a quarter of band 0's per code, and 0.2 keeps the counts long.
LIGHT_COUNT_NS = 10.0
LIGHT_PERIOD_SLOPE = 0.2
# three cycles down to 150 MHz
HEAVY_COUNT_NS = 20.0
MIN_COUNT_NS = 6.0

# ck's load where the divider and buffer are left out: the gates that ck drives, as the same devices
# with their drains held at the other rail (the divider's TSPC input stage and retimer clock
# inverter, and the buffer's first stage). Whole inverters here switch so fast at ff that ngspice
# cuts its steps on every edge, which doubled the cost of a drift trace.
CK_INPUT = """.subckt ck_input ck vdd vss
xp1 vss ck vdd vdd sky130_fd_pr__pfet_01v8 W=2.2 L=0.15
xn1 vdd ck vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
xp2 vss ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
xn2 vdd ck vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xp3 vss ck vdd vdd sky130_fd_pr__pfet_01v8 W=1.82 L=0.15
xn3 vdd ck vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15
.ends"""


def bits_off(before, after):
    return before & ~after & 15


def settle_ns(before, after):
    """Wait after a band change before counting."""
    off = bits_off(before, after)
    if off & 1:
        return PLATE_SETTLE_NS
    return UPPER_PLATE_SETTLE_NS if off else SETTLE_NS


def count_ns(volts):
    """Counting time at one point: three rising edges of the slowest band (about 4.9 ns a cycle at ss)
    at any phase, longer for the floor, and at the top, where the divider's count is read, a whole
    feedback cycle (about 10 ns at ss) at any phase."""
    if volts > WINDOW[1]:
        return 20.0
    if volts < WINDOW[0]:
        return 24.0
    return 15.0


def pwl(changes, edge=EDGE):
    """A PWL source from (time, level) steps, the first at time 0."""
    points = [f"0 {changes[0][1]:.4g}"]
    for (_, before), (time_, level) in zip(changes, changes[1:]):
        points += [f"{time_:.6g} {before:.4g}", f"{time_ + edge:.6g} {level:.4g}"]
    return f"pwl({' '.join(points)})"


def ring_deck(setup, vctrl, codes, load, bias="block"):
    """Bias, oscillator and ck's load, with vctrl and the band code stepped at the given times. With
    bias "nominal" the oscillator stands alone, its ibias drawn by a source at the bias block's
    nominal output."""
    vdd = setup.vdd
    if bias == "block":
        # the pump's input, a diode to VDDA, stands as a resistor on the bias's other output,
        # which shares no node with the oscillator's mirror but the gate line
        source = [logic("bias_en", 1, vdd), "xbias bias_en ibias_cp ibias_vco vmid vlo vhi VDDA VSS pll_bias",
                  "rcp ibias_cp VDDA 60k"]
    elif bias == "nominal":
        source = [f"iibias ibias_vco 0 dc {IBIAS_NOMINAL:g}"]
    else:
        raise BenchError(f"unknown bias {bias!r}")
    lines = [
        supplies(vdd),
        f"vctrl vctrl 0 {pwl(vctrl, VCTRL_EDGE)}",
        *(f"vband{bit} band{bit}_src 0 {pwl([(t, vdd * (code >> bit & 1)) for t, code in codes])}\n"
          f"rband{bit} band{bit}_src band{bit} 100" for bit in range(4)),
        ring_enable(vdd),
        # the floor filter bypassed, as through the band search
        logic("cp_en", 0, vdd),
        *source,
        "xvco vctrl band0 band1 band2 band3 vco_en cp_en ibias_vco ck VDDA VSS pll_vco",
        "cw_ck ck VSS 6f",
    ]
    if load == "divider":
        lines += ["xdiv ck q0 q1 q2 q3 fb div_clk VDDD VSS pll_div", "cw_fb fb VSS 6f", "cw_div_clk div_clk VSS 10f",
                  "xobuf ck clk_out VDDD VSS pll_obuf", SAMPLER_LOAD]
    elif load == "input":
        lines += ["xckin ck VDDD VSS ck_input", "cw_divin ck VSS 2f", CK_INPUT]
    else:
        raise BenchError(f"unknown ck load {load!r}")
    return lines


def sweep_schedule(points, counts, warmup=WARMUP_NS):
    """vctrl and band steps and the counting window of each point, for counts in ns."""
    # the plates charge from the enable, within the warm-up
    windows, previous, time_ = [], points[0][0], RING_START + warmup * 1e-9
    vctrl, codes = [(0.0, points[0][1])], [(0.0, points[0][0])]
    for (code, volts), count in zip(points, counts):
        if windows:
            vctrl.append((time_, volts))
            codes.append((time_, code))
        settle = settle_ns(previous, code)
        start = time_ + settle * 1e-9
        time_ = start + count * 1e-9
        windows.append((start - settle * 1e-9, start, time_))
        previous = code
    return vctrl, codes, windows


def sweep_waves(setup, name, points, counts, load, step, warmup=WARMUP_NS, bias="block", plain=True):
    signals = ["v(ck)", "v(fb)"] if load == "divider" else ["v(ck)"]
    vctrl, codes, windows = sweep_schedule(points, counts, warmup)
    body = ring_deck(setup, vctrl, codes, load, bias)
    waves = simulate(setup, name, "\n".join(body), signals, stop=windows[-1][2] + 1e-9, step=step,
                     ahead=plain_oscillator(setup) if plain else "")
    return waves, windows


def oscillator_sweep(setup, name, points, load="divider", step=STEP, count=None, bias="block", plain=True):
    """Frequency of ck at each (code, vctrl), in one transient that steps through them; count, if
    given, is the counting time in ns of the points inside the window."""
    counts = [count if count is not None and WINDOW[0] <= volts <= WINDOW[1] else count_ns(volts) for _, volts in points]
    waves, windows = sweep_waves(setup, name, points, counts, load, step, bias=bias, plain=plain)
    found = []
    for (code, volts), (_, start, stop) in zip(points, windows):
        frequency = measure.frequency(waves["time"], waves["v(ck)"], setup.vdd / 2, start, stop)
        found.append((code, volts, frequency, waves, start, stop))
    return found


def paced_sweep(setup, name, points, counts, load="input", step=STEP, warmup=WARMUP_NS):
    """As oscillator_sweep with a counting time for each point, run again once with longer counts
    where a point held too few edges: a slow corner then costs a second run, and the others nothing."""
    waves, windows = sweep_waves(setup, name, points, counts, load, step, warmup)
    edges = measure.crossings(waves["time"], waves["v(ck)"], setup.vdd / 2, "rise")
    short, periods = 0, []
    for changed, start, stop in windows:
        short += ((edges >= start) & (edges <= stop)).sum() < 3
        # the settling time before the window shows the cycle too
        seen = edges[(edges >= changed) & (edges <= stop)]
        periods.append((seen[-1] - seen[0]) / (seen.size - 1) if seen.size >= 2 else stop - changed)
    if short:
        # every window moves in the second run, so every count is set from its point's cycle
        print(f"info: {name}: {short} points held under 3 cycles, run again with longer counts", file=sys.stderr)
        counts = [max(count, COUNT_CYCLES * period * 1e9) for count, period in zip(counts, periods)]
        waves, windows = sweep_waves(setup, f"{name}_slow", points, counts, load, step, warmup)
    found = []
    for (code, volts), (_, start, stop) in zip(points, windows):
        frequency = measure.frequency(waves["time"], waves["v(ck)"], setup.vdd / 2, start, stop)
        found.append((code, volts, frequency, waves, start, stop))
    return found


def cycles_count(frequency, cycles):
    """Counting time in ns for a number of cycles at an expected frequency."""
    if not frequency > 0:
        raise BenchError(f"no expected frequency to set a counting time from: {frequency!r}")
    return max(MIN_COUNT_NS, cycles / frequency * 1e9)


def light_count_ns(code):
    return max(MIN_COUNT_NS, LIGHT_COUNT_NS * (1 + LIGHT_PERIOD_SLOPE * code) / (1 + LIGHT_PERIOD_SLOPE * 7))


def expected_speed(curves, code, volts):
    """A band's frequency from the light bands' at the same vctrl, with the period taken as linear in
    the code (the bank's load is binary)."""
    known = [(light, dict(curves[light])[volts]) for light in curves if volts in dict(curves[light])]
    if len(known) < 2:
        raise BenchError(f"fewer than two bands measured at {volts} V to extrapolate code {code} from")
    slope, offset = np.polyfit([light for light, _ in known], [1 / frequency for _, frequency in known], 1)
    period = offset + slope * code
    if not period > 0:
        raise BenchError(f"code {code} at {volts} V extrapolates to a period of {period:g} s")
    return 1 / period


def serpentine(chains, middle=()):
    """Both window ends of every code, turning at each code so that vctrl moves once a code, with vmid
    between the ends for the codes in middle."""
    points, ends = [], WINDOW
    for chain in chains:
        for code in chain:
            volts = (ends[0], VMID, ends[1]) if code in middle else ends
            points += [(code, level) for level in volts]
            ends = ends[::-1]
    return points


def tuning_curves(setup, middle=()):
    """Every band at the window's ends and the floor (heaviest band, vctrl at ground), without the divider,
    and the codes in middle at vmid as well."""
    light = serpentine(LIGHT_CHAINS, middle)
    # the light bands run over 400 MHz
    counts = [light_count_ns(code) for code, _ in light]
    sweep = paced_sweep(setup, "oscillator_light", light, counts)
    curves = {code: [] for code in range(16)}
    for code, volts, frequency, *_ in sweep:
        curves[code].append((volts, frequency))

    # the heavy bands run at under half the light bands' speed, so they take longer steps
    heavy = serpentine(HEAVY_CHAINS, middle)
    last_of_15 = max(index for index, (code, _) in enumerate(heavy) if code == 15)
    heavy.insert(last_of_15 + 1, (15, 0.0))
    counts = []
    for code, volts in heavy:
        if volts == 0.0:
            counts.append(cycles_count(expected_speed(curves, code, WINDOW[0]), FLOOR_COUNT_CYCLES))
        elif volts == VMID:
            # counted as long as at the window's bottom, where the band is slowest
            counts.append(cycles_count(expected_speed(curves, code, WINDOW[0]), COUNT_CYCLES))
        else:
            counts.append(cycles_count(expected_speed(curves, code, volts), COUNT_CYCLES))
    floor = None
    for code, volts, frequency, *_ in paced_sweep(setup, "oscillator_heavy", heavy, counts, step=2 * STEP):
        if volts == 0.0:
            floor = frequency
        else:
            curves[code].append((volts, frequency))
    return curves, floor


def top_with_divider(setup, curves):
    """Lightest band with vctrl at the supply, driving the divider: ring frequency and divider ratio.
    The counting time follows band 0's speed at the window's top, which the supply only raises."""
    count = cycles_count(dict(curves[0])[WINDOW[1]], TOP_COUNT_CYCLES)
    _, _, frequency, waves, start, stop = paced_sweep(setup, "top", [(0, setup.vdd)], [count], load="divider",
                                                      warmup=TOP_WARMUP_NS)[0]
    return frequency, divider_ratio(waves, start, stop, setup.vdd)


def divider_ratio(waves, start, stop, vdd):
    """Mean count of oscillator cycles in the whole feedback cycles of a window."""
    ck = measure.crossings(waves["time"], waves["v(ck)"], vdd / 2, "rise")
    fb = measure.crossings(waves["time"], waves["v(fb)"], vdd / 2, "rise")
    counts = cycles_per_feedback(ck, fb, start, stop)
    return sum(counts) / len(counts)


def divider_counts(setup, name, frequencies, step):
    """Whether the divider counts by 16 at each clock frequency, in one transient that steps up through them."""
    vdd = setup.vdd
    # 8 cycles to settle, then 32, which always hold one whole feedback period
    settle, cycles = 8, 40
    times, level, points = 0.0, 0, ["0 0"]
    windows = []
    for frequency in frequencies:
        half = 0.5 / frequency
        start = times
        for _ in range(2 * cycles):
            times += half
            level ^= 1
            points += [f"{times:.6g} {vdd * (1 - level):.4g}", f"{times + 0.15 * half:.6g} {vdd * level:.4g}"]
        windows.append((start + settle / frequency, times))
    body = [
        supplies(vdd),
        f"vclock clock_src 0 pwl({' '.join(points)})",
        "rclock clock_src clock 50",
        "xdrive1 clock clock_b VDDD VSS clock_driver",
        "xdrive2 clock_b ck VDDD VSS clock_driver",
        "xdiv ck q0 q1 q2 q3 fb div_clk VDDD VSS pll_div",
        "cw_ck ck VSS 16f",
        "cw_fb fb VSS 6f",
        CLOCK_DRIVER,
    ]
    waves = simulate(setup, name, "\n".join(body), ["v(ck)", "v(fb)"], stop=times + 2e-9, step=step)
    ck = measure.crossings(waves["time"], waves["v(ck)"], vdd / 2, "rise")
    fb = measure.crossings(waves["time"], waves["v(fb)"], vdd / 2, "rise")
    passed = []
    for start, stop in windows:
        try:
            counts = cycles_per_feedback(ck, fb, start, stop)
        except measure.MeasureError:
            counts = []
        passed.append(bool(counts) and all(count == N for count in counts))
    return passed


def divider_fmax(setup, top):
    """Highest clock the divider counts by 16, from just under the oscillator's top in steps of 8 %.

    Near its limit the divider passes some frequencies above one that it fails (at tt it drops a
    count at 3.2 and 3.4 GHz and not at 3.3 GHz), so the first failure ends the sweep."""
    # up to 2.45 times the top: at ss the divider counts up to 1.67 times
    frequencies = [0.9 * top * 1.08 ** step for step in range(14)]
    # The divider fails on its gate delays, so both parts keep the step that suits the top of the
    # sweep. A step set by each part's own top let it count at tt one step above where it fails. The
    # upper part runs only where the lower one passes throughout (at ss).
    step = 1 / (30 * frequencies[-1])
    best = 0.0
    for name, part in (("divider", frequencies[:9]), ("divider_high", frequencies[9:])):
        passed = divider_counts(setup, name, part, step)
        for frequency, counted in zip(part, passed):
            if not counted:
                break
            best = frequency
        if not all(passed):
            break
    if best == 0.0:
        raise BenchError(f"the divider does not count at {frequencies[0] / 1e9:.3g} GHz, the bottom of its sweep")
    if best == frequencies[-1]:
        raise BenchError(f"the divider still counts at {best / 1e9:.3g} GHz, the top of its sweep, so its limit is not found")
    return best


def drift_step(frequency, limit=DRIFT_STEP_MAX):
    steps = max(DRIFT_STEPS_PER_CYCLE, math.ceil(1 / (frequency * limit))) + DRIFT_FRACTION
    return (1 + DRIFT_STRETCH / steps ** 2) / (steps * frequency)


def beat_fraction(frequency, step):
    """Fraction of a step by which the ring's cycle exceeds a whole number of steps."""
    steps = 1 / (frequency * step)
    return steps - math.floor(steps)


def beat_free(fraction):
    """Whether a cycle's fraction of a step stays clear of the whole and half numbers."""
    return DRIFT_BEAT_MARGIN <= fraction <= 1 - DRIFT_BEAT_MARGIN and abs(fraction - 0.5) >= DRIFT_HALF_MARGIN


def cut_steps(times, start, stop, step):
    """Steps between start and stop that ngspice took shorter than half the fixed step."""
    inside = times[(times >= start) & (times <= stop)]
    return int(np.count_nonzero(np.diff(inside) < 0.5 * step))


# Magic writes long sizes with a SPICE scale suffix (l=1.29996k)
SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with an optional scale suffix; ValueError for anything else."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * SPICE_SCALES.get(match[2], 1.0)


def linear_oscillator(netlist):
    """pll_vco from netlist text with its xhigh_po resistors plain, for the deck ahead of the netlist,
    and the (w, l) of those resistors; no text and no sizes when it has none."""
    text = netlist.replace("\n+", " ")
    body = re.search(r"(?ims)^\.subckt\s+pll_vco\b.*?^\.ends\b[^\n]*", text)
    if not body:
        raise BenchError("no pll_vco in the netlist")
    sizes, lines = set(), []
    for line in body[0].split("\n"):
        fields = line.split()
        models = [field for field in fields if XHIGH_MODEL.fullmatch(field)]
        if not line.startswith("*") and models:
            values = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            # Magic extracts the kit's fixed-width wrappers, which carry l alone
            width = XHIGH_MODEL.fullmatch(models[0])[1]
            if width:
                if "w" in values:
                    raise BenchError(f"a width on the fixed-width resistor {line.strip()!r}")
                values["w"] = width.replace("p", ".")
                line += f" w={values['w']}"
            try:
                sizes.add((spice_number(values["w"]), spice_number(values["l"])))
            except (KeyError, ValueError):
                raise BenchError(f"no numeric w and l on {line.strip()!r}") from None
            line = line.replace(models[0], "res_xhigh_po_linear")
        lines.append(line)
    if not sizes:
        return "", []
    return "\n".join(lines) + "\n" + XHIGH_LINEAR, sorted(sizes)


def resistor_mismatch(pdk, plain):
    """Largest relative difference of the plain resistors' currents from the PDK's."""
    pdk, plain = np.asarray(pdk, float), np.asarray(plain, float)
    if pdk.size == 0 or pdk.shape != plain.shape or not np.all(np.isfinite(pdk) & np.isfinite(plain)) \
            or np.any(pdk == 0):
        raise BenchError(f"resistor currents to compare are {pdk!r} and {plain!r}")
    return float(np.max(np.abs(plain / pdk - 1)))


def check_linear_xhigh(setup, ahead, sizes):
    """Fail unless every plain xhigh_po of the oscillator carries the PDK model's current within tolerance."""
    high, low = XHIGH_CHECK_V
    lines = [f"vhigh high 0 {high}", f"vlow low 0 {low}", "vss VSS 0 0"]
    for index, (w, l) in enumerate(sizes):
        for model, name in ((XHIGH, "pdk"), ("res_xhigh_po_linear", "plain")):
            lines += [f"v{name}{index} high {name}{index} 0",
                      f"x{name}{index} {name}{index} low VSS {model} w={w:g} l={l:g} mult=1 m=1"]
    signals = [f"i(v{name}{index})" for index in range(len(sizes)) for name in ("pdk", "plain")]
    waves = simulate(setup, "xhigh_check", "\n".join(lines), signals, stop=1e-9, step=0.1e-9, ahead=ahead)
    pdk = [waves[f"i(vpdk{index})"][-1] for index in range(len(sizes))]
    plain = [waves[f"i(vplain{index})"][-1] for index in range(len(sizes))]
    worst = resistor_mismatch(pdk, plain)
    if worst > XHIGH_TOLERANCE:
        raise BenchError(f"the plain xhigh_po resistors differ from the PDK's by up to {worst * 100:.2f} %, "
                         f"more than {XHIGH_TOLERANCE * 100:g} %")
    print(f"info: plain xhigh_po resistors within {worst * 100:.3f} % of the PDK's", file=sys.stderr)


def plain_oscillator(setup):
    """The oscillator with its xhigh_po resistors plain, for decks ahead of the netlist, checked
    against the PDK's model once a bench run; empty when it has none."""
    if not hasattr(setup, "plain_oscillator"):
        ahead, sizes = linear_oscillator(setup.netlist.read_text())
        if sizes:
            check_linear_xhigh(setup, ahead, sizes)
        setup.plain_oscillator = ahead
    return setup.plain_oscillator


class Beat(BenchError):
    """A drift trace whose cycle landed near a whole or half number of steps, with the frequency it ran at."""

    def __init__(self, message, frequency):
        super().__init__(message)
        self.frequency = frequency


def drift_trace(setup, before, code, volts, frequency, limit=DRIFT_STEP_MAX, ahead=""):
    """Spread of the ring's frequency from 50 ns to 2 us after the band changes from before to code,
    and whether ngspice cut the trace's steps."""
    change = RING_START + (WARMUP_NS + (PLATE_SETTLE_NS if bits_off(15, before) else 0.0)) * 1e-9
    first, last = (change + ns * 1e-9 for ns in DRIFT_NS)
    body = ring_deck(setup, [(0.0, volts)], [(0.0, before), (change, code)], "input")
    # Fixed steps: with ngspice's own step control at this size the steps wander and the window
    # frequencies scatter by about 100 ppm.
    body.append(".option trtol=1000")
    name = f"drift_{code}_{volts:.2f}" + ("" if limit == DRIFT_STEP_MAX else "_short")
    step = drift_step(frequency, limit)
    waves = simulate(setup, name, "\n".join(body), ["v(xvco.r1)"], stop=last + 1e-9, step=step, ahead=ahead)
    cut = cut_steps(waves["time"], change + 1e-9, last, step)
    if cut:
        print(f"info: {name}: ngspice cut {cut} steps", file=sys.stderr)
        return None, cut
    # ck's edges fall between these steps, so the edges are read on a ring node
    edges = measure.crossings(waves["time"], waves["v(xvco.r1)"], setup.vdd / 2, "rise")
    frequencies = window_frequencies(edges, first, last, DRIFT_WINDOW_NS * 1e-9)
    fraction = beat_fraction(frequencies.mean(), step)
    print(f"info: {name}: {frequencies.mean() / 1e6:.2f} MHz under {step * 1e12:.1f} ps steps, "
          f"{1 / (frequencies.mean() * step):.2f} steps a cycle", file=sys.stderr)
    if not beat_free(fraction):
        raise Beat(f"{name}: the ring's cycle held {1 / (frequencies.mean() * step):.2f} steps, too close to a whole "
                   "or half number, so its windows beat against the steps", frequencies.mean())
    return drift_ppm(frequencies), 0


def beat_free_trace(setup, before, code, volts, frequency, limit, ahead):
    """A drift trace, run once more on steps set from the frequency it ran at when its cycle beat
    against the steps. The speed sweep reads the ring under other steps, up to about 0.5 % off."""
    try:
        return drift_trace(setup, before, code, volts, frequency, limit, ahead)
    except Beat as beat:
        print(f"info: {beat}; run again on steps set from {beat.frequency / 1e6:.2f} MHz", file=sys.stderr)
        return drift_trace(setup, before, code, volts, beat.frequency, limit, ahead)


def drift_speeds(setup, ends):
    """Frequencies of the drift traces' bands at the given window ends, to set their steps."""
    order = [(8, WINDOW[0]), (8, WINDOW[1]), (0, WINDOW[1]), (0, WINDOW[0]),
             (7, WINDOW[0]), (7, WINDOW[1]), (15, WINDOW[1]), (15, WINDOW[0])]
    points = [point for point in order if point[1] in ends]
    counts = [LIGHT_COUNT_NS if code < 8 else HEAVY_COUNT_NS for code, _ in points]
    # with 40 ps steps band 0 read 0.8 % slow, which put its trace at tt on a half step
    sweep = paced_sweep(setup, "drift_speeds", points, counts)
    return {(code, volts): frequency for code, volts, frequency, *_ in sweep}


def drift_figures(setup, speed, ends):
    """Drift of codes 0, 7, 8 and 15 at the given window ends after the changes that move the most plates."""
    # At ff ngspice cut hundreds of 76 ps steps on the edges, and the irregular steps scattered
    # code 7 at 0.45 V by 243 ppm against 5 ppm with 40 ps. Such a trace runs again with half the
    # limit, and so do the traces after it.
    figures, limit = {}, DRIFT_STEP_MAX
    ahead = plain_oscillator(setup)
    for volts in ends:
        for before, code in DRIFT_CHANGES:
            spread, cut = beat_free_trace(setup, before, code, volts, speed[(code, volts)], limit, ahead)
            if cut:
                limit = DRIFT_STEP_MAX / 2
                spread, cut = beat_free_trace(setup, before, code, volts, speed[(code, volts)], limit, ahead)
            if cut:
                raise BenchError(f"ngspice cut {cut} steps of code {code} at {volts} V under steps of {limit * 1e12:.0f} ps at most")
            figures[f"vco_drift_code{code}_{volts:.2f}".replace(".", "v") + "_ppm"] = spread
    figures["vco_drift_ppm"] = max(figures.values())
    return figures


def drift_ends():
    """The window ends that this run covers: both, or the one that signoff passes as SIGNOFF_WINDOW_END,
    so that the two ends run side by side."""
    chosen = os.environ.get("SIGNOFF_WINDOW_END", "")
    if not chosen:
        return WINDOW
    try:
        volts = float(chosen)
    except ValueError:
        raise BenchError(f"SIGNOFF_WINDOW_END is {chosen!r}, not a voltage") from None
    ends = [end for end in WINDOW if abs(end - volts) < 1e-6]
    if not ends:
        raise BenchError(f"SIGNOFF_WINDOW_END is {volts:g} V, not an end of the control window {WINDOW}")
    return tuple(ends)


def run_drift(setup):
    ends = drift_ends()
    return drift_figures(setup, drift_speeds(setup, ends), ends)


def run_osc(setup):
    """The oscillator alone, at the bias block's nominal current, with ck's load: the highest band over
    the window and at the supply."""
    points = [(0, volts) for volts in (*WINDOW, setup.vdd)]
    # the drawn oscillator's own row, on the PDK's resistors
    sweep = oscillator_sweep(setup, "osc", points, load="input", bias="nominal", plain=False)
    inside = [frequency for _, volts, frequency, *_ in sweep if WINDOW[0] <= volts <= WINDOW[1]]
    top = [frequency for _, volts, frequency, *_ in sweep if volts > WINDOW[1]]
    return {
        "f_high_mhz": max(inside) / 1e6,
        "band0_span_pct": 100 * (max(inside) / min(inside) - 1),
        "vco_top_mhz": top[0] / 1e6,
    }

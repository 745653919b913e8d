"""Oscillator tuning curves, drift after a band change, and the divider's top speed."""

import math

import measure
from common import (CLOCK_DRIVER, N, RING_START, SAMPLER_LOAD, WARMUP_NS, WINDOW, BenchError, logic, ring_enable,
                    simulate, supplies)
from drift import cycles_per_feedback, drift_ppm, window_frequencies

SETTLE_NS = 6.0
# A bit that turns off leaves its plate to charge to the hold level through its resistor (up to
# 13 ns at ss), so the first point after such a change waits longer.
PLATE_SETTLE_NS = 40.0
STEP = 20e-12
EDGE = 50e-12
# vctrl ramps rather than steps: a 50 ps step of the ideal source stopped ngspice with "timestep too
# small" at ss and tt
VCTRL_EDGE = 1e-9

# Chains of codes in which each step only turns bits on, so that only the first point of a chain
# waits for plates.
LIGHT_CHAINS = ((0, 1, 3, 7), (2, 6), (4, 5))
HEAVY_CHAINS = ((8, 9, 11, 15), (10, 14), (12, 13))

# Drift after the band changes that move the most plates, from the code on the left. Code 15 is
# entered from 14, as the search enters it: a change into 15 only turns bits on, and the switches
# settle that at once, while a start from 0 would need the steps of the fastest band throughout.
DRIFT_CHANGES = ((15, 0), (8, 7), (7, 8), (14, 15))
DRIFT_NS = (50.0, 2000.0)
DRIFT_WINDOW_NS = 50.0
# At least 20 steps a cycle and no step over 40 ps, and always a whole number of steps and a half:
# the windows beat against steps that fit a cycle a whole number of times (ss, code 0, 0.45 V,
# with 24.0 steps a cycle), and against long steps on the heavy bands.
DRIFT_STEPS_PER_CYCLE = 20
DRIFT_STEP_MAX = 40e-12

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


def ring_deck(setup, vctrl, codes, load):
    """Bias, oscillator and ck's load, with vctrl and the band code stepped at the given times."""
    vdd = setup.vdd
    lines = [
        supplies(vdd),
        f"vctrl vctrl 0 {pwl(vctrl, VCTRL_EDGE)}",
        *(f"vband{bit} band{bit}_src 0 {pwl([(t, vdd * (code >> bit & 1)) for t, code in codes])}\n"
          f"rband{bit} band{bit}_src band{bit} 100" for bit in range(4)),
        logic("bias_en", 1, vdd),
        ring_enable(vdd),
        # the pump's input, a diode to VDDA, stands as a resistor on the bias's other output,
        # which shares no node with the oscillator's mirror but the gate line
        "xbias bias_en ibias_cp ibias_vco vmid VDDA VSS pll_bias",
        "rcp ibias_cp VDDA 60k",
        "xvco vctrl band0 band1 band2 band3 vco_en ibias_vco ck VDDA VSS pll_vco",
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


def oscillator_sweep(setup, name, points, load="divider", step=STEP, count=None):
    """Frequency of ck at each (code, vctrl), in one transient that steps through them; count, if
    given, is the counting time in ns of the points inside the window."""
    signals = ["v(ck)", "v(fb)"] if load == "divider" else ["v(ck)"]
    # the plates charge from the enable, within the warm-up
    windows, previous, time_ = [], points[0][0], RING_START + WARMUP_NS * 1e-9
    vctrl, codes = [(0.0, points[0][1])], [(0.0, points[0][0])]
    for code, volts in points:
        if windows:
            vctrl.append((time_, volts))
            codes.append((time_, code))
        settle = PLATE_SETTLE_NS if bits_off(previous, code) else SETTLE_NS
        start = time_ + settle * 1e-9
        inside = WINDOW[0] <= volts <= WINDOW[1]
        time_ = start + (count if count is not None and inside else count_ns(volts)) * 1e-9
        windows.append((start, time_))
        previous = code
    body = ring_deck(setup, vctrl, codes, load)
    waves = simulate(setup, name, "\n".join(body), signals, stop=time_ + 1e-9, step=step)
    found = []
    for (code, volts), (start, stop) in zip(points, windows):
        frequency = measure.frequency(waves["time"], waves["v(ck)"], setup.vdd / 2, start, stop)
        found.append((code, volts, frequency, waves, start, stop))
    return found


def serpentine(chains):
    """Both window ends of every code, turning at each code so that vctrl moves once a code."""
    points, ends = [], WINDOW
    for chain in chains:
        for code in chain:
            points += [(code, volts) for volts in ends]
            ends = ends[::-1]
    return points


def tuning_curves(setup):
    """Every band at the window's ends and the floor (heaviest band, vctrl at ground), without the divider."""
    light = serpentine(LIGHT_CHAINS)
    heavy = serpentine(HEAVY_CHAINS)
    last_of_15 = max(index for index, (code, _) in enumerate(heavy) if code == 15)
    heavy.insert(last_of_15 + 1, (15, 0.0))
    # the light bands run over 400 MHz, and the heavy bands at under half their speed
    sweep = oscillator_sweep(setup, "oscillator_light", light, load="input", count=10.0)
    sweep += oscillator_sweep(setup, "oscillator_heavy", heavy, load="input", step=2 * STEP)
    curves = {code: [] for code in range(16)}
    floor = None
    for code, volts, frequency, *_ in sweep:
        if volts == 0.0:
            floor = frequency
        else:
            curves[code].append((volts, frequency))
    return curves, floor


def top_with_divider(setup):
    """Lightest band with vctrl at the supply, driving the divider: ring frequency and divider ratio."""
    _, _, frequency, waves, start, stop = oscillator_sweep(setup, "top", [(0, setup.vdd)])[0]
    return frequency, divider_ratio(waves, start, stop, setup.vdd)


def divider_ratio(waves, start, stop, vdd):
    """Mean count of oscillator cycles in the whole feedback cycles of a window."""
    ck = measure.crossings(waves["time"], waves["v(ck)"], vdd / 2, "rise")
    fb = measure.crossings(waves["time"], waves["v(fb)"], vdd / 2, "rise")
    counts = cycles_per_feedback(ck, fb, start, stop)
    return sum(counts) / len(counts)


def divider_fmax(setup, top):
    """Highest clock the divider counts by 16, from just under the oscillator's top in steps of 8 %.

    Near its limit the divider passes some frequencies above one that it fails (at tt it drops a
    count at 3.2 and 3.4 GHz and not at 3.3 GHz), so the first failure ends the sweep."""
    vdd = setup.vdd
    # up to 2.45 times the top: at ss the divider still counts at 1.8 times
    frequencies = [0.9 * top * 1.08 ** step for step in range(14)]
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
        windows.append((frequency, start + settle / frequency, times))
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
    step = 1 / (30 * frequencies[-1])
    waves = simulate(setup, "divider", "\n".join(body), ["v(ck)", "v(fb)"], stop=times + 2e-9, step=step)
    ck = measure.crossings(waves["time"], waves["v(ck)"], vdd / 2, "rise")
    fb = measure.crossings(waves["time"], waves["v(fb)"], vdd / 2, "rise")
    best = 0.0
    for frequency, start, stop in windows:
        try:
            counts = cycles_per_feedback(ck, fb, start, stop)
        except measure.MeasureError:
            break
        if any(count != N for count in counts):
            break
        best = frequency
    if best == 0.0:
        raise BenchError(f"the divider does not count at {frequencies[0] / 1e9:.3g} GHz, the bottom of its sweep")
    if best == frequencies[-1]:
        raise BenchError(f"the divider still counts at {best / 1e9:.3g} GHz, the top of its sweep, so its limit is not found")
    return best


def drift_step(frequency):
    steps = max(DRIFT_STEPS_PER_CYCLE, math.ceil(1 / (frequency * DRIFT_STEP_MAX))) + 0.5
    return 1 / (steps * frequency)


def drift_trace(setup, before, code, volts, frequency):
    """Spread of the ring's frequency from 50 ns to 2 us after the band changes from before to code."""
    change = RING_START + (WARMUP_NS + (PLATE_SETTLE_NS if bits_off(15, before) else 0.0)) * 1e-9
    first, last = (change + ns * 1e-9 for ns in DRIFT_NS)
    body = ring_deck(setup, [(0.0, volts)], [(0.0, before), (change, code)], "input")
    # Fixed steps: with ngspice's own step control at this size the steps wander and the window
    # frequencies scatter by about 100 ppm. Checked against 20 ps steps by hand.
    body.append(".option trtol=1000")
    name = f"drift_{code}_{volts:.2f}"
    waves = simulate(setup, name, "\n".join(body), ["v(xvco.r1)"], stop=last + 1e-9, step=drift_step(frequency))
    # ck's edges fall between these steps, so the edges are read on a ring node
    edges = measure.crossings(waves["time"], waves["v(xvco.r1)"], setup.vdd / 2, "rise")
    return drift_ppm(window_frequencies(edges, first, last, DRIFT_WINDOW_NS * 1e-9))


def drift_figures(setup, curves):
    """Drift of codes 0, 7, 8 and 15 at both window ends after the changes that move the most plates."""
    figures = {}
    for volts in WINDOW:
        speed = {code: dict(curve)[volts] for code, curve in curves.items()}
        for before, code in DRIFT_CHANGES:
            spread = drift_trace(setup, before, code, volts, speed[code])
            figures[f"vco_drift_code{code}_{volts:.2f}".replace(".", "v") + "_ppm"] = spread
    figures["vco_drift_ppm"] = max(figures.values())
    return figures


def run_osc(setup):
    """The oscillator on its own with its bias and ck's load: the highest band over the window and at the supply."""
    points = [(0, volts) for volts in (*WINDOW, setup.vdd)]
    sweep = oscillator_sweep(setup, "osc", points, load="input")
    inside = [frequency for _, volts, frequency, *_ in sweep if WINDOW[0] <= volts <= WINDOW[1]]
    top = [frequency for _, volts, frequency, *_ in sweep if volts > WINDOW[1]]
    return {
        "f_high_mhz": max(inside) / 1e6,
        "band0_span_pct": 100 * (max(inside) / min(inside) - 1),
        "vco_top_mhz": top[0] / 1e6,
    }

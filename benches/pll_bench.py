#!/usr/bin/env python3
"""Block and closed-loop benches of the PLL, run by signoff as the benches blocks and loop."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "pll_core.spice"
BEHAVIOURAL = ROOT / "spice" / "behavioural" / "blocks.spice"

WINDOW = (0.45, 1.25)
VMID = 0.85
LEVELS = [0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.25]
N = 16
# Largest time step of the loop and monitor runs, as a fraction of an oscillator cycle. ngspice
# shortens steps on the edges, which are read by interpolation, and 1/50 would not fit CI's time;
# the monitor bench uses the same step, under which the loop counts the monitor's hits.
STEP_PER_CYCLE = 1 / 30
SAMPLER_LOAD = "xload clk_out VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1"


class BenchError(Exception):
    pass


class Setup:
    def __init__(self, behavioural=()):
        self.header = Path(_environment("SIGNOFF_HEADER"))
        self.netlist = Path(_environment("SIGNOFF_NETLIST"))
        self.folder = Path(_environment("SIGNOFF_DIR"))
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(_environment("SIGNOFF_VDD"))
        for path in (self.header, self.netlist, CORE):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.cpu_s = {}
        self.stand_ins = ""
        if behavioural:
            self.stand_ins = self.folder / "behavioural.spice"
            self.stand_ins.write_text(_subcircuits(BEHAVIOURAL.read_text(), behavioural))

    def includes(self, core=False, ahead=""):
        lines = [f'.include "{self.header}"']
        # ngspice keeps the first definition of a subcircuit, so stand-ins go ahead of the netlist
        if self.stand_ins:
            lines.append(f'.include "{self.stand_ins}"')
        if ahead:
            lines.append(ahead)
        lines.append(f'.include "{self.netlist}"')
        if core:
            lines.append(f'.include "{CORE}"')
        return "\n".join(lines)


def _environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff (signoff sim signoff/pll.toml BENCH)")
    return value


def _subcircuits(text, names):
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        found[match[1].lower()] = match[0]
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BenchError(f"no behavioural stand-in for {', '.join(missing)}")
    models = "\n".join(line for line in text.split("\n") if line.lower().startswith(".model"))
    return "\n\n".join(found[name.lower()] for name in names) + "\n" + models + "\n"


# ngspice

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                    r"could not find a valid modelname|unable to open|no such vector")


def simulate(setup, name, body, signals, stop, step, core=False, ahead=""):
    """Run one transient and return its waveforms."""
    raw = setup.folder / f"{name}.raw"
    deck = setup.folder / f"{name}.spice"
    log = setup.folder / f"{name}.log"
    raw.unlink(missing_ok=True)
    deck.write_text("\n".join([
        f"* {name}",
        setup.includes(core, ahead),
        body,
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save time {' '.join(signals)}",
        f"tran {step:.4g} {stop:.9g} 0 {step:.4g}",
        f"write {raw.name} {' '.join(signals)}",
        ".endc",
        ".end",
    ]) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup.cpu_s[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"info: {name} took {setup.cpu_s[name]:.0f} s of CPU", file=sys.stderr)
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    if done.returncode != 0 or ERRORS.search(text):
        cause = ERRORS.search(text)
        raise BenchError(f"ngspice failed in {name} ({cause[0].strip() if cause else f'exit {done.returncode}'}); see {log}")
    if not raw.is_file():
        raise BenchError(f"ngspice wrote no waveforms for {name}; see {log}")
    waves = measure.read_raw(raw)
    if waves["time"][-1] < stop - 1e-12:
        raise BenchError(f"{name} stopped at {waves['time'][-1]:.6g} s, before {stop:.6g} s; see {log}")
    return waves


def supplies(vdd):
    """Bench supplies through 1 ohm each; their currents are read at the sources."""
    return "\n".join([
        f"vsupa supa 0 {vdd}",
        "rsupa supa VDDA 1",
        f"vsupd supd 0 {vdd}",
        "rsupd supd VDDD 1",
        "vss VSS 0 0",
    ])


def logic(name, level, vdd):
    """A logic-side control held at 0 or 1, behind the 100 ohm of a standard-cell output."""
    return f"v{name}_src {name}_src 0 {vdd if level else 0}\nr{name} {name}_src {name} 100"


# Oscillator over codes and control voltages

SETTLE_NS = 6.0


def count_ns(volts):
    """Counting time at one point: three rising edges of the slowest band (about 4.9 ns a cycle at ss)
    at any phase, and at the top, where the divider's ratio is read, three feedback edges (about 11 ns apart at ss)."""
    return 36.0 if volts > WINDOW[1] else 15.0


# The ring is enabled after the operating point, which does not converge at ff with the ring
# running. It runs within 0.3 % of its final frequency from its second feedback cycle after the
# enable (dry run at tt, 62.5 MHz preset), so 50 ns covers the start.
RING_START = 1e-9
WARMUP_NS = 50.0


def ring_enable(vdd):
    return (f"vvco_en vco_en_src 0 pwl(0 0 {RING_START:.6g} 0 {RING_START + 100e-12:.6g} {vdd})\n"
            "rvco_en vco_en_src vco_en 100")


def oscillator_sweep(setup, name, points):
    """Frequency of ck at each (code, vctrl), in one transient that steps through them."""
    vdd, edge = setup.vdd, 50e-12
    # The first point waits for the ring to start and settle after the enable.
    starts, time_ = [], RING_START + WARMUP_NS * 1e-9
    for _, volts in points:
        starts.append(time_)
        time_ += (SETTLE_NS + count_ns(volts)) * 1e-9
    vctrl = [f"0 {points[0][1]:.4g}"]
    bits = {bit: [f"0 {vdd if points[0][0] >> bit & 1 else 0}"] for bit in range(4)}
    for index in range(1, len(points)):
        (before_code, before), (code, volts), start = points[index - 1], points[index], starts[index]
        vctrl += [f"{start:.6g} {before:.4g}", f"{start + edge:.6g} {volts:.4g}"]
        for bit in range(4):
            bits[bit] += [f"{start:.6g} {vdd * (before_code >> bit & 1):.4g}", f"{start + edge:.6g} {vdd * (code >> bit & 1):.4g}"]
    body = [
        supplies(vdd),
        f"vctrl vctrl 0 pwl({' '.join(vctrl)})",
        *(f"vband{bit} band{bit}_src 0 pwl({' '.join(bits[bit])})\nrband{bit} band{bit}_src band{bit} 100" for bit in range(4)),
        logic("bias_en", 1, vdd),
        ring_enable(vdd),
        # the pump's input, a diode to VDDA, stands as a resistor on the bias's other output,
        # which shares no node with the oscillator's mirror but the gate line
        "xbias bias_en ibias_cp ibias_vco vmid VDDA VSS pll_bias",
        "rcp ibias_cp VDDA 60k",
        "xvco vctrl band0 band1 band2 band3 vco_en ibias_vco ck VDDA VSS pll_vco",
        "xdiv ck q0 q1 q2 q3 fb div_clk VDDD VSS pll_div",
        "xobuf ck clk_out VDDD VSS pll_obuf",
        SAMPLER_LOAD,
        "cw_ck ck VSS 6f",
        "cw_fb fb VSS 6f",
        "cw_div_clk div_clk VSS 10f",
    ]
    waves = simulate(setup, name, "\n".join(body), ["v(ck)", "v(fb)"], stop=time_ + 1e-9, step=20e-12)
    found = []
    for index, (code, volts) in enumerate(points):
        start = starts[index] + SETTLE_NS * 1e-9
        stop = start + count_ns(volts) * 1e-9
        frequency = measure.frequency(waves["time"], waves["v(ck)"], vdd / 2, start, stop)
        found.append((code, volts, frequency, waves, start, stop))
    return found


def tuning_curves(setup):
    """Every band at the window's ends, and the extremes of the lightest and heaviest bands."""
    points = [(code, volts) for code in range(16) for volts in WINDOW]
    points += [(0, setup.vdd), (15, 0.0)]
    sweep = oscillator_sweep(setup, "oscillator", points)
    curves = {code: [] for code in range(16)}
    for code, volts, frequency, *_ in sweep:
        curves[code].append((volts, frequency))
    return curves, sweep


def divider_ratio(waves, start, stop, vdd):
    """Oscillator cycles per feedback cycle over a window."""
    ck = measure.frequency(waves["time"], waves["v(ck)"], vdd / 2, start, stop)
    fb = measure.frequency(waves["time"], waves["v(fb)"], vdd / 2, start, stop)
    return ck / fb


# Divider top speed, driven from a clock source

# two inverters about as strong as the oscillator's level restorer
CLOCK_DRIVER = """.subckt clock_driver a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15
.ends"""

def divider_fmax(setup):
    # from below the lowest oscillator top (1.44 GHz at ss) to past the divider's limit at ff
    vdd = setup.vdd
    frequencies = [1.5e9 + 0.25e9 * step for step in range(17)]
    # 8 cycles to settle, then 40, two and a half feedback periods
    cycles = 48
    times, level, pwl = 0.0, 0, ["0 0"]
    windows = []
    for frequency in frequencies:
        half = 0.5 / frequency
        start = times
        for _ in range(2 * cycles):
            times += half
            level ^= 1
            pwl += [f"{times:.6g} {vdd * (1 - level):.4g}", f"{times + 0.15 * half:.6g} {vdd * level:.4g}"]
        windows.append((frequency, start + 8 / frequency, times))
    body = [
        supplies(vdd),
        f"vclock clock_src 0 pwl({' '.join(pwl)})",
        "rclock clock_src clock 50",
        "xdrive1 clock clock_b VDDD VSS clock_driver",
        "xdrive2 clock_b ck VDDD VSS clock_driver",
        "xdiv ck q0 q1 q2 q3 fb div_clk VDDD VSS pll_div",
        "cw_ck ck VSS 16f",
        "cw_fb fb VSS 6f",
        CLOCK_DRIVER,
    ]
    waves = simulate(setup, "divider", "\n".join(body), ["v(ck)", "v(fb)"], stop=times + 2e-9, step=5e-12)
    best = 0.0
    for frequency, start, stop in windows:
        try:
            ratio = divider_ratio(waves, start, stop, vdd)
        except measure.MeasureError:
            break
        if abs(ratio - N) > 0.01:
            break
        best = frequency
    if best == 0.0:
        raise BenchError(f"the divider does not count at {frequencies[0] / 1e9:g} GHz, the bottom of the sweep")
    if best == frequencies[-1]:
        raise BenchError(f"the divider still counts at {best / 1e9:g} GHz, the top of the sweep, so its limit is not found")
    return best


# Pump dump node against vctrl

def dump_offset(setup, fref=62.5e6):
    vdd, period = setup.vdd, 1 / fref
    worst = 0.0
    for hold in WINDOW:
        body = [
            supplies(vdd),
            f"vref ref_src 0 pulse(0 {vdd} 2n 200p 200p {period / 2 - 200e-12:.6g} {period:.6g})",
            "rref ref_src ref 50",
            f"vfb fb_src 0 pulse(0 {vdd} 2n 200p 200p {period / 2 - 200e-12:.6g} {period:.6g})",
            "rfb fb_src fb 50",
            "xpfd ref fb up upb dn dnb VDDD VSS pll_pfd",
            logic("bias_en", 1, vdd),
            logic("cp_en", 1, vdd),
            logic("icp0", 1, vdd),
            logic("icp1", 1, vdd),
            logic("preset", 0, vdd),
            "xbias bias_en ibias_cp ibias_vco vmid VDDA VSS pll_bias",
            "xcp up upb dn dnb icp0 icp1 cp_en preset vmid ibias_cp vctrl VDDA VSS pll_cp",
            "xlf vctrl VSS pll_lf",
            "rvco ibias_vco VDDA 60k",
            f".ic v(vctrl)={hold} v(xlf.vc1)={hold}",
        ]
        waves = simulate(setup, f"dump_{hold:.2f}", "\n".join(body), ["v(vctrl)", "v(xcp.dump)"], stop=2e-9 + 10 * period, step=20e-12)
        start, stop = 2e-9 + 6 * period, 2e-9 + 10 * period
        offset = float(np.mean(measure.resample(waves["time"], waves["v(xcp.dump)"] - waves["v(vctrl)"], start, stop, 4000)[1]))
        worst = measure.worst_abs([worst, offset])
    return worst


# Monitor sample window and slips


def monitor_deck(setup, fref):
    """The divider, receiver, detector and monitor, clocked at N times fref from a clock source."""
    vdd = setup.vdd
    ck_half = 0.5 / (N * fref)
    return [
        supplies(vdd),
        f"vck clock_src 0 pulse(0 {vdd} 0 30p 30p {ck_half - 30e-12:.6g} {2 * ck_half:.6g})",
        "rck clock_src clock 50",
        "xdrive1 clock clock_b VDDD VSS clock_driver",
        "xdrive2 clock_b ck VDDD VSS clock_driver",
        "xdiv ck q0 q1 q2 q3 fb div_clk VDDD VSS pll_div",
        "xrefbuf ref_in ref_clk VDDD VSS pll_refbuf",
        "xpfd ref_clk fb up upb dn dnb VDDD VSS pll_pfd",
        logic("mon_en", 1, vdd),
        "xmon q0 q1 q2 q3 ref_clk mon_en mon_hit w0 w1 w2 w3 VDDD VSS pll_mon",
        "cw_ref ref_clk VSS 12f",
        "cw_fb fb VSS 6f",
        "cw_q0 q0 VSS 5f", "cw_q1 q1 VSS 5f", "cw_q2 q2 VSS 5f", "cw_q3 q3 VSS 5f",
        CLOCK_DRIVER,
    ]


def monitor_phase(setup, fref, receiver):
    """Source time of the first reference edge that lands on a feedback edge, from the divider alone."""
    vdd = setup.vdd
    # the same nets as the drift run, so that the operating point leaves the divider in the same state
    quiet = monitor_deck(setup, fref) + ["vref ref_src 0 0", "rref ref_src ref_in 50"]
    waves = simulate(setup, f"monitor_phase_{fref / 1e6:.2f}", "\n".join(quiet), ["v(fb)"], stop=2.2 / fref,
                     step=STEP_PER_CYCLE / (N * fref))
    fb = measure.crossings(waves["time"], waves["v(fb)"], vdd / 2, "rise")
    return fb[first_regular_edge(fb, 1 / fref, 0.0)] - receiver


def monitor_window(setup, fref, direction, first):
    """(offset, hit) a reference cycle, while the reference drifts across the sampled count by 1/20 of an oscillator period a cycle."""
    vdd = setup.vdd
    f_ck = N * fref
    period = 1 / fref + direction / (20 * f_ck)
    cycles = 12
    step = STEP_PER_CYCLE / f_ck
    body = monitor_deck(setup, fref)

    points = ["0 0"]
    for cycle in range(cycles):
        rise = first + cycle * period
        points += [f"{rise - 100e-12:.6g} 0", f"{rise + 100e-12:.6g} {vdd}",
                   f"{rise + period / 2 - 100e-12:.6g} {vdd}", f"{rise + period / 2 + 100e-12:.6g} 0"]
    drifting = body + [f"vref ref_src 0 pwl({' '.join(points)})", "rref ref_src ref_in 50"]
    label = "late" if direction > 0 else "early"
    waves = simulate(setup, f"monitor_{label}_{fref / 1e6:.2f}", "\n".join(drifting),
                     ["v(fb)", "v(ref_clk)", "v(mon_hit)"], stop=first + cycles * period, step=step)
    t = waves["time"]
    fb = measure.crossings(t, waves["v(fb)"], vdd / 2, "rise")
    ref = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise")
    ref = ref[ref > first - 1e-9]
    offsets = -measure.pair_edges(ref, fb)

    # the held hit is read in the low phase after each rising edge, as the logic captures it
    captures = ref + 0.5 * period + 0.5e-9
    captures = captures[captures < t[-1]]
    hits = [measure.count_high(t, waves["v(mon_hit)"], [capture], vdd / 2) for capture in captures]
    return list(zip(offsets[: len(hits)], hits))


def monitor_figures(setup, fref, receiver):
    figures = {}
    first = monitor_phase(setup, fref, receiver)
    for direction, label in ((+1, "late"), (-1, "early")):
        trace = monitor_window(setup, fref, direction, first)
        # rank 3 holds a power-up word at the first capture
        trace = trace[2:]
        clean = []
        for offset, hit in trace:
            if hit:
                break
            clean.append(abs(offset))
        slips = sum(hit for _, hit in trace)
        if not clean or len(clean) == len(trace):
            raise BenchError(f"the monitor gave no clean cycle or no hit while drifting {label} at {fref / 1e6:g} MHz")
        figures[f"mon_margin_{label}_ps"] = max(clean) * 1e12
        figures[f"mon_slip_hits_{label}"] = slips
        figures[f"mon_clean_cycles_{label}"] = len(clean)
    return figures


# Loop

def choose_presets(setup, fref):
    target = N * fref
    scan = oscillator_sweep(setup, "band_scan", [(code, VMID) for code in range(16)])
    at_mid = {code: frequency for code, _, frequency, *_ in scan}
    code = min(at_mid, key=lambda one: abs(at_mid[one] - target))
    curve = oscillator_sweep(setup, "band_curve", [(code, volts) for volts in LEVELS[::2]])
    points = [(volts, frequency) for _, volts, frequency, *_ in curve]
    try:
        vctrl = measure.vctrl_for(points, target)
    except measure.MeasureError as error:
        raise BenchError(f"band {code} chosen at {VMID} V does not reach {target / 1e6:g} MHz in the window: {error}") from None
    slopes = np.diff([f for _, f in points]) / np.diff([v for v, _ in points])
    index = min(range(len(points) - 1), key=lambda one: abs(points[one][0] - vctrl))
    gain = float(slopes[index])
    return code, vctrl, gain


# The dry runs only time the feedback edges, so the monitor, which takes most of the device
# evaluation, is replaced there by its input loads.
MONITOR_LOADS = """.subckt pll_mon q0 q1 q2 q3 ref_clk mon_en mon_hit mon_word0 mon_word1 mon_word2 mon_word3 VDDD VSS
cq0 q0 VSS 2f
cq1 q1 VSS 2f
cq2 q2 VSS 2f
cq3 q3 VSS 2f
cref ref_clk VSS 8f
rhit mon_hit VSS 1meg
rword0 mon_word0 VSS 1meg
rword1 mon_word1 VSS 1meg
rword2 mon_word2 VSS 1meg
rword3 mon_word3 VSS 1meg
.ends"""


def pump_code(target):
    """Pump step from the output frequency, so that current times oscillator gain stays about constant."""
    return min(3, max(0, int(round((1.0e9 - target) / 500e6 * 3))))


def reference_wave(vdd, period, early, start, stop):
    """The reference source: a short pulse at each time in early, then the train from start."""
    edge, points = 200e-12, ["0 0"]
    for time_ in early:
        points += [f"{time_:.9g} 0", f"{time_ + edge:.9g} {vdd}", f"{time_ + 0.6e-9:.9g} {vdd}", f"{time_ + 0.6e-9 + edge:.9g} 0"]
    rise = start
    while rise < stop:
        points += [f"{rise:.9g} 0", f"{rise + edge:.9g} {vdd}",
                   f"{rise + period / 2:.9g} {vdd}", f"{rise + period / 2 + edge:.9g} 0"]
        rise += period
    return f"vref ref_src 0 pwl({' '.join(points)})"


def loop_deck(setup, fref, code, vctrl, icp, reference, pump_on, mon_off, stop):
    vdd, period = setup.vdd, 1 / fref
    mon = f"vmon_en mon_en_src 0 pwl(0 {vdd} {mon_off:.9g} {vdd} {mon_off + 100e-12:.9g} 0)"
    lines = [
        supplies(vdd),
        reference,
        "rref ref_src ref_in 50",
        *(logic(f"band{bit}", code >> bit & 1, vdd) for bit in range(4)),
        logic("icp0", icp & 1, vdd),
        logic("icp1", icp >> 1 & 1, vdd),
        f"vcp_en cp_en_src 0 pwl(0 0 {pump_on:.9g} 0 {pump_on + 100e-12:.9g} {vdd})",
        "rcp_en cp_en_src cp_en 100",
        logic("preset", 0, vdd),
        logic("bias_en", 1, vdd),
        ring_enable(vdd),
        mon,
        "rmon_en mon_en_src mon_en 100",
        "xcore ref_in clk_out band0 band1 band2 band3 icp0 icp1 cp_en preset vco_en bias_en mon_en",
        "+ ref_clk div_clk mon_hit mon_word0 mon_word1 mon_word2 mon_word3 VDDA VDDD VSS pll_core",
        SAMPLER_LOAD,
        "cw_div_clk div_clk VSS 10f",
        "cw_mon_hit mon_hit VSS 5f",
        f".ic v(xcore.vctrl)={vctrl:.6g} v(xcore.xlf.vc1)={vctrl:.6g} v(xcore.up)=0 v(xcore.dn)=0",
    ]
    signals = ["v(ref_clk)", "v(xcore.fb)", "v(clk_out)", "v(mon_hit)", "v(xcore.vctrl)",
               "v(VDDA)", "v(VDDD)", "i(vsupa)", "i(vsupd)"]
    return "\n".join(lines), signals


def run_loop(setup, fref):
    target, period = N * fref, 1 / fref
    code, vctrl, gain = choose_presets(setup, fref)
    icp = pump_code(target)
    figures = {"loop_band": code, "loop_icp_code": icp, "kvco_mhz_per_v": gain / 1e6}

    # Dry runs without the reference, pump off. The ring's enable edge kicks vctrl up by about
    # 17 mV through the V-to-I device's gate, which spreads over the filter with R1 C2 (about
    # 40 ns) and leaves C1 about 1 mV up. The first dry run reads the whole deck's frequency after
    # that has spread and corrects the preset by the band's gain: C1 gives up an error only
    # through the loop's slow pole, and the first loop run, with a few millivolts there, ended
    # 145 ps off. The second finds the feedback edges; the loop run keeps the pump off until
    # just before the reference train, so it repeats them.
    whole = N / target
    settled = RING_START + WARMUP_NS * 1e-9
    step = STEP_PER_CYCLE / target
    spread = RING_START + 150e-9
    body, signals = loop_deck(setup, fref, code, vctrl, icp, "vref ref_src 0 0", 1e-3, 1e-3, 0)
    waves = simulate(setup, "loop_dry_frequency", body, ["v(xcore.fb)"], stop=spread + 3.5 * whole + 1e-9, step=step,
                     core=True, ahead=MONITOR_LOADS)
    found = N * measure.frequency(waves["time"], waves["v(xcore.fb)"], setup.vdd / 2, spread, spread + 3.5 * whole)
    figures["preset_error_mhz"] = (found - target) / 1e6
    vctrl += (target - found) / gain
    body, signals = loop_deck(setup, fref, code, vctrl, icp, "vref ref_src 0 0", 1e-3, 1e-3, 0)
    waves = simulate(setup, "loop_dry", body, ["v(xcore.fb)"], stop=settled + 3.5 * whole + 5e-9, step=step,
                     core=True, ahead=MONITOR_LOADS)
    fb = measure.crossings(waves["time"], waves["v(xcore.fb)"], setup.vdd / 2, "rise")
    first = first_regular_edge(fb, whole, settled)
    figures["preset_vctrl_v"] = vctrl
    receiver = reference_delay(setup)

    # The feedback edges before the train leave the detector's DN set. A short reference pulse
    # after the last of them returns the detector to idle, so the train's first edge, a sixteenth
    # of a period ahead of the next feedback edge, is read as early.
    ref_edge = fb[first] - period / N
    # The phase step leaves a tail of about a quarter of the step through the loop's slow pole
    # (0.9 us at tt, 62.5 MHz); 0.8 us brings it under 130 ps by the last 32 cycles there.
    settle = max(0.8e-6, 24 * period)
    window = 64 * period
    mon_off = ref_edge + settle + window
    # The gated window is whole reference cycles, one cycle after mon_en falls; the pump and
    # receiver draw once a reference cycle, so four cycles give the same mean as more.
    gated = 4 * period
    stop = mon_off + period + gated
    early = [fb[first - 1] + 0.3e-9 - receiver]
    reference = reference_wave(setup.vdd, period, early, ref_edge - receiver, stop)
    body, signals = loop_deck(setup, fref, code, vctrl, icp, reference, ref_edge - 1e-9, mon_off, stop)
    waves = simulate(setup, "loop", body, signals, stop=stop + 1e-9, step=step, core=True)
    figures["loop_cpu_s"] = setup.cpu_s["loop"]
    t, vdd = waves["time"], setup.vdd

    ref = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise")
    fb = measure.crossings(t, waves["v(xcore.fb)"], vdd / 2, "rise")
    last = ref[(ref > mon_off - 32 * period - 0.25 * period) & (ref < mon_off - 0.25 * period)]
    if len(last) < 30:
        raise BenchError(f"only {len(last)} reference edges in the lock window")
    errors = measure.pair_edges(last, fb)
    figures["lock_window_ps"] = measure.worst_abs(errors) * 1e12
    figures["phase_error_mean_ps"] = float(np.mean(errors)) * 1e12

    # the first edge of the train, after the short pulse that returns the detector to idle
    train = ref[ref > ref_edge - 0.5 * period]
    figures["start_phase_error_ps"] = measure.pair_edges(train[:1], fb)[0] * 1e12

    falls = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "fall")
    captures = [fall + 0.5e-9 for fall in falls if mon_off - window <= fall < mon_off]
    if len(captures) < 60:
        raise BenchError(f"only {len(captures)} monitor captures in the window")
    figures["mon_hits"] = measure.count_high(t, waves["v(mon_hit)"], captures, vdd / 2)

    on = (mon_off - 32 * period, mon_off)
    off = (stop - gated, stop)
    power_on = supply_power(waves, *on)
    power_off = supply_power(waves, *off)
    figures["power_mw"] = power_on * 1e3
    figures["mon_power_mw"] = (power_on - power_off) * 1e3
    figures["spur_dbc"] = measure.spur_dbc(t, waves["v(clk_out)"], fref, target, *on)
    figures["vctrl_final_v"] = float(np.interp(mon_off, t, waves["v(xcore.vctrl)"]))
    return figures


def first_regular_edge(fb, whole, settled):
    """Index of the first feedback edge after the oscillator has settled that sits a whole count after the one before."""
    for index in range(1, len(fb)):
        if fb[index - 1] > settled and abs(fb[index] - fb[index - 1] - whole) < 0.05 * whole:
            return index
    raise BenchError(f"{len(fb)} feedback edges, none a whole count after the one before once settled: the ring or divider did not run")


def supply_power(waves, start, stop):
    t = waves["time"]
    analog = measure.mean_power(t, waves["v(vdda)"], -waves["i(vsupa)"], start, stop)
    digital = measure.mean_power(t, waves["v(vddd)"], -waves["i(vsupd)"], start, stop)
    return analog + digital


def reference_delay(setup):
    """Delay from the reference source's start to ref_clk at mid-supply, the receiver on its own supply."""
    vdd = setup.vdd
    body = [
        f"vsup sup 0 {vdd}",
        "vss VSS 0 0",
        f"vref ref_src 0 pulse(0 {vdd} 1n 200p 200p 8n 16n)",
        "rref ref_src ref_in 50",
        "xrefbuf ref_in ref_clk sup VSS pll_refbuf",
        "cw_ref ref_clk VSS 12f",
        "xpfd ref_clk fb_dummy u ub d db sup VSS pll_pfd",
        "vfb fb_dummy 0 0",
    ]
    waves = simulate(setup, "refbuf", "\n".join(body), ["v(ref_in)", "v(ref_clk)"], stop=20e-9, step=5e-12)
    out = measure.crossings(waves["time"], waves["v(ref_clk)"], vdd / 2, "rise")
    if len(out) < 1:
        raise BenchError("the reference receiver gave no edge")
    return float(out[0]) - 1e-9


# Blocks

def run_blocks(setup):
    curves, sweep = tuning_curves(setup)
    inside = {code: [(volts, frequency) for volts, frequency in curve if WINDOW[0] <= volts <= WINDOW[1]] for code, curve in curves.items()}
    f_min, f_max = measure.band_edges(inside)
    figures = {
        "f_low_mhz": measure.worst_min(f_min) / 1e6,
        "f_high_mhz": measure.worst_max(f_max) / 1e6,
        "overlap_min_pct": measure.band_overlap(f_min, f_max),
    }
    top = [entry for entry in sweep if entry[0] == 0 and entry[1] == setup.vdd][0]
    floor = [entry for entry in sweep if entry[0] == 15 and entry[1] == 0.0][0]
    figures["vco_top_mhz"] = top[2] / 1e6
    figures["vco_floor_mhz"] = floor[2] / 1e6
    figures["div_ratio_at_top"] = divider_ratio(top[3], top[4], top[5], setup.vdd)
    figures["div_fmax_mhz"] = divider_fmax(setup) / 1e6
    figures["div_headroom_pct"] = 100 * (figures["div_fmax_mhz"] / figures["vco_top_mhz"] - 1)
    figures["cp_dump_mv"] = dump_offset(setup) * 1e3
    receiver = reference_delay(setup)
    for fref in (62.5e6, 31.25e6):
        for name, value in monitor_figures(setup, fref, receiver).items():
            figures[f"{name}_{int(fref / 1e6)}"] = value
    for code in (0, 15):
        span = 100 * (f_max[code] / f_min[code] - 1)
        figures[f"band{code}_span_pct"] = span
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["blocks", "loop"])
    parser.add_argument("--behavioural", default="", help="cells to replace by their behavioural stand-ins (closure path only)")
    args = parser.parse_args()
    try:
        setup = Setup([name for name in args.behavioural.split(",") if name])
        if args.behavioural:
            print(f"note: behavioural stand-ins for {args.behavioural}; these figures are not the transistors'")
        if args.bench == "blocks":
            figures = run_blocks(setup)
        else:
            fref = float(_environment("SIGNOFF_FREF"))
            figures = run_loop(setup, fref)
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

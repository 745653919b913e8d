"""Bench loop: a settling run on a fitted phase integrator, then a short run on transistors started in lock."""

import itertools
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
import model_params
import model_runs
import pump
from common import (CORE, LEVELS, N, RING_START, ROOT, SAMPLER_LOAD, STEP_PER_CYCLE, VMID, WARMUP_NS, WINDOW,
                    ERRORS, BenchError, Setup, first_regular_edge, logic, reference_delay, ring_enable, simulate,
                    supplies)
from oscillator import CK_INPUT, PLATE_SETTLE_NS, VCTRL_EDGE, bits_off, oscillator_sweep, plain_oscillator

INTEGRATOR = ROOT / "spice" / "behavioural" / "phase_integrator.spice"
SEQUENCER = ROOT / "rtl" / "pll_seq.sv"

# ring runs of the fit
SCAN_SETTLE_NS = 6.0
SCAN_COUNT_NS = 15.0
GAIN_STEP = 0.2
DRIFT_S = 2.0e-6
# No step over 61 ps, since at ff ngspice cuts longer steps and the windows scatter
# (3700 ppm at 1 GHz with 95 ps steps), and a whole number of steps and a half to a cycle, so that
# the edges do not beat against the steps
DRIFT_STEP_MAX = 61e-12
# the band change itself moves the ring for a few nanoseconds, hence the close early points
DRIFT_TIMES_NS = [0, 2, 5, 10, 15, 20, 30, 40, 60, 80, 100, 130, 160, 200, 250, 300, 400, 600, 800, 1000, 1300,
                  1600, 2000]
CURVE_OFFSETS = [-0.2, -0.1, -0.05, 0.0, 0.05, 0.1, 0.2]
# a run whose operating point moved C1 from its .ic by more than this is refused
START_TOLERANCE = 2e-3
# Floor filter inside pll_vco: the gate of the floor mirror MNM (nmf) sits behind 7.4 Mohm from its
# diode (nmin) and holds its charge for about 45 us, so every run after the fit starts it where the
# fit left it. MNM (L 8 um) runs at a gm/Id near 4 per V, so 100 uV moves the floor current by
# about 0.04 %, under the 0.05 % allowed for the bypass's step on the ring.
FLOOR_NODES = ("nmf", "nmin")
FLOOR_TOLERANCE = 100e-6
# The ring's enable kicks vctrl through the V-to-I's gate, and the kick spreads over R1 and C2 for
# about 100 ns, so the dry run reads the frequency after this (as the whole loop's dry run does)
DRY_SPREAD = 150e-9
# code before the band change: the bits that change were on before, or off before
PLATE_STATES = {"bits_on_before": 15, "bits_off_before": 0}

# settling run
# At 100 steps a reference period the integrator's feedback edge fell on two or three time points
# and its phase error moved by up to 50 ps from cycle to cycle
SETTLE_STEPS = 200
SETTLE_ORIGIN = 10e-9
WINDOW_CYCLES = 32

# Transistor run: ten cycles with the monitor running, the reference stepped early at cycle 4 and
# late at cycle 7, then one whole cycle with mon_en low, a cycle after it falls. vctrl is read a
# quarter period before each edge, and each step's slopes take three cycles either side. With
# SIGNOFF_MONITOR at 0 the same run keeps mon_en low from start to end.
MONITORED = 10
STEPS = [(4, 1), (7, -1)]
SLOPE_SPAN = 3
STEP_OF_PERIOD = 1 / 8
GATED = (11, 12)
# Trap at 30 steps a cycle reads the ring about 0.3 % slow and moves each edge by a few picoseconds
# with its place on the grid, about 100 ppm from one reference period to the next at tt, which the
# model's start and the comparison both see. At 60 steps the scatter is about 20 ppm.
TRANSISTOR_STEP_PER_CYCLE = 1 / 60


def settle_time(fref):
    """Settling run length: 3 us at 62.5 MHz and 4 us at 31.25 MHz, where the reference samples half as often."""
    return 3e-6 + (62.5e6 / fref - 1) * 1e-6


def pump_table(text):
    """Pump step of each band code, from the logic's table (the function pump_step of its sequencer)."""
    body = re.search(r"function\s+automatic\s+logic\s*\[1:0\]\s*pump_step\b(.*?)\bendfunction", text, re.S)
    if not body:
        raise BenchError("no pump_step table in the logic's sequencer")
    table, default = {}, None
    for item in re.finditer(r"([^;:]*?)\s*:\s*return\s+2'd([0-3])\s*;", body[1]):
        codes, step = item[1], int(item[2])
        if codes.strip() == "default":
            default = step
            continue
        for code in re.findall(r"4'd(\d+)", codes):
            if int(code) > 15 or int(code) in table:
                raise BenchError(f"band code {code} is out of range or repeated in the logic's pump table")
            table[int(code)] = step
    for code in range(16):
        if code not in table:
            if default is None:
                raise BenchError(f"the logic's pump table gives band code {code} no step")
            table[code] = default
    return table


def pump_code(code):
    """The pump step that the logic picks for a band."""
    return pump_table(SEQUENCER.read_text())[code]


def monitor_setting(value, default=None):
    """SIGNOFF_MONITOR as True for the monitor running (1) and False for it gated (0), default where unset."""
    if value == "" and default is not None:
        return default
    if value not in ("0", "1", "0.0", "1.0"):
        raise BenchError(f"SIGNOFF_MONITOR is {value!r}, not 0 (gated) or 1 (running)")
    return value.startswith("1")


def figure(name, value, run):
    """Print one row's figure with the run that gave it."""
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g} ({run})", flush=True)


# Ring runs

def plates(setup):
    """(plate, ring node) of every MIM inside pll_vco, the plate being the node that only one MIM touches."""
    text = setup.netlist.read_text().replace("\n+", " ")
    body = re.search(r"(?ims)^\.subckt\s+pll_vco\b(.*?)$(.*?)^\.ends\b", text)
    if not body:
        raise BenchError(f"no pll_vco in {setup.netlist}")
    ports = {port.lower() for port in body[1].split()}
    pairs = []
    for line in body[2].split("\n"):
        if re.search(r"\bsky130_fd_pr__cap_mim_m3_1\b", line) and not line.startswith("*"):
            pair = [node.lower() for node in line.split()[1:3]]
            if not ports & set(pair):
                pairs.append(pair)
    seen = {}
    for pair in pairs:
        for node in pair:
            seen[node] = seen.get(node, 0) + 1
    found = [(b, a) if seen[a] > 1 else (a, b) for a, b in pairs]
    if not found or any(seen[plate] != 1 for plate, _ in found):
        raise BenchError("the band bank's MIM plates are not found in pll_vco")
    return found


def ring_deck(setup, schedule, pump_on=None):
    """Bias and oscillator on the core's supplies, ck loaded by its gates, vctrl and the band set by (time, code, vctrl).
    cp_en stays low with pump_on None, as through the band search, is high from the start with 0, and rises at pump_on
    otherwise."""
    vdd, edge = setup.vdd, 50e-12
    vctrl = [f"0 {schedule[0][2]:.6g}"]
    bits = {bit: [f"0 {vdd * (schedule[0][1] >> bit & 1):.4g}"] for bit in range(4)}
    for (_, before_code, before), (time_, code, volts) in zip(schedule, schedule[1:]):
        vctrl += [f"{time_:.9g} {before:.6g}", f"{time_ + VCTRL_EDGE:.9g} {volts:.6g}"]
        for bit in range(4):
            bits[bit] += [f"{time_:.9g} {vdd * (before_code >> bit & 1):.4g}",
                          f"{time_ + edge:.9g} {vdd * (code >> bit & 1):.4g}"]
    return "\n".join([
        supplies(vdd),
        "xdecap_a VDDA VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=24 m=24",
        "xdecap_d VDDD VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=24 m=24",
        f"vctrl vctrl 0 pwl({' '.join(vctrl)})",
        *(f"vband{bit} band{bit}_src 0 pwl({' '.join(bits[bit])})\nrband{bit} band{bit}_src band{bit} 100"
          for bit in range(4)),
        logic("bias_en", 1, vdd),
        ring_enable(vdd),
        pump_enable(pump_on, vdd),
        "xbias bias_en ibias_cp ibias_vco vmid vlo vhi VDDA VSS pll_bias",
        "rcp ibias_cp VDDA 60k",
        "xvco vctrl band0 band1 band2 band3 vco_en cp_en ibias_vco ck VDDA VSS pll_vco",
        # The divider and buffer stand as the gates that ck drives, since the divider would triple
        # the cost of the 2 us runs. The transistor run measures what that leaves of the frequency.
        "xckin ck VDDD VSS ck_input",
        "cw_divin ck VSS 2f",
        "cw_ck ck VSS 6f",
        CK_INPUT,
    ])


def pump_enable(pump_on, vdd):
    if pump_on is None or pump_on <= 0:
        return logic("cp_en", pump_on is not None, vdd)
    return (f"vcp_en cp_en_src 0 pwl(0 0 {pump_on:.9g} 0 {pump_on + 100e-12:.9g} {vdd})\n"
            "rcp_en cp_en_src cp_en 100")


def floor_nodes(setup):
    """The floor filter's nodes (FLOOR_NODES) as pll_vco names them in the netlist that the bench runs on."""
    text = setup.netlist.read_text().replace("\n+", " ")
    body = re.search(r"(?ims)^\.subckt\s+pll_vco\b.*?^\.ends\b", text)
    if not body:
        raise BenchError(f"no pll_vco in {setup.netlist}")
    nodes = {word.lower() for line in body[0].split("\n")[1:] if not line.startswith("*")
             for word in line.split()[1:] if "=" not in word}
    missing = [node for node in FLOOR_NODES if node not in nodes]
    if missing:
        raise BenchError(f"pll_vco in {setup.netlist} has no net {' or '.join(missing)}, so the floor filter "
                         "cannot be started where the fit left it")
    return FLOOR_NODES


def floor_start(prefix, gate, diode):
    """.ic of the floor gate and .nodeset of its diode, on the instance path prefix."""
    filtered, source = (f"v({prefix}.{node})" for node in FLOOR_NODES)
    return f"{filtered}={gate:.7g}", f"{source}={diode:.7g}"


def after_enable(waves, node):
    """Mean of node over the last 20 ns of the ring's warm-up, where the curve run reads the plates."""
    stop = RING_START + WARMUP_NS * 1e-9
    _, values = measure.resample(waves["time"], waves[node], stop - 20e-9, stop, 2001)
    return float(np.mean(values))


def check_floor(waves, name, node, expected):
    """Fail a run whose floor gate, once the ring's enable kick is on it, is not where the fit left it."""
    found = after_enable(waves, node)
    if abs(found - expected) > FLOOR_TOLERANCE:
        raise BenchError(f"the {name} run held {node} at {found:.6f} V after the ring's enable, "
                         f"not at the fit's {expected:.6f} V")
    return found


def scan_points(setup, name, points, target):
    """Frequency at each (code, vctrl) of points, in one ring run that steps through them."""
    start, previous = RING_START + WARMUP_NS * 1e-9, points[0][0]
    schedule, windows = [], []
    for code, volts in points:
        schedule.append((start, code, volts))
        settle = PLATE_SETTLE_NS if bits_off(previous, code) else SCAN_SETTLE_NS
        windows.append((start + settle * 1e-9, start + (settle + SCAN_COUNT_NS) * 1e-9))
        start, previous = windows[-1][1], code
    schedule[0] = (0.0, *schedule[0][1:])
    waves = simulate(setup, name, ring_deck(setup, schedule), ["v(ck)"], stop=start + 1e-9,
                     step=STEP_PER_CYCLE / target, ahead=plain_oscillator(setup))
    return [measure.frequency(waves["time"], waves["v(ck)"], setup.vdd / 2, *window) for window in windows]


def band_scan(setup, target):
    """The fastest and slowest bands at vmid, then the bands around the one that they point to, the middle
    one also 0.2 V higher for the ring's gain as a share of its frequency."""
    fast, slow = scan_points(setup, "band_ends", [(0, VMID), (15, VMID)], target)
    # the ring's period grows about linearly with the code, as the bank's capacitance does
    middle = int(np.clip(round(15 * (1 / target - 1 / fast) / (1 / slow - 1 / fast)), 1, 14))
    near = [code for code in (middle - 1, middle, middle + 1) if 0 < code < 15]
    # A bit that turns off waits for its plate to reach the hold level, so the order with the
    # fewest such changes is taken.
    order = min(itertools.permutations(near),
                key=lambda codes: sum(bits_off(a, b) != 0 for a, b in zip(codes, codes[1:])))
    points = [(code, VMID) for code in order]
    points.insert(order.index(middle) + 1, (middle, VMID + GAIN_STEP))
    found = scan_points(setup, "band_near", points, target)
    at_mid = {0: fast, 15: slow}
    at_mid.update((code, frequency) for (code, volts), frequency in zip(points, found) if volts == VMID)
    raised = found[order.index(middle) + 1]
    return at_mid, (raised / at_mid[middle] - 1) / GAIN_STEP


def divider_delay(setup, target):
    """Delay from the oscillator's rising edge to the feedback edge, and the feedback edge's 10 to 90 % time."""
    vdd, whole = setup.vdd, N / target
    body = model_params.divider_deck(vdd, target)
    stop = 8 / target + 3.2 * whole
    waves = simulate(setup, "divider_delay", body, ["v(ck)", "v(fb)"], stop=stop, step=STEP_PER_CYCLE / target)
    t = waves["time"]
    ck = measure.crossings(t, waves["v(ck)"], vdd / 2, "rise")
    fb = measure.crossings(t, waves["v(fb)"], vdd / 2, "rise")
    fb = fb[first_regular_edge(fb, whole, 8 / target) - 1:]
    late = t > fb[0] - 0.5 / target
    return float(np.median(measure.lag_after(ck, fb))), measure.edge_time(t[late], waves["v(fb)"][late], 0.0, vdd)


def held_plates(waves, pairs, start, stop):
    """Each plate as its ring node's operating point plus the mean difference that it held from start to
    stop, so that a run started there keeps the plate's charge."""
    held = {}
    for plate, ring in pairs:
        _, difference = measure.resample(waves["time"], waves[f"v(xvco.{plate})"] - waves[f"v(xvco.{ring})"],
                                         start, stop, 2001)
        held[plate] = float(waves[f"v(xvco.{ring})"][0] + np.mean(difference))
    return held


def drift_step(target):
    steps = math.ceil(1 / (target * DRIFT_STEP_MAX) - 0.5) + 0.5
    return 1 / (steps * target)


def drift_run(setup, target, code, before, vctrl, pairs, label, ahead=""):
    """The chosen band for 2 us after its change from code before: the drift's time advance and the plates it leaves."""
    change = RING_START + WARMUP_NS * 1e-9
    stop = change + DRIFT_S
    schedule = [(0.0, before, vctrl), (change, code, vctrl)]
    # Fixed coarse steps, since only the drift's shape is read here. They read the ring up to about
    # 1 % off, which the advance, taken against the run's own final frequency, does not see, and
    # the curve comes from a fine run of its own.
    # cp_en rises with the band change. The sequencer sets both from the same state change when the
    # search ends without a recount, and the settling run's pump runs from the change, so the
    # advance that it replays holds the bypass's opening.
    body = ring_deck(setup, schedule, pump_on=change) + "\n.option trtol=1000"
    nodes = sorted({node for pair in pairs for node in pair} | {"r1"} | set(floor_nodes(setup)))
    # a few cycles past the tail, so that the tail's last edges are in the run
    waves = simulate(setup, f"drift_{label}", body, [f"v(xvco.{node})" for node in nodes], stop=stop + 4 / target,
                     step=drift_step(target), ahead=ahead)
    t, vdd = waves["time"], setup.vdd

    # ck's edges fall between these steps, so the edges are read on a ring node
    ring = waves["v(xvco.r1)"]
    edges = measure.crossings(t, ring, vdd / 2, "rise")
    tail = (stop - 0.2e-6, stop)
    final, advance = measure.time_advance(edges, change, tail, np.array(DRIFT_TIMES_NS) * 1e-9)
    before_tail = measure.frequency(t, ring, vdd / 2, tail[0] - 0.2e-6, tail[0])
    gate, diode = (f"v(xvco.{node})" for node in FLOOR_NODES)
    _, held = measure.resample(t, waves[gate], stop - 20e-9, stop, 2001)
    _, source = measure.resample(t, waves[diode], stop - 20e-9, stop, 2001)
    return {
        "coarse": final,
        "advance": advance,
        "rate_ppm_per_us": (final / before_tail - 1) * 1e6 / 0.2,
        "coarse_plates": held_plates(waves, pairs, stop - 20e-9, stop),
        "floor_end": float(np.mean(held)),
        "floor_input_end": float(np.mean(source)),
        "floor_kick": after_enable(waves, gate) - float(waves[gate][0]),
    }


def curve_run(setup, target, code, vctrl, pairs, state, label):
    """The chosen band around vctrl, started with the plates where the drift run left them."""
    start = RING_START + WARMUP_NS * 1e-9
    held_from = start - 20e-9
    schedule, windows = [(0.0, code, vctrl)], []
    for offset in CURVE_OFFSETS:
        schedule.append((start, code, vctrl + offset))
        windows.append((vctrl + offset, start + SCAN_SETTLE_NS * 1e-9, start + (SCAN_SETTLE_NS + SCAN_COUNT_NS) * 1e-9))
        start = windows[-1][2]
    plates = " ".join(f"v(xvco.{plate})={volts:.6g}" for plate, volts in state["coarse_plates"].items())

    # The ring's enable lifts nmf by tens of millivolts through MNM's gate, so the .ic is the drift
    # run's end less the kick that the drift run saw. cp_en is high from the start.
    gate = state["floor_end"] - state["floor_kick"]
    floor_ic, floor_guess = floor_start("xvco", gate, state["floor_input_end"])
    body = ring_deck(setup, schedule, pump_on=0) + f"\n.ic {plates} {floor_ic}\n.nodeset {floor_guess}"
    nodes = sorted({node for pair in pairs for node in pair} | set(floor_nodes(setup)))
    name = f"curve_{label}"
    waves = simulate(setup, name, body, ["v(ck)"] + [f"v(xvco.{node})" for node in nodes],
                     stop=start + 1e-9, step=STEP_PER_CYCLE / target, ahead=plain_oscillator(setup))
    filtered, source = (f"v(xvco.{node})" for node in FLOOR_NODES)
    check_start(waves, name, filtered, gate, FLOOR_TOLERANCE)
    t, vdd = waves["time"], setup.vdd
    state["curve"] = [(volts, measure.frequency(t, waves["v(ck)"], vdd / 2, start_, stop_))
                      for volts, start_, stop_ in windows]
    # The coarse steps leave the plates 2 to 8 mV from where this ring holds them after its
    # warm-up, so the transistor run starts from the plates read here.
    state["plates"] = held_plates(waves, pairs, held_from, held_from + 20e-9)
    state["plate_move_mv"] = max(abs(state["plates"][plate] - volts)
                                 for plate, volts in state["coarse_plates"].items()) * 1e3
    state["floor"] = after_enable(waves, filtered)
    state["floor_input"] = after_enable(waves, source)
    state["curve_kick"] = state["floor"] - gate
    state["coarse_error_ppm"] = (state["coarse"] / dict(state["curve"])[vctrl] - 1) * 1e6


def fit_oscillator(setup, fref):
    target = N * fref
    at_mid, share = band_scan(setup, target)
    code = measure.nearest_band(at_mid, target)
    guess = VMID + (target / at_mid[code] - 1) / share
    if not WINDOW[0] <= guess <= WINDOW[1]:
        raise BenchError(f"band {code} runs {at_mid[code] / 1e6:.1f} MHz at {VMID} V and would need about "
                         f"{guess:.2f} V for {target / 1e6:g} MHz, outside the control window")
    delay, edge = divider_delay(setup, target)
    pairs = plates(setup)
    ahead = plain_oscillator(setup)
    states = {}
    for label, before in PLATE_STATES.items():
        state = drift_run(setup, target, code, before, guess, pairs, label, ahead)
        curve_run(setup, target, code, guess, pairs, state, label)
        try:
            state["lock_vctrl"] = measure.vctrl_for(state["curve"], target)
        except measure.MeasureError as error:
            raise BenchError(f"band {code} after the change from {before}: {error}") from None
        if not WINDOW[0] <= state["lock_vctrl"] <= WINDOW[1]:
            raise BenchError(f"band {code} locks at {state['lock_vctrl']:.3f} V, outside the control window")
        states[label] = state
    return {"code": code, "share": share, "guess": guess, "delay": delay, "edge": edge, "states": states}


# Settling run

def integrator_parameters(fit, state, fref):
    text = INTEGRATOR.read_text()
    curve_size = len(set(re.findall(r"\bfit_v(\d+)\b", text)))
    drift_size = len(set(re.findall(r"\bfit_t(\d+)\b", text)))
    if curve_size != len(CURVE_OFFSETS) or drift_size != len(DRIFT_TIMES_NS):
        raise BenchError(f"{INTEGRATOR.name} holds {curve_size} curve and {drift_size} drift points, "
                         f"the bench gives {len(CURVE_OFFSETS)} and {len(DRIFT_TIMES_NS)}")
    values = {"fit_nominal": N * fref, "fit_fref": fref, "fit_delay": fit["delay"],
              "fit_sharp": 2 * math.atanh(0.8) / (2 * math.pi * fref * fit["edge"]),
              "fit_origin": SETTLE_ORIGIN - fit["delay"]}
    for index, (volts, frequency) in enumerate(sorted(state["curve"])):
        values[f"fit_v{index}"], values[f"fit_f{index}"] = volts, frequency
    for index, (time_, advance) in enumerate(zip(DRIFT_TIMES_NS, state["advance"])):
        values[f"fit_t{index}"], values[f"fit_a{index}"] = time_ * 1e-9, advance
    return "\n".join(f".param {name}={value:.12g}" for name, value in values.items())


def reference_train(vdd, edges, receiver, pulses=()):
    """The reference source: a short pulse at each of pulses, then a rising edge at each of edges, as seen at ref_clk."""
    edge, points = 200e-12, ["0 0"]
    for time_ in pulses:
        start = time_ - receiver
        points += [f"{start:.9g} 0", f"{start + edge:.9g} {vdd}", f"{start + 0.6e-9:.9g} {vdd}",
                   f"{start + 0.6e-9 + edge:.9g} 0"]
    for rise, following in zip(edges, edges[1:]):
        start, high = rise - receiver, (following - rise) / 2
        points += [f"{start:.9g} 0", f"{start + edge:.9g} {vdd}", f"{start + high:.9g} {vdd}",
                   f"{start + high + edge:.9g} 0"]
    return f"vref ref_src 0 pwl({' '.join(points)})"


def core_deck(setup, code, icp, reference, vctrl, vc1, pump_on, monitor, ring=True, extra_ic="", extra_nodeset=""):
    """The analog top. cp_en rises at pump_on, 0 for always on, and mon_en is high from monitor[0] to monitor[1]."""
    vdd = setup.vdd
    pump = (f"vcp_en cp_en_src 0 pwl(0 0 {pump_on:.9g} 0 {pump_on + 100e-12:.9g} {vdd})\nrcp_en cp_en_src cp_en 100"
            if pump_on > 0 else logic("cp_en", 1, vdd))
    rise, fall = monitor
    levels = [(0.0, vdd if rise <= 0 else 0)]
    if rise > 0:
        levels += [(rise, 0), (rise + 100e-12, vdd)]
    levels += [(fall, vdd), (fall + 100e-12, 0)]
    monitor = (f"vmon_en mon_en_src 0 pwl({' '.join(f'{time_:.9g} {level:.4g}' for time_, level in levels)})\n"
               "rmon_en mon_en_src mon_en 100" if fall > 0 else logic("mon_en", 0, vdd))
    return "\n".join([
        supplies(vdd),
        reference,
        "rref ref_src ref_in 50",
        *(logic(f"band{bit}", code >> bit & 1, vdd) for bit in range(4)),
        logic("icp0", icp & 1, vdd),
        logic("icp1", icp >> 1 & 1, vdd),
        pump,
        logic("preset", 0, vdd),
        logic("preset_lo", 0, vdd),
        logic("preset_hi", 0, vdd),
        logic("bias_en", 1, vdd),
        ring_enable(vdd) if ring else logic("vco_en", 1, vdd),
        monitor,
        "xcore ref_in clk_out band0 band1 band2 band3 icp0 icp1 cp_en preset preset_lo preset_hi vco_en bias_en mon_en",
        "+ ref_clk div_clk mon_hit mon_word0 mon_word1 mon_word2 mon_word3 VDDA VDDD VSS pll_core",
        SAMPLER_LOAD,
        "cw_div_clk div_clk VSS 10f",
        "cw_mon_hit mon_hit VSS 5f",
        f".ic v(xcore.vctrl)={vctrl:.6g} v(xcore.xlf.vc1)={vc1:.6g} v(xcore.up)=0 v(xcore.dn)=0 {extra_ic}",
        # The bias cell's bandgap also balances at zero current. At ss and 40 MHz the operating point
        # failed its gmin and source stepping without a first guess for the taps, and ngspice's
        # transient start then left vctrl at 0.56 V against its .ic.
        f".nodeset v(xcore.vlo)={WINDOW[0]} v(xcore.vmid)={VMID} v(xcore.vhi)={WINDOW[1]} {extra_nodeset}".rstrip(),
    ])


def check_start(waves, name, node, expected, tolerance=START_TOLERANCE):
    """Fail a run whose operating point did not hold a node at its .ic value."""
    start = float(waves[node][0])
    if abs(start - expected) > tolerance:
        raise BenchError(f"the {name} run started with {node} at {start:.6f} V, not at its initial {expected:.6f} V")


def settling_run(setup, fref, fit, label, receiver):
    state = fit["states"][label]
    period, vdd = 1 / fref, setup.vdd
    # the first feedback edge comes early by the drift's advance at that time
    first = SETTLE_ORIGIN - np.interp(SETTLE_ORIGIN, np.array(DRIFT_TIMES_NS) * 1e-9, state["advance"]) - period / N
    stop = first + settle_time(fref)
    edges = list(first + period * np.arange(int((stop - first) / period) + 2))
    reference = reference_train(vdd, edges, receiver)
    body = core_deck(setup, fit["code"], pump_code(fit["code"]), reference, state["lock_vctrl"], state["lock_vctrl"],
                     0, (0, 0), ring=False, extra_ic="v(xcore.xvco.advance)=0")
    ahead = MONITOR_LOADS + f'\n.include "{INTEGRATOR}"\n' + integrator_parameters(fit, state, fref)
    name = f"settling_{label}"
    waves = simulate(setup, name, body, ["v(ref_clk)", "v(xcore.fb)", "v(xcore.vctrl)", "v(xcore.xlf.vc1)"],
                     stop=stop, step=period / SETTLE_STEPS, core=True, ahead=ahead)
    check_start(waves, name, "v(xcore.xlf.vc1)", state["lock_vctrl"])
    t = waves["time"]

    ref = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise")
    fb = measure.crossings(t, waves["v(xcore.fb)"], vdd / 2, "rise")
    train = ref[(ref > first - period / 4) & (ref < stop - period / 4)]
    if len(train) < (stop - first) * fref - 2:
        raise BenchError(f"{name}: only {len(train)} reference edges in {settle_time(fref) * 1e6:g} us")
    errors = measure.pair_edges(train, fb)
    low, high = min(v for v, _ in state["curve"]), max(v for v, _ in state["curve"])
    inside = t > train[0]
    swing = (float(waves["v(xcore.vctrl)"][inside].min()), float(waves["v(xcore.vctrl)"][inside].max()))
    if swing[0] < low or swing[1] > high:
        raise BenchError(f"{name}: vctrl moved over {swing[0]:.3f} to {swing[1]:.3f} V, past the fitted curve "
                         f"({low:.3f} to {high:.3f} V)")
    sample = train[-1] - period / 4
    last = errors[-WINDOW_CYCLES:]
    return {
        "train": train,
        "errors": errors,
        "window_ps": measure.worst_abs(last) * 1e12,
        "static_ps": float(np.mean(last)) * 1e12,
        "trend_ps": float(np.mean(last[16:]) - np.mean(last[:16])) * 1e12,
        "start_ps": float(errors[0]) * 1e12,
        "vctrl": float(np.interp(sample, t, waves["v(xcore.vctrl)"])),
        "vc1": float(np.interp(sample, t, waves["v(xcore.xlf.vc1)"])),
        "cpu_s": setup.cpu_s[name],
    }


def save_phase_errors(setup, runs):
    lines = ["state,cycle,t_ref_s,phase_error_s"]
    for label, run in runs.items():
        lines += [f"{label},{cycle},{time_:.12g},{error:.6g}" for cycle, (time_, error)
                  in enumerate(zip(run["train"], run["errors"]))]
    (setup.folder / "settling_phase_error.csv").write_text("\n".join(lines) + "\n")


# Transistor run

# The settling and dry runs only time the feedback edges with the monitor gated, so the monitor,
# which takes most of the device evaluation, is replaced there by its input loads.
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


def supply_power(waves, start, stop):
    t = waves["time"]
    analog = measure.mean_power(t, waves["v(vdda)"], -waves["i(vsupa)"], start, stop)
    digital = measure.mean_power(t, waves["v(vddd)"], -waves["i(vsupd)"], start, stop)
    return analog + digital


def filter_share(setup):
    """C2 / (C1 + C2) of the loop filter, from the MIM areas in pll_lf."""
    text = setup.netlist.read_text().replace("\n+", " ")
    body = re.search(r"(?ims)^\.subckt\s+pll_lf\b.*?^\.ends\b", text)
    if not body:
        raise BenchError(f"no pll_lf in {setup.netlist}")
    areas = {}
    for line in body[0].split("\n"):
        if re.search(r"\bsky130_fd_pr__cap_mim_m3_1\b", line) and not line.startswith("*"):
            size = dict((key.lower(), float(value)) for key, value in re.findall(r"\b(W|L|MF)=([0-9.eE+-]+)", line, re.I))
            node = "vctrl" if "vctrl" in [word.lower() for word in line.split()[1:3]] else "c1"
            areas[node] = areas.get(node, 0.0) + size["w"] * size["l"] * size.get("mf", 1.0)
    if set(areas) != {"vctrl", "c1"}:
        raise BenchError("the loop filter's C1 and C2 are not found in pll_lf")
    return areas["vctrl"] / (areas["vctrl"] + areas["c1"])


def local_gain(curve, vctrl):
    volts, frequency = zip(*sorted(curve))
    slopes = np.diff(frequency) / np.diff(volts)
    index = int(np.clip(np.searchsorted(volts, vctrl) - 1, 0, len(slopes) - 1))
    return float(slopes[index])


def core_filter_in():
    """pll_core with the oscillator's cp_en tied high, for decks ahead of the netlist (ngspice keeps
    a subcircuit's first definition), so that the floor filter is in while the pump is off."""
    text = CORE.read_text()
    line = "xvco vctrl band0 band1 band2 band3 vco_en cp_en ibias_vco ck VDDA VSS pll_vco"
    if text.count(line) != 1:
        raise BenchError(f"{CORE.name} does not hold the oscillator's line {line!r} once")
    return text.replace(line, line.replace(" cp_en ", " VDDA "))


def transistor_run(setup, fref, fit, label, settled, receiver, running=True):
    target, period, vdd = N * fref, 1 / fref, setup.vdd
    whole, step = N / target, TRANSISTOR_STEP_PER_CYCLE / target
    code, icp = fit["code"], pump_code(fit["code"])
    state = fit["states"][label]
    plate_ic = " ".join(f"v(xcore.xvco.{plate})={volts:.6g}" for plate, volts in state["plates"].items())
    ready = RING_START + WARMUP_NS * 1e-9
    gate, diode = (f"v(xcore.xvco.{node})" for node in FLOOR_NODES)
    # The .ic takes out the enable kick of the curve run, whose cp_en is high as in the loop run.
    # The dry run, with its bypass closed, read a kick 21 uV (tt) and 93 uV (ss) smaller.
    floor_gate = state["floor"] - state["curve_kick"]
    floor_ic, floor_guess = floor_start("xcore.xvco", floor_gate, state["floor_input"])

    # Dry run with the pump off. The ring's enable edge kicks vctrl through the V-to-I device's
    # gate and leaves part of it on C1, and the fit's ring has no divider on ck. The dry run reads
    # the frequency that both leave, and the loop run starts with vctrl and C1 moved by that over
    # the band's gain. Its feedback edges are those of the dry run, rescaled to the new frequency.
    # cp_en holds the pump off here, so the oscillator's own cp_en is tied high in a copy of the
    # core: with its bypass closed, the ring's enable kick on the floor filter decayed through the
    # dry run (75 mV at tt, over about 70 ns) and the frequency was still moving when it was read.
    body = core_deck(setup, code, icp, "vref ref_src 0 0", settled["vctrl"], settled["vc1"], 1e-3, (0, 1e-3),
                     extra_ic=f"{plate_ic} {floor_ic}", extra_nodeset=floor_guess)
    spread = RING_START + DRY_SPREAD
    waves = simulate(setup, "transistor_dry", body, ["v(xcore.fb)", "v(xcore.ck)", "v(xcore.xlf.vc1)", gate, diode],
                     stop=max(ready + 3.1 * whole, spread + 3.1 * whole) + 2e-9, step=step, core=True,
                     ahead=MONITOR_LOADS + "\n" + plain_oscillator(setup) + "\n" + core_filter_in())
    check_start(waves, "transistor_dry", "v(xcore.xlf.vc1)", settled["vc1"])
    check_start(waves, "transistor_dry", gate, floor_gate, FLOOR_TOLERANCE)
    dry_floor = after_enable(waves, gate)
    t = waves["time"]
    fb = measure.crossings(t, waves["v(xcore.fb)"], vdd / 2, "rise")
    first = first_regular_edge(fb, whole, ready)
    if first + 1 >= len(fb):
        raise BenchError(f"the dry run gave {len(fb)} feedback edges, too few after the ring settled")
    # the frequency is read once the kick on vctrl has spread over C1 and C2
    later = first_regular_edge(fb, whole, spread)
    if later + 1 >= len(fb):
        raise BenchError(f"the dry run gave {len(fb)} feedback edges, too few after the enable kick spread")
    found = measure.frequency(t, waves["v(xcore.ck)"], vdd / 2, fb[later], fb[later + 1])
    kick = float(np.interp(fb[later], t, waves["v(xcore.xlf.vc1)"])) - settled["vc1"]
    shift = (target - found) / local_gain(state["curve"], settled["vctrl"])
    fb = RING_START + (fb - RING_START) * found / target

    # Reference edges at ref_clk on the feedback edges, less the settling run's static error, with
    # the steps. The reference follows every feedback edge from the ring's start, so the pump can be
    # enabled at the operating point: enabled just before the train, it settled for over 60 ns and
    # moved vctrl by as much as a step did.
    offset = STEP_OF_PERIOD / target
    static = settled["static_ps"] * 1e-12
    expected = fb[:first + 1].copy()
    signals = ["v(ref_clk)", "v(xcore.fb)", "v(xcore.ck)", "v(clk_out)", "v(mon_hit)", "v(xcore.vctrl)",
               "v(xcore.xlf.vc1)", gate, diode, "v(VDDA)", "v(VDDD)", "i(vsupa)", "i(vsupd)"]
    for name in ("transistor", "transistor_again"):
        nominal = expected[first] - static + period * np.arange(GATED[1] + 2)
        planned = nominal.copy()
        for cycle, sign in STEPS:
            planned[cycle:] = nominal[cycle:] - sign * offset
        edges = np.concatenate((expected[:first] - static, planned))
        if edges[0] - receiver < 0.3e-9 or np.any(np.diff(edges) < 2e-9):
            raise BenchError(f"the feedback edges ({', '.join(f'{time_ * 1e9:.2f}' for time_ in expected)} ns) leave no "
                             "room for a reference edge on each")
        reference = reference_train(vdd, list(edges), receiver)
        stop = planned[GATED[1]] + 1e-9

        # the monitor starts a cycle before the train, which saves its share of the warm-up
        monitor = (expected[first - 1] - 1e-9, planned[MONITORED]) if running else (0, 0)
        body = core_deck(setup, code, icp, reference, settled["vctrl"] + shift, settled["vc1"] + shift, 0, monitor,
                         extra_ic=f"{plate_ic} {floor_ic}", extra_nodeset=floor_guess)
        waves = simulate(setup, name, body, signals, stop=stop, step=step, core=True, ahead=plain_oscillator(setup))
        check_start(waves, name, "v(xcore.xlf.vc1)", settled["vc1"] + shift)
        check_start(waves, name, gate, floor_gate, FLOOR_TOLERANCE)
        loop_floor = check_floor(waves, name, gate, state["floor"])
        t = waves["time"]

        # The divider may count the ring's first short pulse in one run and not in the other (ff,
        # 31.25 MHz), which moves every later feedback edge by an oscillator cycle. The run is then
        # repeated with the reference moved by what the first edge that missed was off.
        missed = measure.pair_edges(expected, measure.crossings(t, waves["v(xcore.fb)"], vdd / 2, "rise"))
        late = np.flatnonzero(np.abs(missed) > 0.25 / target)
        if not late.size:
            break
        if name == "transistor_again":
            raise BenchError(f"the transistor run's feedback edges missed the expected ones by up to "
                             f"{measure.worst_abs(missed) * 1e12:.0f} ps twice")
        print(f"note: the transistor run's feedback edge {late[0]} came {missed[late[0]] * 1e12:.0f} ps from the dry run's, "
              "so the run is repeated with the reference moved by that", flush=True)
        expected[late[0]:] += missed[late[0]]

    ref = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise")
    train = ref[ref > planned[0] - period / 2]
    if len(train) < GATED[1] + 1:
        raise BenchError(f"only {len(train)} reference edges in the transistor run")
    fb = measure.crossings(t, waves["v(xcore.fb)"], vdd / 2, "rise")
    ck = measure.crossings(t, waves["v(xcore.ck)"], vdd / 2, "rise")
    errors = measure.pair_edges(train[:MONITORED], fb)
    counted = fb[fb > train[0] - period / 2]

    # vctrl once C2 has shared its charge with C1, which moves with the pump's charge alone, so that
    # the R1 C2 relaxation of a kick does not enter the slopes
    share = filter_share(setup)
    shared = share * waves["v(xcore.vctrl)"] + (1 - share) * waves["v(xcore.xlf.vc1)"]
    samples = np.interp(train[:MONITORED + 1] - period / 4, t, shared)
    changes = measure.slope_changes(samples, STEPS, SLOPE_SPAN)

    start = train[0]
    on = (start, start + MONITORED * period)
    off = (start + GATED[0] * period, start + GATED[1] * period)
    out = measure.crossings(t, waves["v(clk_out)"], vdd / 2, "rise")
    power_on = supply_power(waves, *on)
    figures = {
        "count_errors": measure.count_errors(ck, counted, N),
        "correction_errors": sum(change <= 0 for change in changes),
        "spur_dbc": measure.edge_spur_dbc(out, fref, *on),
        "power_mw": power_on * 1e3,
        "extras": {
            "dry_error_ppm": (found / target - 1) * 1e6,
            "floor_dry_uv": (dry_floor - state["floor"]) * 1e6,
            "floor_transistor_uv": (loop_floor - state["floor"]) * 1e6,
            "floor_run_drift_uv": (float(np.interp(train[MONITORED], t, waves[gate])) - loop_floor) * 1e6,
            "floor_input_move_mv": (after_enable(waves, diode) - state["floor_input"]) * 1e3,
            "enable_kick_mv": kick * 1e3,
            "start_shift_mv": shift * 1e3,
            "transistor_start_error_ps": float(errors[0]) * 1e12,
            "transistor_worst_error_ps": measure.worst_abs(errors) * 1e12,
            "slope_change_early_uv": changes[0] * 1e6,
            "slope_change_late_uv": changes[1] * 1e6,
            "dry_cpu_s": setup.cpu_s["transistor_dry"],
            "transistor_cpu_s": setup.cpu_s["transistor"] + setup.cpu_s.get("transistor_again", 0.0),
        },
    }
    if running:
        falls = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "fall")
        captures = [fall + 0.5e-9 for fall in falls if on[0] < fall < train[MONITORED]][2:]
        if len(captures) < MONITORED - 2:
            raise BenchError(f"only {len(captures)} monitor captures in the transistor run")
        figures["mon_hits"] = measure.count_high(t, waves["v(mon_hit)"], captures, vdd / 2)
        figures["mon_power_mw"] = (power_on - supply_power(waves, *off)) * 1e3
    return figures


# Model against the two runs

def step_error_pct(model, transistor, step):
    """Largest |model - transistor| of the phase errors per reference cycle, as a percentage of the step."""
    model = measure._series("the model's phase errors", model)
    transistor = measure._series("the transistors' phase errors", transistor)
    if model.size != transistor.size:
        raise BenchError(f"{model.size} phase errors of the model against {transistor.size} of the transistors")
    if not (math.isfinite(step) and step > 0):
        raise BenchError(f"the step is {step!r} s, not a positive time")
    return float(np.max(np.abs(model - transistor))) * 100 / step


def worst_part(parts):
    """The name and value of the largest of parts."""
    if not parts:
        raise BenchError("no comparison of the model was made")
    name = max(parts, key=lambda key: parts[key])
    return name, parts[name]


def step_parameters(setup, fref, fit, receiver, vctrl, icp):
    """The step file's entries apart from the curve, measured here: the delays, the detector's reset, the
    pump at vmid, its offset charge at vctrl and step icp, and the filter."""
    values = {"corner_vdd": setup.vdd, "window_low": WINDOW[0], "window_high": WINDOW[1], "div_delay_s": fit["delay"],
              "refbuf_delay_s": receiver - model_params.SOURCE_EDGE / 2,
              "pfd_reset_s": model_params.detector_reset(setup)}
    try:
        values["cp_offset_c"] = pump.offset_charge(setup, vctrl, icp, fref)
    except measure.MeasureError as error:
        raise BenchError(f"the pump's offset charge: {error}") from None
    currents = pump.pump_currents(setup)
    if sorted(currents) != [0, 1, 2, 3]:
        raise BenchError(f"pump_currents gave steps {sorted(currents)}, not 0 to 3")
    for step, (up, dn) in currents.items():
        values[f"cp_up_a_{step}"], values[f"cp_dn_a_{step}"] = up, dn
    values.update(model_params.filter_values(setup))
    return values


def model_start(first_ref, first_fb, delay, receiver_delay, period):
    """Oscillator cycles that the model runs before its first feedback edge, so that it starts ahead of the
    first reference edge at ref_in, and the instant at which it starts."""
    for cycles in range(1, 9):
        start = first_fb - delay - (cycles - 0.5) * period
        if start < first_ref - receiver_delay - period / 4:
            return cycles, start
    raise BenchError(f"the first reference edge leads the first feedback edge by {(first_fb - first_ref) * 1e12:.0f} ps, "
                     "more than eight oscillator cycles")


def repeat_on_model(setup, name, path, points, code, icp, train, first_fb, waves, params, curve, error=0.0):
    """The model from a run's state before its first feedback edge, with that run's reference edges at ref_clk.

    The model's oscillator starts so that its first feedback edge falls on first_fb, with vctrl and C1
    taken from the run's waves at that instant, and runs band code's curve scaled by 1 + error."""
    volts, hertz = zip(*sorted(curve))
    t = waves["time"]
    delay, receiver_delay = params["div_delay_s"], params["refbuf_delay_s"]
    start = first_fb - delay
    for _ in range(3):
        start_hz = np.interp(np.interp(start, t, waves["v(xcore.vctrl)"]), volts, hertz) * (1 + error)
        cycles, start = model_start(train[0], first_fb, delay, receiver_delay, 1 / start_hz)
    # the model's time is the run's less start, plus the 1 ps at which step_tb sets the filter
    shift = start - 1e-12
    edges = [edge - receiver_delay - shift for edge in train]
    phases = model_runs.run_step(path, setup.folder / f"model_{name}", edges, code, icp,
                                 float(np.interp(start, t, waves["v(xcore.vctrl)"])),
                                 float(np.interp(start, t, waves["v(xcore.xlf.vc1)"])), start=1e-12,
                                 count=N - cycles, error=error, curve_points=points)
    return np.array(phases)


def start_error(waves, vdd, first_fb, stop, curve):
    """The transistors' frequency from first_fb to stop, before the first step, against the curve at the
    mean vctrl of the same span, as a fraction. The frequency is a line through every oscillator edge of
    the span, since one reference period read from its two end edges was 150 to 300 ppm off."""
    t = waves["time"]
    ck = measure.crossings(t, waves["v(xcore.ck)"], vdd / 2, "rise")
    ck = ck[(ck > first_fb) & (ck < stop)]
    try:
        found = 1 / measure.edge_period(ck)
    except measure.MeasureError as error:
        raise BenchError(f"the oscillator's edges before the first step: {error}") from None
    _, vctrl = measure.resample(t, waves["v(xcore.vctrl)"], ck[0], ck[-1], 4001)
    volts, hertz = zip(*sorted(curve))
    return found, found / np.interp(float(np.mean(vctrl)), volts, hertz) - 1


def transistor_train(waves, vdd, offset, start_error_ps):
    """The transistor run's reference edges from the train's first, and its phase errors, checked against
    the steps that the run planned and the start error that it printed."""
    t = waves["time"]
    ref = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise")
    fb = measure.crossings(t, waves["v(xcore.fb)"], vdd / 2, "rise")
    # the run stops a nanosecond after the train's last edge
    train = ref[-(GATED[1] + 1):]
    if len(train) < GATED[1] + 1:
        raise BenchError(f"only {len(train)} reference edges in the transistor run")
    planned = np.zeros(len(train))
    for cycle, sign in STEPS:
        planned[cycle:] = -sign * offset
    moved = np.diff(train) - float(np.median(np.diff(train)))
    if np.max(np.abs(moved - np.diff(planned))) > 0.2 * offset:
        raise BenchError(f"the transistor run's reference edges moved by {np.round(moved * 1e12, 1)} ps, "
                         f"not by the planned {np.round(np.diff(planned) * 1e12, 1)} ps")
    errors = measure.pair_edges(train[:MONITORED], fb)
    if abs(errors[0] * 1e12 - start_error_ps) > 0.1:
        raise BenchError(f"the transistor run's first phase error reads {errors[0] * 1e12:.2f} ps here and "
                         f"{start_error_ps:.2f} ps in the run")
    return train[:MONITORED], errors


def compare_with_model(setup, fref, fit, runs, worst, receiver, start_error_ps):
    """step_err_pct of the model against each settling run and the transistor run, and the rows behind it."""
    target, period, vdd = N * fref, 1 / fref, setup.vdd
    code, icp = fit["code"], pump_code(fit["code"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    measured = set(setup.cpu_s)
    values = step_parameters(setup, fref, fit, receiver, runs[worst]["vctrl"], icp)
    parameter_cpu = sum(cpu for name, cpu in setup.cpu_s.items() if name not in measured)
    run_line = f"bench loop in {setup.folder}, {fref / 1e6:g} MHz, fit curve of band {code}"
    corner = f"{setup.corner or 'unnamed corner'}, vdd {setup.vdd:g}"
    paths = {}
    for label, state in fit["states"].items():
        paths[label] = setup.folder / f"step_params_{label}.txt"
        points = model_runs.write_step_params(paths[label], values, code, state["curve"],
                                              f"{run_line}, {label.replace('_', ' ')}", corner)

    parts, rows, extras = {}, [], {}
    for label, run in runs.items():
        waves = measure.read_raw(setup.folder / f"settling_{label}.raw")
        first_fb = run["train"][0] + run["errors"][0]
        model = repeat_on_model(setup, f"settling_{label}", paths[label], points, code, icp, run["train"], first_fb,
                                waves, values, fit["states"][label]["curve"])
        parts[f"settling run, {label.replace('_', ' ')}"] = step_error_pct(model, run["errors"], period / N)
        extras[f"step_err_settling_{label}_pct"] = parts[f"settling run, {label.replace('_', ' ')}"]
        rows += [("settling_" + label, cycle, time_, error, repeated)
                 for cycle, (time_, error, repeated) in enumerate(zip(run["train"], run["errors"], model))]

    name = "transistor_again" if "transistor_again" in setup.cpu_s else "transistor"
    waves = measure.read_raw(setup.folder / f"{name}.raw")
    offset = STEP_OF_PERIOD / target
    train, errors = transistor_train(waves, vdd, offset, start_error_ps)
    curve = fit["states"][worst]["curve"]
    found, error = start_error(waves, vdd, train[0] + errors[0], train[STEPS[0][0]], curve)
    model = repeat_on_model(setup, "transistor", paths[worst], points, code, icp, train, train[0] + errors[0], waves,
                            values, curve, error)
    parts["transistor run"] = step_error_pct(model, errors, offset)
    rows += [("transistor", cycle, time_, error_, repeated)
             for cycle, (time_, error_, repeated) in enumerate(zip(train, errors, model))]
    lines = ["run,cycle,t_ref_s,transistor_s,model_s"] + [f"{run},{cycle},{time_:.12g},{error_:.6g},{repeated:.6g}"
                                                          for run, cycle, time_, error_, repeated in rows]
    (setup.folder / "step_agreement.csv").write_text("\n".join(lines) + "\n")

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    extras.update({"transistor_start_period_ps": 1e12 / found, "model_start_offset_ppm": error * 1e6,
                   "cp_offset_fc": values["cp_offset_c"] * 1e15,
                   "step_params_cpu_s": parameter_cpu, "model_step_cpu_s": total - parameter_cpu})
    return parts, extras


def run_loop(setup, fref):
    running = monitor_setting(os.environ.get("SIGNOFF_MONITOR", ""), default=True)
    fit = fit_oscillator(setup, fref)
    fit_cpu = sum(setup.cpu_s.values())
    extras = {"band": fit["code"], "pump_code": pump_code(fit["code"]), "gain_share_per_v": fit["share"],
              "div_delay_ps": fit["delay"] * 1e12, "fb_edge_ps": fit["edge"] * 1e12, "fit_cpu_s": fit_cpu}
    for label, state in fit["states"].items():
        extras[f"drift_end_{label}_ppm_per_us"] = state["rate_ppm_per_us"]
        extras[f"drift_total_{label}_ps"] = state["advance"][-1] * 1e12
        extras[f"drift_coarse_error_{label}_ppm"] = state["coarse_error_ppm"]
        extras[f"plate_move_{label}_mv"] = state["plate_move_mv"]
        extras[f"floor_kick_{label}_mv"] = state["curve_kick"] * 1e3
        extras[f"floor_move_{label}_uv"] = (state["floor"] - state["floor_end"]) * 1e6

    receiver = reference_delay(setup)
    runs = {label: settling_run(setup, fref, fit, label, receiver) for label in fit["states"]}
    save_phase_errors(setup, runs)
    worst = max(runs, key=lambda label: runs[label]["window_ps"])
    for label, run in runs.items():
        extras[f"preset_vctrl_{label}_v"] = fit["states"][label]["lock_vctrl"]
        extras[f"lock_window_{label}_ps"] = run["window_ps"]
        extras[f"start_error_{label}_ps"] = run["start_ps"]
        extras[f"static_error_{label}_ps"] = run["static_ps"]
        extras[f"trend_{label}_ps"] = run["trend_ps"]
        extras[f"final_vctrl_{label}_v"] = run["vctrl"]
        extras[f"settling_cpu_{label}_s"] = run["cpu_s"]
    print(f"note: the transistor run starts from the settling run and plates of the change with {worst.replace('_', ' ')}")
    figure("lock_window_ps", runs[worst]["window_ps"], "settling run")

    found = transistor_run(setup, fref, fit, worst, runs[worst], receiver, running)
    if running:
        for name in ("count_errors", "correction_errors", "mon_hits", "spur_dbc", "power_mw", "mon_power_mw"):
            figure(name, found[name], "transistor run")
    else:
        print("note: mon_en is held low through the transistor run, so mon_hits is 0 by construction and "
              "mon_power_mw has no running cycles to compare; neither is printed", flush=True)
        for name in ("count_errors", "correction_errors", "spur_dbc", "power_mw"):
            figure(name, found[name], "transistor run, monitor gated")
    extras.update(found["extras"])

    parts, compared = compare_with_model(setup, fref, fit, runs, worst, receiver,
                                         found["extras"]["transistor_start_error_ps"])
    run, value = worst_part(parts)
    figure("step_err_pct", value, f"model against the {run}, the worst of the settling runs and the transistor run")
    figure("step_err_settling_pct", max(value for key, value in parts.items() if key.startswith("settling")),
           "model against the settling runs")
    figure("step_err_transistor_pct", parts["transistor run"], "model against the transistor run")
    extras.update(compared)
    return extras


# Whole transistor loop, kept out of CI for its run time (make loop, make loop-full)

MONITOR_WINDOW = 64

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
    return code, vctrl, local_gain(points, vctrl)


def simulate_watched(setup, name, body, signals, stop, step, core=False, ahead=""):
    """As common.simulate, printing ngspice's progress every 2 % of the run, also to $LOOP_PROGRESS if set."""
    raw, deck, log = (setup.folder / f"{name}{suffix}" for suffix in (".raw", ".spice", ".log"))
    raw.unlink(missing_ok=True)
    deck.write_text("\n".join([
        f"* {name}", setup.includes(core, ahead), body, ".control", "set num_threads=1", "set filetype=binary",
        f"save time {' '.join(signals)}", f"tran {step:.4g} {stop:.9g} 0 {step:.4g}",
        f"write {raw.name} {' '.join(signals)}", ".endc", ".end",
    ]) + "\n")

    # signoff's start-up file sets norefvalue, which ngspice reads once at start and which hides
    # the progress lines, so this run gets a copy of it without that line
    given = Path(os.environ.get("SPICE_USERINIT_DIR", ".")) / ".spiceinit"
    startup = setup.folder / f"{name}_startup"
    startup.mkdir(exist_ok=True)
    lines = given.read_text().split("\n") if given.is_file() else []
    (startup / ".spiceinit").write_text("\n".join(line for line in lines if "norefvalue" not in line) + "\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(startup)}

    progress = os.environ.get("LOOP_PROGRESS", "")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=setup.folder, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        told, rest = 0.0, b""
        for chunk in iter(lambda: process.stdout.read1(4096), b""):
            pieces = re.split(rb"[\r\n]", rest + chunk)
            rest = pieces.pop()
            for piece in pieces:
                reached = re.search(rb"Reference value\s*:\s*([-+0-9.eE]+)", piece)
                if not reached:
                    output.write(piece.decode(errors="replace") + "\n")
                    continue
                share = float(reached[1]) / stop
                if share >= told + 0.02:
                    told = share
                    line = f"progress: {name} at {100 * share:.0f} % ({float(reached[1]) * 1e6:.3f} of {stop * 1e6:.3f} us)"
                    print(line, file=sys.stderr, flush=True)
                    if progress:
                        with open(progress, "a") as stream:
                            stream.write(line + "\n")
        output.write(rest.decode(errors="replace"))
        code = process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup.cpu_s[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"info: {name} took {setup.cpu_s[name]:.0f} s of CPU", file=sys.stderr)
    text = log.read_text(errors="replace")
    if code != 0 or ERRORS.search(text):
        cause = ERRORS.search(text)
        raise BenchError(f"ngspice failed in {name} ({cause[0].strip() if cause else f'exit {code}'}); see {log}")
    if not raw.is_file():
        raise BenchError(f"ngspice wrote no waveforms for {name}; see {log}")
    waves = measure.read_raw(raw)
    if waves["time"][-1] < stop - 1e-12:
        raise BenchError(f"{name} stopped at {waves['time'][-1]:.6g} s, before {stop:.6g} s; see {log}")
    return waves


def run_whole_loop(setup, fref, monitor):
    target, period = N * fref, 1 / fref
    code, vctrl, gain = choose_presets(setup, fref)
    icp = pump_code(code)
    extras = {"band": code, "pump_code": icp, "kvco_mhz_per_v": gain / 1e6}
    label = "whole transistor loop, monitor " + ("running" if monitor else "gated")

    # Dry runs without the reference, pump off, as in the transistor run of bench loop: the first
    # reads the frequency that the enable kick leaves and corrects the preset by the band's gain,
    # the second finds the feedback edges that the loop run repeats.
    whole = N / target
    ready = RING_START + WARMUP_NS * 1e-9
    step = STEP_PER_CYCLE / target
    spread = RING_START + 150e-9
    body = core_deck(setup, code, icp, "vref ref_src 0 0", vctrl, vctrl, 1e-3, (0, 1e-3))
    waves = simulate(setup, "whole_dry_frequency", body, ["v(xcore.fb)"], stop=spread + 3.5 * whole + 1e-9, step=step,
                     core=True, ahead=MONITOR_LOADS)
    found = N * measure.frequency(waves["time"], waves["v(xcore.fb)"], setup.vdd / 2, spread, spread + 3.5 * whole)
    extras["preset_error_mhz"] = (found - target) / 1e6
    vctrl += (target - found) / gain
    body = core_deck(setup, code, icp, "vref ref_src 0 0", vctrl, vctrl, 1e-3, (0, 1e-3))
    waves = simulate(setup, "whole_dry", body, ["v(xcore.fb)"], stop=ready + 3.5 * whole + 5e-9, step=step,
                     core=True, ahead=MONITOR_LOADS)
    fb = measure.crossings(waves["time"], waves["v(xcore.fb)"], setup.vdd / 2, "rise")
    first = first_regular_edge(fb, whole, ready)
    extras["preset_vctrl_v"] = vctrl
    receiver = reference_delay(setup)

    # the train starts a sixteenth of a period ahead of the next feedback edge and runs until the
    # error has settled, then for the window that the figures read
    window = (MONITOR_WINDOW if monitor else WINDOW_CYCLES) * period
    ref_edge = fb[first] - period / N
    mon_off = ref_edge + settle_time(fref) + window
    gated = 4 * period
    stop = mon_off + period + gated
    edges = list(ref_edge + period * np.arange(int((stop - ref_edge) / period) + 2))
    reference = reference_train(setup.vdd, edges, receiver, [fb[first - 1] + 0.3e-9])
    body = core_deck(setup, code, icp, reference, vctrl, vctrl, ref_edge - 1e-9, (0, mon_off if monitor else 0))
    signals = ["v(ref_clk)", "v(xcore.fb)", "v(clk_out)", "v(mon_hit)", "v(xcore.vctrl)", "v(VDDA)", "v(VDDD)",
               "i(vsupa)", "i(vsupd)"]
    waves = simulate_watched(setup, "whole_loop", body, signals, stop=stop + 1e-9, step=step, core=True)
    extras["whole_loop_cpu_s"] = setup.cpu_s["whole_loop"]
    t, vdd = waves["time"], setup.vdd

    ref = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise")
    fb = measure.crossings(t, waves["v(xcore.fb)"], vdd / 2, "rise")
    last = ref[(ref > mon_off - WINDOW_CYCLES * period - 0.25 * period) & (ref < mon_off - 0.25 * period)]
    if len(last) < WINDOW_CYCLES - 2:
        raise BenchError(f"only {len(last)} reference edges in the lock window")
    errors = measure.pair_edges(last, fb)
    train = ref[ref > ref_edge - 0.5 * period]
    extras["start_phase_error_ps"] = measure.pair_edges(train[:1], fb)[0] * 1e12
    extras["phase_error_mean_ps"] = float(np.mean(errors)) * 1e12
    extras["vctrl_final_v"] = float(np.interp(mon_off, t, waves["v(xcore.vctrl)"]))
    figure("lock_window_ps", measure.worst_abs(errors) * 1e12, label)

    on = (mon_off - WINDOW_CYCLES * period, mon_off)
    out = measure.crossings(t, waves["v(clk_out)"], vdd / 2, "rise")
    figure("spur_dbc", measure.edge_spur_dbc(out, fref, *on), label)
    power_on = supply_power(waves, *on)
    figure("power_mw", power_on * 1e3, label)
    if monitor:
        falls = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "fall")
        captures = [fall + 0.5e-9 for fall in falls if mon_off - window <= fall < mon_off]
        if len(captures) < MONITOR_WINDOW - 4:
            raise BenchError(f"only {len(captures)} monitor captures in the window")
        figure("mon_hits", measure.count_high(t, waves["v(mon_hit)"], captures, vdd / 2), label)
        figure("mon_power_mw", (power_on - supply_power(waves, stop - gated, stop)) * 1e3, label)
    return extras


def main():
    """The whole transistor loop at SIGNOFF_FREF, the monitor running where SIGNOFF_MONITOR is 1."""
    try:
        setup = Setup()
        fref = float(os.environ.get("SIGNOFF_FREF", "nan"))
        if not math.isfinite(fref) or not os.environ.get("SIGNOFF_MONITOR"):
            raise BenchError("the whole loop needs SIGNOFF_FREF and SIGNOFF_MONITOR (0 or 1); run it with make loop")
        extras = run_whole_loop(setup, fref, monitor_setting(os.environ["SIGNOFF_MONITOR"]))
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in extras.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {used.ru_utime + used.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

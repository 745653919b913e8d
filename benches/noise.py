"""Bench noise: the jitter estimate at 1 GHz from the ring's impulse sensitivity and the blocks' device noise."""

import json
import math
import re
import sys
import time

import numpy as np

import edges
import isf as impulse
import measure
import model_params
import pump
from common import (N, ROOT, RING_START, VMID, WINDOW, BenchError, _environment, ring_enable, run_control, simulate,
                    supplies)
from loop import band_scan, pump_code
from oscillator import CK_INPUT, VCTRL_EDGE, plain_oscillator, pwl

sys.path.insert(0, str(ROOT))
from model import noise_budget  # noqa: E402

# The oscillator's floor nets. A device of its bias path on any of them is the floor's, every other
# one the tuning path's. They are found by net, since the extracted netlist numbers its devices.
FLOOR_NETS = ("ibias", "nmin", "nmf", "fd")

# The plan's jitter budget by group (ps), and the sources in each group
BUDGET_PS = {"ring": 6.0, "tuning": 5.0, "floor": 3.0, "pump": 1.5, "r1": 2.5, "edges": 1.5}
GROUPS = {
    "ring": ("ring",),
    "tuning": ("tuning",),
    "floor": ("floor", "bias"),
    "pump": ("pump",),
    "r1": ("r1",),
    "edges": ("receiver", "detector", "divider", "retimer", "buffer"),
}
GROUP_NAMES = {"ring": "ring devices", "tuning": "tuning path", "floor": "floor and bias block", "pump": "pump",
               "r1": "R1", "edges": "detector with divider, retimer and buffer"}

FREF = 62.5e6
TARGET = N * FREF
RING_NODES = ("r1", "r2", "r3")
PROBE = "pll_vco_probe"
STEPS_PER_CYCLE = 200

# Tuning run: the chosen band either side of its predicted lock voltage, then a small current into
# and out of each starving gate for the ring's gain from its bias
CURVE_SPAN = 0.1
INJECTION = 4e-6
WARMUP_NS = 30.0
SETTLE_NS = 6.0
COUNT_NS = 10.0

# Kicks: one unkicked ring, one kicked at each node and one at r1 with half the charge, all in one
# deck, so that they share every time step. The kicks fall a golden fraction of a cycle apart in
# phase and five cycles apart in time, and each shift is read from two cycles after its kick.
KICKS = 32
KICK_CYCLES = 5
KICK_START_NS = 30.0
KICK_CHARGE = 2e-15
KICK_RISE = 5e-12
KICK_FLAT = 10e-12
READ_AFTER = 2.0
LINEARITY_TOLERANCE = 0.05
GOLDEN = (math.sqrt(5) - 1) / 2
KICKED = (("k1", "r1", 1.0), ("k2", "r2", 1.0), ("k3", "r3", 1.0), ("h1", "r1", 0.5))

# Frozen ring: the ring's nodes and starving gates held at the unkicked cycle's values at each of
# these phases. White noise is read at the carrier, where the isf's harmonics take it, and flicker
# at 1 MHz, near the loop's bandwidth, below which the loop takes the oscillator's noise out.
FROZEN_POINTS = 48
FROZEN_SWEEP = "dec 1 1e5 1e9"
FLICKER_HZ = 1e6

# the sweep of the block noise runs, which covers the budget's plot
BLOCK_SWEEP = "dec 10 1e3 1e9"
CARRIER_TOLERANCE = 0.02
RESISTOR_TOLERANCE = 0.1
BOLTZMANN = 1.380649e-23


# The oscillator with its inner nodes as ports

def _devices(body):
    """(name, drain, gate, source, model) of every MOS device of a subcircuit body."""
    found = []
    for line in body.split("\n"):
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith(("x", "m")):
            continue
        model = fields[5].lower()
        if "fet" in model:
            found.append((fields[0], *(field.lower() for field in fields[1:4]), model))
    return found


def starving_gates(body):
    """The gate nets of the ring's PMOS and NMOS current sources, found from the ring nodes through
    each inverter to its source device on the rail."""
    devices = _devices(body)
    gates = {}
    for kind, rail in (("pfet", "vdda"), ("nfet", "vss")):
        found = set()
        for node in RING_NODES:
            inner = {other for _, drain, gate, source, model in devices if kind in model and gate in RING_NODES
                     for end, other in ((drain, source), (source, drain)) if end == node}
            if len(inner) != 1:
                raise BenchError(f"ring node {node} meets {len(inner)} {kind} inverter sources, one expected")
            middle = inner.pop()
            found |= {gate for _, drain, gate, source, model in devices if kind in model
                      and {drain, source} == {middle, rail}}
        if len(found) != 1:
            raise BenchError(f"the ring's {kind} current sources have gates {sorted(found)}, one net expected")
        gates[kind] = found.pop()
    return gates["pfet"], gates["nfet"]


def probe_oscillator(setup):
    """Deck text ahead of the netlist: the plain oscillator, and a copy of it as pll_vco_probe with
    r1, r2, r3 and the starving gates as five more ports."""
    if hasattr(setup, "probe_oscillator"):
        return setup.probe_oscillator
    ahead = plain_oscillator(setup)
    text = (ahead or setup.netlist.read_text()).replace("\n+", " ")
    match = re.search(r"(?ims)^\.subckt\s+pll_vco\b([^\n]*)\n(.*?)^\.ends\b[^\n]*", text)
    if not match:
        raise BenchError("no pll_vco in the netlist")
    ports, body = match[1].split(), match[2]
    if any(node in (port.lower() for port in ports) for node in RING_NODES):
        raise BenchError("pll_vco already has a ring node among its ports")
    for node in RING_NODES:
        if not re.search(rf"(?i)\s{node}(\s|$)", body):
            raise BenchError(f"pll_vco has no net {node}")
    pgate, ngate = starving_gates(body)
    probe = f".subckt {PROBE} {' '.join(ports)} {' '.join(RING_NODES)} {pgate} {ngate}\n{body}.ends\n"
    setup.probe_oscillator = (ahead + "\n" if ahead else "") + probe
    setup.starving_gates = (pgate, ngate)
    setup.probe_devices = _devices(body)
    return setup.probe_oscillator


def ring(name, vdd, ibias_node=None):
    """One probe oscillator with its own bias block, supply (1 ohm and the core's decoupling) and ck's
    gate load, its nets ending in _name. Each ring of a deck has its own, so that the rings don't
    couple. ibias_node, if given, puts the oscillator's bias input there, for an ammeter between."""
    supply, ibias = f"vdda_{name}", ibias_node or f"ibias_{name}"
    return [f"vsup_{name} sup_{name} 0 {vdd}",
            f"rsup_{name} sup_{name} {supply} 1",
            f"xdecap_{name} {supply} VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=24 m=24",
            f"xbias_{name} bias_en ibias_cp_{name} ibias_{name} vmid_{name} vlo_{name} vhi_{name} {supply} VSS pll_bias",
            # the pump's bias input stands as a resistor, as in the other ring decks
            f"rcp_{name} ibias_cp_{name} {supply} 60k",
            # the floor filter in, as in lock
            f"vcp_en_{name} cp_en_{name} 0 {vdd}",
            f"x{name} vctrl band0 band1 band2 band3 vco_en cp_en_{name} {ibias} ck_{name} {supply} VSS "
            f"r1_{name} r2_{name} r3_{name} pb_{name} nb_{name} {PROBE}",
            f"xckin_{name} ck_{name} {supply} VSS ck_input",
            f"cw_ck_{name} ck_{name} VSS 8f"]


# Noise vectors

# BSIM4's and the resistors' own parts of a device's noise in ngspice's vector names
WHITE_PARTS = ("id", "rd", "rs", "rg", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "igs", "igd", "igb", "thermal")
FLICKER_PARTS = ("1overf",)
# the parts must add up to ngspice's total within this
PARTS_TOLERANCE = 0.01


def noise_parts(waves):
    """Each device's white and flicker output density (V^2/Hz) from a noise plot, by instance path
    (xring.x35 for the device x35 of the instance xring), checked against ngspice's total."""
    if "onoise_spectrum" not in waves:
        raise BenchError("the noise plot has no onoise_spectrum")
    parts = {}
    for name, values in waves.items():
        match = re.fullmatch(r"onoise[._]([a-z])\.(.+?)[._]([a-z0-9]+)", name)
        own = re.fullmatch(r"onoise_([a-z][a-z0-9_]*?)_(thermal|1overf)", name)
        if match and match[3] in WHITE_PARTS + FLICKER_PARTS:
            path = match[2].split(".")
            device, part = ".".join(path[:2]) if len(path) > 1 else path[0], match[3]
        elif own:
            # the deck's own resistors (supply and bias stand-ins) belong to no group
            device, part = own[1], own[2]
        else:
            continue
        kind = "flicker" if part in FLICKER_PARTS else "white"
        entry = parts.setdefault(device, {"white": 0.0, "flicker": 0.0})
        entry[kind] = entry[kind] + values ** 2
    total = waves["onoise_spectrum"] ** 2
    found = sum(entry["white"] + entry["flicker"] for entry in parts.values())
    if not parts or np.max(np.abs(found / total - 1)) > PARTS_TOLERANCE:
        raise BenchError("the devices' noise parts do not add up to ngspice's total, so a part's name is not read")
    return parts


def group_density(parts, prefix):
    """White and flicker output density summed over the devices under one instance."""
    devices = [entry for device, entry in parts.items() if device.startswith(prefix + ".")]
    if not devices:
        raise BenchError(f"no noise from any device of {prefix}")
    return sum(entry["white"] for entry in devices), sum(entry["flicker"] for entry in devices)


def noise_plot(setup, raw):
    try:
        return measure.read_raw(setup.folder / raw, scale="frequency")
    except measure.MeasureError as error:
        raise BenchError(f"{raw}: {error}") from None


def noise_control(output, source, sweep, raw):
    """Control lines of one .noise run with every device's parts, written to raw."""
    return [f"noise {output} {source} {sweep} 1", "setplot noise1", f"write {raw} all", "destroy all"]


def check_sparse(text, name):
    """KLU breaks .noise, so a noise run must show ngspice's default solver."""
    if "Using SPARSE" not in text or re.search(r"(?i)using klu", text):
        raise BenchError(f"{name} did not run on ngspice's sparse solver, which .noise needs")


# Band, lock voltage and the ring's gains

def fixed_controls(setup, code, vctrl):
    """The band code, vctrl (a level or a source's value), the bias enable and ck's load. The controls
    are ideal sources, so that the rings that share a deck don't couple through them."""
    vdd = setup.vdd
    return ["vss VSS 0 0", f"vvctrl vctrl 0 {vctrl}", f"vbias_en bias_en 0 {vdd}",
            *(f"vband{bit} band{bit} 0 {vdd * (code >> bit & 1)}" for bit in range(4)), CK_INPUT]


def tuning_run(setup, code, guess):
    """The chosen band at three control voltages around guess, and with a small current into and out
    of each starving gate at guess, with the bias block: frequencies, in that order."""
    vdd = setup.vdd
    low, high = max(WINDOW[0], guess - CURVE_SPAN), min(WINDOW[1], guess + CURVE_SPAN)
    points = [(low, 0, 0), (guess, 0, 0), (high, 0, 0), (guess, INJECTION, 0), (guess, -INJECTION, 0),
              (guess, 0, INJECTION), (guess, 0, -INJECTION)]
    start = RING_START + WARMUP_NS * 1e-9
    changes, windows = [], []
    for point in points:
        changes.append((start, *point))
        windows.append((start + SETTLE_NS * 1e-9, start + (SETTLE_NS + COUNT_NS) * 1e-9))
        start = windows[-1][1]
    changes[0] = (0.0, *changes[0][1:])
    body = fixed_controls(setup, code, pwl([(time_, volts) for time_, volts, _, _ in changes], VCTRL_EDGE)) + [
        ring_enable(vdd),
        *ring("t", vdd),
        f"ipb 0 pb_t {pwl([(time_, amps) for time_, _, amps, _ in changes])}",
        f"inb 0 nb_t {pwl([(time_, amps) for time_, _, _, amps in changes])}",
    ]
    waves = simulate(setup, "tuning", "\n".join(body), ["v(ck_t)"], stop=start + 1e-9,
                     step=1 / (STEPS_PER_CYCLE * TARGET), ahead=probe_oscillator(setup))
    found = [measure.frequency(waves["time"], waves["v(ck_t)"], vdd / 2, *window) for window in windows]
    return points, found


def lock_point(points, found):
    """vctrl where the parabola through the three control points meets the target, the gain there in
    Hz/V, and the gains from the starving gates' currents in Hz/A."""
    volts = [volts for volts, _, _ in points[:3]]
    curve = np.polyfit(volts, found[:3], 2)
    roots = [root.real for root in np.roots(curve - np.array([0, 0, TARGET]))
             if abs(root.imag) < 1e-12 and volts[0] - CURVE_SPAN / 2 <= root.real <= volts[2] + CURVE_SPAN / 2]
    if len(roots) != 1:
        raise BenchError(f"the band runs {found[0] / 1e6:.1f} to {found[2] / 1e6:.1f} MHz from {volts[0]:.3f} to "
                         f"{volts[2]:.3f} V, which gives no single lock voltage for {TARGET / 1e6:g} MHz")
    vctrl = roots[0]
    if not WINDOW[0] <= vctrl <= WINDOW[1]:
        raise BenchError(f"the lock voltage {vctrl:.3f} V is outside the control window")
    kvco = float(np.polyval(np.polyder(curve), vctrl))
    if not kvco > 0:
        raise BenchError(f"the band's gain at {vctrl:.3f} V is {kvco:g} Hz/V")
    gain_p = (found[3] - found[4]) / (2 * INJECTION)
    gain_n = (found[5] - found[6]) / (2 * INJECTION)
    return vctrl, kvco, gain_p, gain_n


# Bias path into the ring's current

def element_nets(body):
    """Nets of every element of a subcircuit body, by lower-case instance name."""
    nets = {}
    for line in body.split("\n"):
        fields = line.split()
        if not fields or not fields[0][0].lower() in "xmrc":
            continue
        ends = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
        if ends > 1 and fields[ends - 1].lower().startswith("sky130_fd_pr__"):
            ends -= 1
        nets[fields[0].lower()] = {field.lower() for field in fields[1:ends]}
    return nets


def floor_devices(setup):
    """Instance names of the probe oscillator's floor devices (xb.xmpb)."""
    text = probe_oscillator(setup).replace("\n+", " ")
    body = re.search(rf"(?ims)^\.subckt\s+{PROBE}\b[^\n]*\n(.*?)^\.ends\b", text)[1]
    nets = element_nets(body)
    missing = [net for net in FLOOR_NETS if not any(net in found for found in nets.values())]
    if missing:
        raise BenchError(f"pll_vco has no net {', '.join(missing)}, so its bias path can't be split into "
                         "the tuning path and the floor")
    return {f"xb.{name}" for name, found in nets.items() if found & set(FLOOR_NETS)}


def bias_noise(setup, code, vctrl, gains):
    """The oscillator's tuning path, its floor devices and the bias block as a frequency noise
    (Hz^2/Hz) each, through the ring's gains from its starving gates, and the bias current into the
    oscillator."""
    vdd = setup.vdd
    pgate, ngate = setup.starving_gates
    body = fixed_controls(setup, code, vctrl) + [
        f"vvco_en vco_en 0 {vdd}",
        *ring("b", vdd, ibias_node="ibias_in_b"),
        "vam ibias_b ibias_in_b 0",
        # the ring held at mid-supply, which its gates' bias does not see
        *(f"vhold_{node} {node}_b 0 {vdd / 2}" for node in RING_NODES),
        "ipb 0 pb_b dc 0 ac 1",
        "inb 0 nb_b dc 0 ac 1",
    ]
    control = ["set filetype=binary", "op", "echo point 0", "print i(vam)"]
    control += noise_control("v(pb_b)", "ipb", BLOCK_SWEEP, "bias_pgate.raw")
    control += noise_control("v(nb_b)", "inb", BLOCK_SWEEP, "bias_ngate.raw")
    text = run_control(setup, "bias_noise", "\n".join(body), control, ahead=probe_oscillator(setup), klu=False)
    check_sparse(text, "bias_noise")
    current = -pump.read_points(text, 1, ["i(vam)"])[0]["i(vam)"]
    if not current > 0:
        raise BenchError(f"the bias block draws {current * 1e6:.2f} uA from the oscillator's input, not a current into it")

    # devices that drive the NMOS gate alone reach the ring through it, the others through the PMOS gate
    nside = {f"xb.{name.lower()}" for name, drain, _, source, _ in setup.probe_devices if ngate in (drain, source)}
    plots = {gate: noise_plot(setup, f"bias_{gate}.raw") for gate in ("pgate", "ngate")}
    frequencies = plots["pgate"]["frequency"]
    densities = {"tuning": 0.0, "floor": 0.0, "bias": 0.0}
    floor = floor_devices(setup)
    for gate, plot in plots.items():
        parts = noise_parts(plot)
        impedance = (plot["onoise_spectrum"] / plot["inoise_spectrum"]) ** 2
        gain = gains[gate]
        for device, entry in parts.items():
            if device.startswith("xb.") and (device in nside) == (gate == "ngate"):
                group = "floor" if device in floor else "tuning"
            elif device.startswith("xbias_b.") and gate == "pgate":
                group = "bias"
            else:
                continue
            densities[group] = densities[group] + gain ** 2 * (entry["white"] + entry["flicker"]) / impedance
    if not nside:
        raise BenchError(f"no device drives the NMOS starving gate {ngate}")
    return frequencies, densities, current


# Impulse sensitivity

def kick_train(times, charge):
    """A current source's PWL of one trapezoid of the given charge at each time."""
    amps = charge / (KICK_RISE + KICK_FLAT)
    points = ["0 0"]
    for start in times:
        points += [f"{start:.12g} 0", f"{start + KICK_RISE:.12g} {amps:.6g}",
                   f"{start + KICK_RISE + KICK_FLAT:.12g} {amps:.6g}", f"{start + 2 * KICK_RISE + KICK_FLAT:.12g} 0"]
    return f"pwl({' '.join(points)})"


def kick_run(setup, code, vctrl, period):
    """The unkicked ring and the kicked ones in one transient, and the kicks' centres."""
    vdd = setup.vdd
    first = RING_START + KICK_START_NS * 1e-9
    starts = [first + (index * KICK_CYCLES + (index * GOLDEN) % 1) * period for index in range(KICKS)]
    body = fixed_controls(setup, code, vctrl) + [ring_enable(vdd), *ring("ref", vdd)]
    for name, node, share in KICKED:
        body += ring(name, vdd)
        body.append(f"ik_{name} 0 {node}_{name} {kick_train(starts, share * KICK_CHARGE)}")
    signals = [f"v(r1_{name})" for name in ("ref", *(name for name, _, _ in KICKED))]
    signals += [f"v({node}_ref)" for node in ("r2", "r3", "pb", "nb")]
    stop = starts[-1] + (KICK_CYCLES + 1) * period
    waves = simulate(setup, "kicks", "\n".join(body), signals, stop=stop, step=period / STEPS_PER_CYCLE,
                     ahead=probe_oscillator(setup))
    centres = np.array(starts) + KICK_RISE + KICK_FLAT / 2
    return waves, centres, stop


def read_kicks(waves, centres, stop, vdd):
    """The period and each kicked ring's phases and time shifts, read on r1's edges."""
    t = waves["time"]
    edges = {name: {kind: measure.crossings(t, waves[f"v(r1_{name})"], vdd / 2, kind) for kind in ("rise", "fall")}
             for name in ("ref", *(name for name, _, _ in KICKED))}
    reference = edges["ref"]["rise"]
    period = measure.edge_period(reference[(reference > centres[0]) & (reference < stop)])
    found = {}
    for name, _, _ in KICKED:
        lag_sets = [impulse.edge_lags(edges["ref"][kind], edges[name][kind], period) for kind in ("rise", "fall")]
        found[name] = {
            "phases": impulse.kick_phases(edges[name]["rise"], centres, period),
            "shifts": impulse.kick_shifts(lag_sets, centres, READ_AFTER * period, stop),
        }
    return period, found


def frozen_cycle(waves, vdd):
    """The unkicked ring's nodes and starving gates at FROZEN_POINTS phases of its last whole cycle
    (phase 0 at r1's rising edge), and each ring node's swing."""
    t = waves["time"]
    rises = measure.crossings(t, waves["v(r1_ref)"], vdd / 2, "rise")
    if rises.size < 3:
        raise BenchError("the unkicked ring made fewer than three cycles")
    phases = np.arange(FROZEN_POINTS) / FROZEN_POINTS
    times = rises[-2] + phases * (rises[-1] - rises[-2])
    values = {node: np.interp(times, t, waves[f"v({node}_ref)"]) for node in (*RING_NODES, "pb", "nb")}
    last = t >= rises[-4] if rises.size >= 4 else t >= rises[0]
    swings = {node: float(np.ptp(waves[f"v({node}_ref)"][last])) for node in RING_NODES}
    return phases, values, swings


# The ring frozen at points of its cycle

def frozen_noise(setup, code, vctrl, values):
    """Each ring node's white density at the carrier and flicker density at FLICKER_HZ (A^2/Hz), and its
    capacitance, with the nodes and starving gates held at each point's values. The held gates keep
    the bias path's noise out, since it is counted once, as a frequency noise."""
    body = fixed_controls(setup, code, vctrl) + [f"vvco_en vco_en 0 {setup.vdd}", *ring("f", setup.vdd)]
    for node in (*RING_NODES, "pb", "nb"):
        body.append(f"vf_{node} {node}_f 0 dc {values[node][0]:.6g} ac 0")
    body += [f"hs_{node} s_{node} 0 vf_{node} 1" for node in RING_NODES]
    control = ["set filetype=binary"]
    for point in range(FROZEN_POINTS):
        control += [f"alter vf_{node} dc={values[node][point]:.6g}" for node in (*RING_NODES, "pb", "nb")]
        control.append(f"echo point {point}")
        for node in RING_NODES:
            control += noise_control(f"v(s_{node})", f"vf_{node}", FROZEN_SWEEP, f"frozen_{point}_{node}.raw")
            # the node's capacitance to every held node at the carrier
            control += [f"alter vf_{node} ac=1", f"ac lin 1 {TARGET:g} {TARGET:g}",
                        f"let c_{node} = -imag(i(vf_{node})) / (2 * pi * {TARGET:g})", f"print c_{node}",
                        f"alter vf_{node} ac=0", "destroy all"]
    text = run_control(setup, "frozen", "\n".join(body), control, ahead=probe_oscillator(setup), klu=False)
    check_sparse(text, "frozen")
    capacitance = pump.read_points(text, FROZEN_POINTS, [f"c_{node}" for node in RING_NODES])
    white = {node: np.zeros(FROZEN_POINTS) for node in RING_NODES}
    flicker = {node: np.zeros(FROZEN_POINTS) for node in RING_NODES}
    slopes = []
    for point in range(FROZEN_POINTS):
        for node in RING_NODES:
            plot = noise_plot(setup, f"frozen_{point}_{node}.raw")
            parts = noise_parts(plot)
            f = plot["frequency"]
            at = {frequency: int(np.argmin(np.abs(np.log(f / frequency)))) for frequency in (TARGET, FLICKER_HZ)}
            if any(abs(f[index] / frequency - 1) > 1e-6 for frequency, index in at.items()):
                raise BenchError(f"the frozen sweep {FROZEN_SWEEP} misses {TARGET:g} or {FLICKER_HZ:g} Hz")
            wide, low = group_density(parts, "xf")
            white[node][point] = wide[at[TARGET]]
            flicker[node][point] = low[at[FLICKER_HZ]]
            decade = at[FLICKER_HZ]
            if 0 < decade < f.size - 1 and low[decade] > 0:
                slopes.append((math.log10(low[decade - 1] / low[decade + 1]) / math.log10(f[decade + 1] / f[decade - 1]),
                               low[decade]))
    capacitance = {node: np.array([point[f"c_{node}"] for point in capacitance]) for node in RING_NODES}
    for node, farads in capacitance.items():
        if not np.all(farads > 0):
            raise BenchError(f"ring node {node} shows a capacitance that is not positive at some point")
    weights = np.array([weight for _, weight in slopes])
    slope = float(np.sum([value for value, _ in slopes] * weights) / weights.sum()) if slopes else float("nan")
    return white, flicker, capacitance, slope


# Pump and filter

def pump_noise(setup, step, vctrl, duty):
    """The pump's current noise into vctrl in lock (A^2/Hz), from its noise with both sources on, as for
    the detector's reset overlap, each part scaled by the share of the time that it flows: white noise
    by the duty and flicker, which is slow against the reference, by the duty squared."""
    vdd = setup.vdd
    levels = {"cp_en": 1, "preset": 0, "preset_lo": 0, "preset_hi": 0, "up": 1, "upb": 0, "dn": 1, "dnb": 0,
              "icp0": step & 1, "icp1": step >> 1 & 1}
    body = [supplies(vdd), f"vbias_en bias_en 0 {vdd}",
            *(f"v{pin} {pin} 0 {vdd * level}" for pin, level in levels.items()),
            "xbias bias_en ibias_cp ibias_vco vmid vlo vhi VDDA VSS pll_bias",
            "rvco ibias_vco VDDA 60k",
            "xcp up upb dn dnb icp0 icp1 cp_en preset preset_lo preset_hi vmid vlo vhi ibias_cp vctrl VDDA VSS pll_cp",
            f"vhold vctrl 0 dc {vctrl:.6g} ac 1",
            "hsense sense 0 vhold 1",
            f".nodeset v(xcp.dump)={vctrl:.6g}"]
    control = ["set filetype=binary"] + noise_control("v(sense)", "vhold", BLOCK_SWEEP, "pump_noise.raw")
    check_sparse(run_control(setup, "pump_noise", "\n".join(body), control, klu=False), "pump_noise")
    plot = noise_plot(setup, "pump_noise.raw")
    parts = noise_parts(plot)
    white, flicker = (pump_part + bias_part for pump_part, bias_part in
                      zip(group_density(parts, "xcp"), group_density(parts, "xbias")))
    return plot["frequency"], duty * white + duty ** 2 * flicker


def filter_noise(setup, vctrl):
    """R1's noise as a current into vctrl (A^2/Hz), from the filter's own noise over its impedance, and
    the same from 4kT R1 for a check."""
    body = [supplies(setup.vdd), "xlf vctrl VSS pll_lf", "cw_vctrl vctrl VSS 10f",
            pump.oscillator_input(setup),
            # holds vctrl for the operating point, far above the filter's impedance over the sweep
            f"vhold hold 0 {vctrl:.6g}", "rhold hold vctrl 1e12",
            "iac VSS vctrl dc 0 ac 1"]
    control = ["set filetype=binary"] + noise_control("v(vctrl)", "iac", BLOCK_SWEEP, "filter_noise.raw")
    check_sparse(run_control(setup, "filter_noise", "\n".join(body), control, klu=False), "filter_noise")
    plot = noise_plot(setup, "filter_noise.raw")
    impedance = (plot["onoise_spectrum"] / plot["inoise_spectrum"]) ** 2
    return plot["frequency"], sum(group_density(noise_parts(plot), "xlf")) / impedance


def resistor_check(frequencies, density, r1, c1, celsius):
    """Largest relative difference of R1's current noise from 4kT R1 through C1 over the sweep."""
    omega = 2 * math.pi * np.asarray(frequencies)
    expected = 4 * BOLTZMANN * (celsius + 273.15) * r1 * (omega * c1) ** 2 / (1 + (omega * r1 * c1) ** 2)
    return float(np.max(np.abs(density / expected - 1)))


# The bench

def run_noise(setup):
    probe_oscillator(setup)

    # band and lock voltage at 1 GHz, and the ring's gains
    at_mid, share = band_scan(setup, TARGET)
    try:
        code = measure.nearest_band(at_mid, TARGET)
    except measure.MeasureError as error:
        raise BenchError(f"no band for {TARGET / 1e6:g} MHz: {error}") from None
    guess = float(np.clip(VMID + (TARGET / at_mid[code] - 1) / share, *WINDOW))
    points, found = tuning_run(setup, code, guess)
    # a guess from the band scan's straight line can miss the band's curve; one more run moves it
    if not min(found[:3]) <= TARGET <= max(found[:3]):
        slope = (found[2] - found[0]) / (points[2][0] - points[0][0])
        if not slope > 0:
            raise BenchError(f"band {code} does not rise with vctrl around {guess:.3f} V")
        guess = float(np.clip(points[1][0] + (TARGET - found[1]) / slope, *WINDOW))
        points, found = tuning_run(setup, code, guess)
    vctrl, kvco, gain_p, gain_n = lock_point(points, found)
    step = pump_code(code)
    print(f"info: band {code}, vctrl {vctrl:.4f} V at {TARGET / 1e6:g} MHz, {kvco / 1e6:.1f} MHz/V, pump step {step}",
          file=sys.stderr)

    # the loop's other parts
    currents = pump.pump_currents(setup)[step]
    icp = 0.5 * sum(currents)
    filter_ = model_params.filter_values(setup)
    overlap = model_params.detector_reset(setup, FREF)

    # sources
    frequencies, fm, ibias = bias_noise(setup, code, vctrl, {"pgate": gain_p, "ngate": gain_n})
    waves, centres, stop = kick_run(setup, code, vctrl, 1 / TARGET)
    period, kicked = read_kicks(waves, centres, stop, setup.vdd)
    if abs(1 / period / TARGET - 1) > CARRIER_TOLERANCE:
        raise BenchError(f"the kicked rings run at {1e-6 / period:.1f} MHz, over {100 * CARRIER_TOLERANCE:g} % "
                         f"from {TARGET / 1e6:g} MHz")
    linearity = impulse.linearity_error(kicked["k1"]["shifts"], kicked["h1"]["shifts"])
    if linearity > LINEARITY_TOLERANCE:
        raise BenchError(f"kicks of half the charge moved r1's phase {100 * linearity:.1f} % away from half as far, "
                         f"more than {100 * LINEARITY_TOLERANCE:g} %, so the kicks are not small")
    phases, held, swings = frozen_cycle(waves, setup.vdd)
    white, flicker, capacitance, slope = frozen_noise(setup, code, vctrl, held)
    pump_frequencies, pump_density = pump_noise(setup, step, vctrl, overlap * FREF)
    filter_frequencies, filter_density = filter_noise(setup, vctrl)
    edge_frequencies, edge_entries, stages = edges.edge_sources(setup)
    for other in (pump_frequencies, filter_frequencies, edge_frequencies):
        if other.shape != frequencies.shape or np.max(np.abs(other / frequencies - 1)) > 1e-9:
            raise BenchError("the block noise runs did not sweep the same frequencies")
    resistor = resistor_check(frequencies, filter_density, filter_["lf_r1_ohm"], filter_["lf_c1_f"],
                              float(_environment("SIGNOFF_TEMP")))
    if resistor > RESISTOR_TOLERANCE:
        raise BenchError(f"R1's noise from .noise is {100 * resistor:.1f} % from 4kT R1, more than "
                         f"{100 * RESISTOR_TOLERANCE:g} %, so the filter's noise run is not R1's")

    # budget
    ring_inputs = {}
    for name, node, _ in KICKED[:3]:
        qmax = float(np.mean(capacitance[node])) * swings[node]
        ring_inputs[node] = {
            "isf_phase": kicked[name]["phases"].tolist(),
            "isf": impulse.isf(kicked[name]["shifts"], period, KICK_CHARGE, qmax).tolist(),
            "noise_phase": phases.tolist(),
            "white_a2_per_hz": white[node].tolist(),
            "flicker_a2_per_hz": flicker[node].tolist(),
            "flicker_hz": FLICKER_HZ,
            "qmax_c": qmax,
        }
    inputs = {
        "carrier_hz": TARGET, "fref_hz": FREF, "divider": N,
        "loop": {"icp_a": icp, "kvco_hz_per_v": kvco, "r1_ohm": filter_["lf_r1_ohm"], "c1_f": filter_["lf_c1_f"],
                 "c2_f": filter_["lf_c2_f"]},
        "ring": ring_inputs,
        "frequency_hz": frequencies.tolist(),
        "frequency_noise_hz2_per_hz": {name: fm[name].tolist() for name in ("tuning", "floor", "bias")},
        "current_noise_a2_per_hz": {"pump": pump_density.tolist(), "r1": filter_density.tolist()},
        "edge_jitter": edge_entries,
    }
    path = setup.folder / "noise_inputs.json"
    path.write_text(json.dumps(inputs, indent=1) + "\n")
    try:
        result = noise_budget.budget(noise_budget.read(path))
    except noise_budget.BudgetError as error:
        raise BenchError(f"the noise budget: {error}") from None
    write_table(setup, result)

    seconds = result["jitter_s"]
    groups = group_jitter(seconds)
    figures = {"jitter_ps": result["total_jitter_s"] * 1e12}
    figures.update({f"jitter_{group}_ps": value * 1e12 for group, value in groups.items()})
    figures.update({f"jitter_{source}_ps": seconds[source] * 1e12 for source in ("bias", *GROUPS["edges"])})
    figures["jitter_vco_ps"] = math.hypot(seconds["ring"], seconds["tuning"], seconds["floor"]) * 1e12
    figures["jitter_vco_bias_ps"] = math.hypot(seconds["tuning"], seconds["floor"]) * 1e12
    one_mhz = int(np.argmin(np.abs(result["frequency"] - 1e6)))
    figures["ring_l_1mhz_dbc"] = 10 * math.log10(result["free"]["ring"][one_mhz])
    figures["osc_l_1mhz_dbc"] = 10 * math.log10(sum(values[one_mhz] for values in result["free"].values()))
    figures["ring_flicker_corner_khz"] = result["flicker_corner_hz"] / 1e3
    for node, values in result["nodes"].items():
        figures[f"isf_rms_{node}"] = values["isf_rms"]
        figures[f"isf_dc_{node}"] = values["isf_dc"]
        figures[f"isf_eff_rms_{node}"] = values["effective_rms"]
        figures[f"isf_eff_dc_{node}"] = values["effective_dc"]
        figures[f"qmax_{node}_fc"] = values["qmax"] * 1e15
        figures[f"device_flicker_corner_{node}_mhz"] = values["flicker_peak"] / values["white_peak"] / 1e6
    figures.update({
        "isf_linearity_pct": 100 * linearity,
        "flicker_slope": slope,
        "r1_noise_vs_4ktr_pct": 100 * resistor,
        "lock_band": code,
        "lock_vctrl_v": vctrl,
        "kvco_mhz_per_v": kvco / 1e6,
        "icp_ua": icp * 1e6,
        "overlap_ps": overlap * 1e12,
        "bandwidth_mhz": result["loop"].bandwidth() / 1e6,
        "ring_mhz": 1e-6 / period,
        "ibias_ua": ibias * 1e6,
        "gain_pgate_mhz_per_ua": gain_p / 1e12,
        "gain_ngate_mhz_per_ua": gain_n / 1e12,
    })
    for group, value in groups.items():
        if value * 1e12 > BUDGET_PS[group]:
            print(f"note: {GROUP_NAMES[group]} (jitter_{group}_ps) gives {value * 1e12:.2f} ps, over the plan's "
                  f"budget line of {BUDGET_PS[group]:g} ps")
    for stage in stages:
        print(f"info: edge {stage['instance']}.{stage['net']} ({stage['source']}): slew {stage['slew'] / 1e9:.1f} V/ns, "
              f"{stage['current'] * 1e6:.1f} uA, {math.sqrt(stage['white_s2']) * 1e15:.1f} fs rms per edge",
              file=sys.stderr)
    print("note: jitter_ps is an ESTIMATE from simulated sensitivities and device noise: the ring's impulse "
          "sensitivity from charge kicks, its devices' .noise at frozen points of its cycle, and .noise of the "
          "bias, pump and filter, each shaped by the loop. It is not a transient-noise run.")
    print("note: the monitor runs on VDDD behind the divider, and the ring on VDDA, so they share only VSS. The "
          "monitor's switching is periodic and shows as the reference spur (bench loop, monitor running), not as "
          "random jitter. Its devices' own noise reaches the ring only through the divider's load on ck, which "
          "this bench's rings carry as ck's gate load.")
    print("note: the receiver, detector, divider's clock path and retimer, and output buffer enter as edge jitter: "
          "each stage's noise current at its switching point, with its output held at mid-supply, over a ramp at "
          "the edge's own slew. The in-loop edges are "
          "referred to the detector's input and low-passed by the loop, the buffer's go straight to clk_out. "
          "The counter's own stages are not counted, since the retimer takes fb's edge from ck again.")
    return figures


def group_jitter(seconds):
    """Each group's jitter (s) from its sources' jitter, added in power."""
    missing = sorted({source for sources in GROUPS.values() for source in sources} - set(seconds))
    if missing:
        raise BenchError(f"the budget gave no jitter for {', '.join(missing)}")
    return {group: math.sqrt(sum(seconds[source] ** 2 for source in sources)) for group, sources in GROUPS.items()}


def write_table(setup, result):
    """The phase-noise curves as a text table in the run folder, for doc/plots/phase_noise.py: the
    free-running ring and oscillator, each group in lock and the total."""
    locked = {group: sum(result["locked"][source] for source in sources) for group, sources in GROUPS.items()}
    lines = [f"# generated by bench noise in {setup.folder}, {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}",
             "# L(f) in dBc/Hz: free-running ring and oscillator, then each group in lock and the total",
             "frequency_hz free_ring free_oscillator " + " ".join(locked) + " total"]
    free_oscillator = sum(result["free"].values())
    for index, frequency in enumerate(result["frequency"]):
        values = [result["free"]["ring"][index], free_oscillator[index],
                  *(curve[index] for curve in locked.values()), result["total"][index]]
        lines.append(f"{frequency:.6g} " + " ".join(f"{10 * math.log10(value):.3f}" for value in values))
    (setup.folder / "phase_noise.txt").write_text("\n".join(lines) + "\n")

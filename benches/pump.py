"""Charge pump: the replica amplifier's dump node, its currents, the preset hold, and the static phase error and offset charge of detector and pump."""

import math
import re
from collections import namedtuple

import numpy as np

import measure
from common import VMID, BenchError, logic, run_control, simulate, supplies

# points of the control window where the dump node is read
DUMP_POINTS = (0.45, 0.65, 0.85, 1.05, 1.25)

# the hold voltages of the static phase error, the first one seeds the search of the others
HOLDS = (0.85, 0.45, 1.25)

# At 62.5 MHz the loop runs at 1 GHz, where it picks the smallest pump step (20 uA). Fixed
# charge errors weigh most there. 31.25 MHz with its 40 uA step gave 23 ps against 30 ps at tt,
# and the longer cycle alone moved the figure by under 0.2 ps at ff, 125 C.
FREF = 62.5e6
PUMP_CODE = 0
PUMP_CURRENT = 20e-6

# Each run repeats one skew for three reference cycles and reads the last. The first cycle
# starts from the operating point, and the replica amplifier needs a cycle to reach its
# periodic state after a pulse.
CYCLES = 3
START = 2e-9
EDGE = 200e-12
RUNS_PER_HOLD = 4
FIRST_STEP = (10e-12, 100e-12)
CLOSE_ENOUGH = 5e-12

# ngspice puts a time point on every corner of a PWL source. This one is connected to nothing
# but a resistor and gives 10 ps steps from just before each rising edge until the pulses are
# over, so the quiet rest of the cycle can run on 200 ps steps.
GRID_STEP = 10e-12
GRID_SPAN = (-0.2e-9, 1.0e-9)
MAX_STEP = 200e-12

# the retimer's output inverter in pll_div, and one more of the same ahead of it
FEEDBACK_DRIVER = """.subckt feedback_driver a y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
xna mid a vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
xpb y mid vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
xnb y mid vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
.ends"""

# Oscillator input

# Copied as it runs, because with vco_en low MNVS opens and vctrl sees the bare channel (231 fF against 76 fF at 0.85 V, tt)
Element = namedtuple("Element", "name kind nodes model rest")
FET_MODEL = re.compile(r"(?i)sky130_fd_pr__([np])fet_\w+")
RAILS = {"vdda": "VDDA", "vss": "VSS"}


def cell_elements(netlist, cell):
    """Ports and elements of a subcircuit in netlist text, each element with its nodes, model and the
    rest of its line."""
    text = netlist.replace("\n+", " ")
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*", text)
    if not body:
        raise BenchError(f"no {cell} in the netlist")
    lines = body[0].split("\n")
    ports = lines[0].split()[2:]
    elements = []
    for line in lines[1:-1]:
        # Magic ends some lines with a comment after $
        line = re.sub(r"\s\$.*", "", line).strip()
        if not line or line[0] in "*.":
            continue
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "x":
            head = 1
            while head < len(fields) and "=" not in fields[head]:
                head += 1
            if head < 3:
                raise BenchError(f"no nodes and model on {line!r} in {cell}")
            nodes, model, rest = fields[1:head - 1], fields[head - 1], fields[head:]
        elif kind in "cr":
            nodes, model, rest = fields[1:3], "", fields[3:]
        elif kind == "m":
            nodes, model, rest = fields[1:5], fields[5], fields[6:]
        else:
            raise BenchError(f"{cell} holds {fields[0]}, an element the bench does not read")
        elements.append(Element(fields[0], kind, [node.lower() for node in nodes], model, " ".join(rest)))
    return ports, elements


def hangs_on_rails(elements, device, node):
    """Whether every other element on node, capacitors aside, reaches only node and the rails."""
    others = [element for element in elements if element is not device and element.kind != "c" and node in element.nodes]
    return bool(others) and all(set(element.nodes) <= {node, *RAILS} for element in others)


def oscillator_input_text(netlist):
    """Subcircuit oscillator_input (vctrl VDDA VSS) that loads vctrl as pll_vco does with its ring running.

    Every device with its gate on vctrl is copied with its drain on the far rail and its bulk as in
    the cell, and so is everything that hangs on its source, provided it reaches only the rails.
    Capacitors from vctrl or a source to another net go to VSS."""
    ports, elements = cell_elements(netlist, "pll_vco")
    if "vctrl" not in (port.lower() for port in ports):
        raise BenchError(f"pll_vco has no vctrl among its ports {ports}")
    gates = [element for element in elements if FET_MODEL.fullmatch(element.model) and element.nodes[1] == "vctrl"]
    if not gates:
        raise BenchError("no device of pll_vco has its gate on vctrl")

    names = {"vctrl": "vctrl", **RAILS}
    sources = set()
    for device in gates:
        drain, _, source, bulk = device.nodes
        # an extracted netlist may name the channel's ends either way round
        if not hangs_on_rails(elements, device, source) and hangs_on_rails(elements, device, drain):
            drain, source = source, drain
        rail = "VDDA" if FET_MODEL.fullmatch(device.model)[1].lower() == "n" else "VSS"
        if "vctrl" in (drain, source) or names.get(drain, rail) != rail or drain in sources:
            raise BenchError(f"{device.name} of pll_vco has its drain on {drain}, which the bench can't hold at {rail}")
        names[drain] = rail
        if source not in names:
            sources.add(source)
            names[source] = source
        if bulk not in RAILS and bulk not in sources:
            raise BenchError(f"{device.name} of pll_vco has its bulk on {bulk}, not on a rail or its source")

    lines = [".subckt oscillator_input vctrl VDDA VSS"]
    kept = sources | {"vctrl"}
    for element in elements:
        if element not in gates and not kept & set(element.nodes):
            continue
        if element in gates or all(node in names for node in element.nodes):
            nodes = [names[node] for node in element.nodes]
        elif element.kind == "c":
            nodes = [names.get(node, "VSS") for node in element.nodes]
        else:
            raise BenchError(f"{element.name} of pll_vco joins vctrl or the V-to-I's source to "
                             f"{', '.join(node for node in element.nodes if node not in names)}, so its load can't be copied")
        lines.append(" ".join([element.name, *nodes, *([element.model] if element.model else []), element.rest]).rstrip())
    lines.append(".ends")
    return "\n".join(lines)


def oscillator_input(setup):
    """Deck lines that load vctrl with pll_vco's input, read from the bench's own netlist once a run."""
    if not hasattr(setup, "oscillator_input"):
        text = setup.netlist.read_text()
        if not re.search(r"(?im)^\.subckt\s+pll_vco\b", text):
            raise BenchError(f"no pll_vco in {setup.netlist}, whose input loads vctrl: the bench must list pll_vco among its cells")
        setup.oscillator_input = oscillator_input_text(text)
    return setup.oscillator_input + "\nxoscin vctrl VDDA VSS oscillator_input"


# Dump node

def dump_offset(setup, code=3):
    """Worst |dump - vctrl| over the control window, at the largest pump step, detector idle."""
    # Between pulses the dump node sits at its DC offset. In the detector-and-pump runs at ss, ff
    # and both crossings it matched this operating point within 0.2 mV. One pump is held at each
    # point in turn, every operating point starting from the one before.
    vdd = setup.vdd
    body = [
        supplies(vdd),
        logic("bias_en", 1, vdd),
        logic("cp_en", 1, vdd),
        logic("icp0", code & 1, vdd),
        logic("icp1", code >> 1 & 1, vdd),
        logic("preset", 0, vdd),
        logic("preset_lo", 0, vdd),
        logic("preset_hi", 0, vdd),
        logic("up", 0, vdd),
        logic("upb", 1, vdd),
        logic("dn", 0, vdd),
        logic("dnb", 1, vdd),
        "xbias bias_en ibias_cp ibias_vco vmid vlo vhi VDDA VSS pll_bias",
        "rvco ibias_vco VDDA 60k",
        "xcp up upb dn dnb icp0 icp1 cp_en preset preset_lo preset_hi vmid vlo vhi ibias_cp vctrl VDDA VSS pll_cp",
        f"vhold vctrl 0 {DUMP_POINTS[0]}",
        f".nodeset v(xcp.dump)={DUMP_POINTS[0]}",
    ]
    control = []
    for index, hold in enumerate(DUMP_POINTS):
        control += [f"alter vhold dc={hold}", "op", f"echo point {index}", "print v(xcp.dump)"]
    text = run_control(setup, "dump", "\n".join(body), control)
    points = read_points(text, len(DUMP_POINTS), ["v(xcp.dump)"])
    return measure.worst_abs([point["v(xcp.dump)"] - hold for point, hold in zip(points, DUMP_POINTS)])


# Pump currents

def pump_currents(setup):
    """UP and DN current of every step into vctrl held at vmid, through the steering switches."""
    # One operating point a step and side, each starting from the one before. A transient that
    # steps the code needs over 200 ns a step for the branch gates and the shared bias to settle.
    vdd = setup.vdd
    pins = ("up", "upb", "dn", "dnb", "icp0", "icp1")
    body = [supplies(vdd), logic("bias_en", 1, vdd), logic("cp_en", 1, vdd), logic("preset", 0, vdd),
            logic("preset_lo", 0, vdd), logic("preset_hi", 0, vdd), *(logic(pin, 0, vdd) for pin in pins),
            "xbias bias_en ibias_cp ibias_vco vmid vlo vhi VDDA VSS pll_bias",
            "rvco ibias_vco VDDA 60k",
            "xcp up upb dn dnb icp0 icp1 cp_en preset preset_lo preset_hi vmid vlo vhi ibias_cp vctrl VDDA VSS pll_cp",
            f"vhold vctrl 0 {VMID}",
            f".nodeset v(xcp.dump)={VMID}"]
    control, points = [], []
    for code in range(4):
        for side in ("up", "dn"):
            # the side that is not measured has both of its switches off
            if side == "up":
                levels = {"up": 1, "upb": 0, "dn": 0, "dnb": 0}
            else:
                levels = {"up": 1, "upb": 1, "dn": 1, "dnb": 0}
            levels.update(icp0=code & 1, icp1=code >> 1 & 1)
            control += [f"alter v{pin}_src dc={vdd if level else 0}" for pin, level in levels.items()]
            control += ["op", f"echo point {len(points)}", "print i(vhold)"]
            points.append((code, side))
    text = run_control(setup, "pump_currents", "\n".join(body), control)
    values = read_points(text, len(points), ["i(vhold)"])
    found = {}
    for (code, side), value in zip(points, values):
        # current into the hold source is the pump's UP current, out of it the DN current
        found[code, side] = value["i(vhold)"] if side == "up" else -value["i(vhold)"]
    currents = {}
    for code in range(4):
        up, dn = found[code, "up"], found[code, "dn"]
        if not (up > 0 and dn > 0):
            raise BenchError(f"step {code}: UP {up * 1e6:.2f} uA and DN {dn * 1e6:.2f} uA, both should flow, UP into vctrl and DN out of it")
        currents[code] = (up, dn)
    return currents


# Preset hold

# The search holds each selection for 8 + 32 cycles of the 62.5 MHz reference, and must settle in the first 8.
PRESET_HOLD = 40 / 62.5e6
PRESET_BAND = 5e-3
# selections after the first vmid hold, as (preset_lo, preset_hi)
PRESET_STEPS = (("high", (0, 1)), ("mid", (0, 0)), ("low", (1, 0)))
PRESET_START = 400e-9
# A test current of the largest pump step into the held vctrl gives the buffer's output resistance.
# It is stepped in the first vmid hold, where C1 sits at the vmid of the operating point and draws
# no current through R1. The buffer rings for about 100 ns after the step, so the reading waits 180 ns.
TEST_CURRENT = 40e-6
TEST_WINDOW = (40e-9, 240e-9)
TEST_SETTLE = 180e-9
TEST_AVERAGE = 20e-9


def preset_figures(setup):
    """vctrl held at each selection, the buffer's output resistance and the worst settling time."""
    vdd = setup.vdd
    edges = [PRESET_START + index * PRESET_HOLD for index in range(len(PRESET_STEPS))]
    # the run goes a little past the last hold, so that its end is inside the data
    stop = edges[-1] + PRESET_HOLD + 5e-9
    selects = []
    for bit, pin in enumerate(("preset_lo", "preset_hi")):
        points, level = ["0 0"], 0
        for edge, (_, select) in zip(edges, PRESET_STEPS):
            points += [f"{edge:.9g} {level}", f"{edge + 100e-12:.9g} {vdd * select[bit]}"]
            level = vdd * select[bit]
        selects.append(f"v{pin}_src {pin}_src 0 pwl({' '.join(points)})\nr{pin} {pin}_src {pin} 100")
    start, end = TEST_WINDOW
    body = [
        supplies(vdd),
        logic("bias_en", 1, vdd),
        logic("cp_en", 1, vdd),
        logic("icp0", 0, vdd),
        logic("icp1", 0, vdd),
        logic("preset", 1, vdd),
        *selects,
        logic("up", 0, vdd),
        logic("upb", 1, vdd),
        logic("dn", 0, vdd),
        logic("dnb", 1, vdd),
        "xbias bias_en ibias_cp ibias_vco vmid vlo vhi VDDA VSS pll_bias",
        "cw_ibcp ibias_cp VSS 8f",
        "cw_ibvco ibias_vco VSS 8f",
        "cw_vmid vmid VSS 8f",
        "cw_vlo vlo VSS 8f",
        "cw_vhi vhi VSS 8f",
        "rvco ibias_vco VDDA 60k",
        "xcp up upb dn dnb icp0 icp1 cp_en preset preset_lo preset_hi vmid vlo vhi ibias_cp vctrl VDDA VSS pll_cp",
        "xlf vctrl VSS pll_lf",
        "cw_vctrl vctrl VSS 10f",
        oscillator_input(setup),
        f"itest VSS vctrl pwl(0 0 {start:.9g} 0 {start + 100e-12:.9g} {TEST_CURRENT} {end:.9g} {TEST_CURRENT} {end + 100e-12:.9g} 0)",
    ]
    waves = simulate(setup, "preset", "\n".join(body), ["v(vctrl)", "v(xlf.vc1)"], stop=stop, step=1e-9)
    time, vctrl = waves["time"], waves["v(vctrl)"]

    figures = {"preset_r_ohm": step_resistance(time, vctrl, start, start + TEST_SETTLE, TEST_AVERAGE, TEST_CURRENT)}
    settles = []
    for edge, (name, _) in zip(edges, PRESET_STEPS):
        settles.append(settle_time(time, vctrl, edge, edge + PRESET_HOLD, PRESET_BAND))
        # a hold that still moves at the end of the count has no held value
        late = (time >= edge + PRESET_HOLD - 100e-9) & (time <= edge + PRESET_HOLD)
        if np.ptp(vctrl[late]) > PRESET_BAND:
            raise BenchError(f"vctrl moved {np.ptp(vctrl[late]) * 1e3:.1f} mV in the last 100 ns of the {name} hold, so the preset does not hold it")
        figures[f"preset_{name}_v"] = float(np.interp(edge + PRESET_HOLD, time, vctrl))
    figures["preset_settle_s"] = max(settles)
    return figures


# Static phase error

def run_pfdcp(setup):
    figures = {}
    zeros = []
    source_skew, slope = 0.0, PUMP_CURRENT
    for hold in HOLDS:
        zero, source_skew, slope = balance(setup, hold, source_skew, slope)
        zeros.append(zero)
        figures[f"spe_{hold:.2f}_ps".replace(".", "v")] = zero * 1e12
    figures["spe_ps"] = measure.worst_abs(zeros) * 1e12
    return figures


def balance(setup, hold, source_skew, slope):
    """Skew at the detector's pins that gives zero net pump charge per cycle with vctrl at hold.

    Returns that skew, the source skew that gives it, and the charge's slope in amperes."""
    points = []
    for attempt in range(RUNS_PER_HOLD):
        skew, charge, path = pump_cycle(setup, hold, source_skew, f"pfdcp_{hold:.2f}_{attempt}")
        points.append((skew, charge))
        if len(points) == 1:
            # Newton step on the slope that the last hold voltage measured
            step = -charge / slope
            if abs(step) < 2e-12:
                return skew + step, source_skew + step, slope
            target = skew + math.copysign(min(max(abs(step), FIRST_STEP[0]), FIRST_STEP[1]), step)
        else:
            target, slope = zero_skew(points[-2:])
            if not 0.3 * PUMP_CURRENT < slope < 3 * PUMP_CURRENT:
                raise BenchError(f"pump charge moves {slope * 1e6:.2f} uA per unit skew at vctrl {hold} V, "
                                 f"not near the {PUMP_CURRENT * 1e6:.0f} uA step: the detector or pump is not switching")
            if min(abs(target - point[0]) for point in points) < CLOSE_ENOUGH:
                return target, target + path, slope
        source_skew = target + path
    raise BenchError(f"no zero of the pump charge within {RUNS_PER_HOLD} runs at vctrl {hold} V: "
                     + ", ".join(f"{skew * 1e12:.1f} ps gives {charge * 1e15:.3f} fC" for skew, charge in points))


def detector_and_pump(vdd, period, edges, fb_shift, step):
    """Deck lines of the receiver, detector, bias and the pump's controls as pll_core holds them, with
    the reference rising at edges and the feedback fb_shift after it, and a grid of small pulses that
    keeps ngspice's steps short around each edge. The pump itself is the caller's line."""
    grid = []
    for edge in edges:
        count = int(round((GRID_SPAN[1] - GRID_SPAN[0]) / GRID_STEP))
        grid += [f"{edge + GRID_SPAN[0] + index * GRID_STEP:.12g} {index % 2 * 1e-3}" for index in range(count + 1)]
    return [
        FEEDBACK_DRIVER,
        supplies(vdd),

        # reference through the receiver, feedback through the retimer's drive
        f"vref ref_src 0 {pulse_train(edges, vdd, period)}",
        "rref ref_src ref_in 50",
        "xrefbuf ref_in ref_clk VDDD VSS pll_refbuf",
        "cw_ref ref_clk VSS 12f",
        "cmon_ref ref_clk VSS 8f",
        f"vfb fb_src 0 {pulse_train([edge + fb_shift for edge in edges], vdd, period)}",
        "rfb fb_src fb_in 50",
        "xfb fb_in fb VDDD VSS feedback_driver",
        "cw_fb fb VSS 6f",

        # detector and pump
        "xpfd ref_clk fb up upb dn dnb VDDD VSS pll_pfd",
        "cw_up up VSS 3f",
        "cw_upb upb VSS 3f",
        "cw_dn dn VSS 3f",
        "cw_dnb dnb VSS 3f",
        logic("bias_en", 1, vdd),
        logic("cp_en", 1, vdd),
        logic("icp0", step & 1, vdd),
        logic("icp1", step >> 1 & 1, vdd),
        logic("preset", 0, vdd),
        logic("preset_lo", 0, vdd),
        logic("preset_hi", 0, vdd),
        "xbias bias_en ibias_cp ibias_vco vmid vlo vhi VDDA VSS pll_bias",
        "cw_ibcp ibias_cp VSS 8f",
        "cw_ibvco ibias_vco VSS 8f",
        "cw_vmid vmid VSS 8f",
        "cw_vlo vlo VSS 8f",
        "cw_vhi vhi VSS 8f",
        "rvco ibias_vco VDDA 60k",
        f"vgrid grid 0 pwl(0 0 {' '.join(grid)})",
        "rgrid grid 0 1k",
    ]


def pump_cycle(setup, hold, source_skew, name):
    """One run at a fixed skew. Returns the skew at the detector's pins, the charge into vctrl over
    the last cycle, and the difference between the source skew and the pin skew."""
    vdd, period = setup.vdd, 1 / FREF
    edges = [START + index * period for index in range(CYCLES)]
    last = edges[-1]
    stop = last + 0.75 * period
    body = detector_and_pump(vdd, period, edges, source_skew, PUMP_CODE) + [
        "xcp up upb dn dnb icp0 icp1 cp_en preset preset_lo preset_hi vmid vlo vhi ibias_cp cp_out VDDA VSS pll_cp",

        # filter and oscillator input on vctrl, the pump's charge read between them
        "vam cp_out vctrl 0",
        "xlf vctrl VSS pll_lf",
        "cw_vctrl vctrl VSS 10f",
        oscillator_input(setup),
        f".ic v(vctrl)={hold} v(xlf.vc1)={hold}",
        # Without a guess for the amplifier's nodes the operating point failed at 0.45 V in one
        # mismatch sample, and ngspice's fallback let vctrl fall to ground.
        f".nodeset v(xcp.dump)={hold} v(xcp.inp)={hold}",
    ]
    waves = simulate(setup, name, "\n".join(body), ["v(ref_clk)", "v(fb)", "i(vam)", "v(vctrl)"], stop=stop + 50e-12, step=MAX_STEP)
    start, end = last - 0.25 * period, last + 0.75 * period
    time = waves["time"]
    skew = rising_edge(time, waves["v(fb)"], vdd / 2, start, end) - rising_edge(time, waves["v(ref_clk)"], vdd / 2, start, end)
    held = float(np.interp(end, time, waves["v(vctrl)"]))
    if abs(held - hold) > 2e-3:
        raise BenchError(f"vctrl ended at {held:.4f} V in {name}, not held at {hold} V")
    return skew, window_charge(time, waves["i(vam)"], start, end), source_skew - skew


# Offset charge

# The offset run holds ref_clk and fb together for two cycles and reads the second, which is
# within 0.5 % of the fifth at tt. fb's source is delayed by the receiver's lag over the feedback
# driver (27 to 39 ps at the three corners, pfdcp at 0.85 V), and the few picoseconds left at
# the pins are taken out with the step's nominal current.
OFFSET_CYCLES = 2
OFFSET_PATH = 32e-12
OFFSET_RESIDUAL = 15e-12


def offset_charge(setup, vctrl, step, fref=FREF):
    """Net charge per reference cycle that the detector and pump put into vctrl held at vctrl, with
    ref_clk and fb together at the detector's pins and the pump at step (C, toward up)."""
    vdd, period = setup.vdd, 1 / fref
    edges = [START + index * period for index in range(OFFSET_CYCLES)]
    stop = edges[-1] + 0.75 * period
    body = detector_and_pump(vdd, period, edges, OFFSET_PATH, step) + [
        "xcp up upb dn dnb icp0 icp1 cp_en preset preset_lo preset_hi vmid vlo vhi ibias_cp vctrl VDDA VSS pll_cp",
        "cw_vctrl vctrl VSS 10f",
        f"vhold vctrl 0 {vctrl:.6g}",
        f".nodeset v(xcp.dump)={vctrl:.6g} v(xcp.inp)={vctrl:.6g}",
    ]
    waves = simulate(setup, f"offset_{vctrl:.3f}_{step}", "\n".join(body), ["v(ref_clk)", "v(fb)", "i(vhold)"],
                     stop=stop + 50e-12, step=MAX_STEP)
    time = waves["time"]
    start, end = edges[-1] - 0.25 * period, edges[-1] + 0.75 * period
    skew = rising_edge(time, waves["v(fb)"], vdd / 2, start, end) - rising_edge(time, waves["v(ref_clk)"], vdd / 2, start, end)
    return zero_skew_charge(skew, window_charge(time, waves["i(vhold)"], start, end), step)


def zero_skew_charge(skew, charge, step):
    """A cycle's charge moved to zero skew at the pins along the nominal current of step."""
    if not (math.isfinite(skew) and math.isfinite(charge)):
        raise measure.MeasureError(f"skew {skew!r} s and charge {charge!r} C must be finite")
    if step not in range(4):
        raise measure.MeasureError(f"pump step {step!r} is not 0 to 3")
    if abs(skew) > OFFSET_RESIDUAL:
        raise measure.MeasureError(f"fb reached the detector {skew * 1e12:.1f} ps from ref_clk, more than "
                                   f"{OFFSET_RESIDUAL * 1e12:.0f} ps off, so the offset run's path is wrong")
    return charge - PUMP_CURRENT * (1 + step / 3) * skew


def pulse_train(rises, vdd, period):
    """A PWL clock with 200 ps edges, high for half a period from each rise."""
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.12g} 0", f"{rise + EDGE:.12g} {vdd}",
                   f"{rise + period / 2:.12g} {vdd}", f"{rise + period / 2 + EDGE:.12g} 0"]
    return f"pwl({' '.join(points)})"


# Measurements

def _checked(t, y):
    try:
        time, values = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"waveform is not numeric: {error}") from None
    if time.ndim != 1 or values.shape != time.shape or time.size < 2:
        raise measure.MeasureError(f"waveform needs two matching series of at least 2 points, got {time.shape} and {values.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise measure.MeasureError("waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time must rise")
    return time, values


def _inside(time, start, stop):
    if not (math.isfinite(start) and math.isfinite(stop)) or start >= stop:
        raise measure.MeasureError(f"window {start:g} s to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise measure.MeasureError(f"window {start:g} s to {stop:g} s leaves the data ({time[0]:g} s to {time[-1]:g} s)")


def rising_edge(t, v, level, start, stop):
    """Time of the one rising crossing of level inside [start, stop]."""
    time, values = _checked(t, v)
    _inside(time, start, stop)
    edges = measure.crossings(time, values, level, "rise")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size != 1:
        raise measure.MeasureError(f"{inside.size} rising crossings of {level:g} in {start:g} s to {stop:g} s, exactly one expected")
    return float(inside[0])


def window_charge(t, i, start, stop):
    """Integral of i over [start, stop], trapezoids on the simulator's points with the ends interpolated."""
    time, current = _checked(t, i)
    _inside(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, current)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)))


def zero_skew(points):
    """Skew where the line through two (skew, charge) points crosses zero charge, and its slope."""
    if len(points) != 2:
        raise measure.MeasureError(f"two (skew, charge) points needed, got {len(points)}")
    (skew0, charge0), (skew1, charge1) = [(float(skew), float(charge)) for skew, charge in points]
    if not all(map(math.isfinite, (skew0, charge0, skew1, charge1))):
        raise measure.MeasureError("a skew or charge is not finite")
    if skew0 == skew1:
        raise measure.MeasureError(f"both points sit at {skew0:g} s, so they give no slope")
    slope = (charge1 - charge0) / (skew1 - skew0)
    if not slope > 0:
        raise measure.MeasureError(f"charge falls with a later feedback edge (slope {slope:g} A), so UP and DN are swapped")
    return skew0 - charge0 / slope, slope


def settle_time(t, v, start, stop, band):
    """Time from start until v stays within band of its value at stop."""
    time, values = _checked(t, v)
    _inside(time, start, stop)
    if not band > 0:
        raise measure.MeasureError(f"settling band {band:g} must be positive")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    error = np.abs(np.interp(grid, time, values) - np.interp(stop, time, values))
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # the last sample outside the band is never the one at stop, whose error is zero
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(grid[last] + fraction * (grid[last + 1] - grid[last]) - start)


def step_resistance(t, v, step, settled, average, current):
    """Change of v under a current step into the node at step, over the current: the mean of v over
    the average before the step against the mean over the average that ends at settled."""
    time, values = _checked(t, v)
    if not current > 0 or not average > 0 or not settled - average > step:
        raise measure.MeasureError(f"current {current:g} A, average {average:g} s and settling from {step:g} s to {settled:g} s do not make a measurement")
    before, after = (step - average, step), (settled - average, settled)
    for window in (before, after):
        _inside(time, *window)

    def mean(window):
        grid = np.linspace(*window, 201)
        return float(np.mean(np.interp(grid, time, values)))

    resistance = (mean(after) - mean(before)) / current
    if not resistance > 0:
        raise measure.MeasureError(f"the node moved {resistance * current * 1e3:.3f} mV against a current of {current * 1e6:.1f} uA into it")
    return resistance


def read_points(text, count, signals):
    """Values printed after each "point N" line of ngspice's output, as one name -> value dict a point."""
    points, current = [], None
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 2 and words[0] == "point":
            if words[1] != str(len(points)):
                raise measure.MeasureError(f"point {words[1]} where point {len(points)} was due")
            current = {}
            points.append(current)
        elif len(words) == 3 and words[1] == "=" and current is not None and words[0].lower() in signals:
            name = words[0].lower()
            if name in current:
                raise measure.MeasureError(f"{name} printed twice at point {len(points) - 1}")
            try:
                current[name] = float(words[2])
            except ValueError:
                raise measure.MeasureError(f"{name} = {words[2]!r} at point {len(points) - 1} is not a number") from None
    if len(points) != count:
        raise measure.MeasureError(f"{len(points)} points printed, {count} expected")
    for index, point in enumerate(points):
        missing = [name for name in signals if name not in point]
        if missing:
            raise measure.MeasureError(f"point {index} lacks {', '.join(missing)}")
        if not all(math.isfinite(value) for value in point.values()):
            raise measure.MeasureError(f"point {index} holds a value that is not finite")
    return points

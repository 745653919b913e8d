"""The oscillator's floor filter: settling through the band search, the step when its bypass opens, and leakage."""

import re

import numpy as np

import measure
from common import VMID, BenchError, logic, run_control, simulate, supplies
from oscillator import plain_oscillator
from pump import FET_MODEL, cell_elements, read_points

# The sequencer's timing at 62.5 MHz: vco_en after 16 reference cycles of bias, the first count of
# 32 cycles after 56
REFERENCE = 62.5e6
BIAS_AT = 0.1e-6
VCO_AT = BIAS_AT + 16 / REFERENCE
COUNT_AT = BIAS_AT + 56 / REFERENCE
COUNT_END = COUNT_AT + 32 / REFERENCE
# cp_en rises well after the floor has settled with the bypass closed
PUMP_AT = BIAS_AT + 1.7e-6
STOP = PUMP_AT + 0.35e-6
# windows before and after the bypass opens, clear of its edge and of the count
BEFORE = (PUMP_AT - 0.25e-6, PUMP_AT)
AFTER = (PUMP_AT + 0.05e-6, PUMP_AT + 0.3e-6)
STEP = 20e-12
# the heaviest band runs slowest, so the 2 us run stays cheap
CODE = 15
# the replica's drain, near the floor source's own
REPLICA_DRAIN = 0.8
LEAKAGE_CELSIUS = 125
FILTER_NODE = "nmf"
MIRROR_NODE = "nmin"


def floor_sources(netlist):
    """Lines of the floor's source devices (the FETs gated by the filter node with their drain off
    the rails), renamed and rewired as replicas gated by gate, draining into drain."""
    _, elements = cell_elements(netlist, "pll_vco")
    if not any(FILTER_NODE in element.nodes for element in elements):
        raise BenchError(f"pll_vco has no net {FILTER_NODE}, the floor filter's node")
    # an extracted netlist may name the channel's ends either way round
    found = [element for element in elements if FET_MODEL.fullmatch(element.model)
             and element.nodes[1] == FILTER_NODE and {element.nodes[0], element.nodes[2]} - {"vdda", "vss"}]
    if not found:
        raise BenchError(f"no device of pll_vco has its gate on {FILTER_NODE} and its drain off the rails")
    if any("vss" not in (element.nodes[0], element.nodes[2]) or element.nodes[3] != "vss" for element in found):
        raise BenchError("a floor source of pll_vco has its source or bulk off VSS")
    return found


def replica(found, label, gate, drain):
    return [f"x{label}{index} {drain} {gate} VSS VSS {element.model} {element.rest}"
            for index, element in enumerate(found)]


def settle_deck(setup, found):
    vdd = setup.vdd
    return [
        supplies(vdd),
        "xdecap_a VDDA VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=24 m=24",
        f"vbias_en bias_en_src 0 pwl(0 0 {BIAS_AT:.6g} 0 {BIAS_AT + 100e-12:.6g} {vdd})",
        "rbias_en bias_en_src bias_en 100",
        f"vvco_en vco_en_src 0 pwl(0 0 {VCO_AT:.6g} 0 {VCO_AT + 100e-12:.6g} {vdd})",
        "rvco_en vco_en_src vco_en 100",
        f"vcp_en cp_en_src 0 pwl(0 0 {PUMP_AT:.6g} 0 {PUMP_AT + 100e-12:.6g} {vdd})",
        "rcp_en cp_en_src cp_en 100",
        *(logic(f"band{bit}", CODE >> bit & 1, vdd) for bit in range(4)),
        f"vctrl vctrl 0 {VMID}",
        "xbias bias_en ibias_cp ibias_vco vmid vlo vhi VDDA VSS pll_bias",
        "rcp ibias_cp VDDA 60k",
        "xvco vctrl band0 band1 band2 band3 vco_en cp_en ibias_vco ck VDDA VSS pll_vco",
        "cw_ck ck VSS 8f",
        # a replica of the floor source reads its current from the filter node alone
        f"bgate gate_a 0 v=v(xvco.{FILTER_NODE})",
        f"vrep_a drain_a 0 {REPLICA_DRAIN}",
        *replica(found, "rep_a", "gate_a", "drain_a"),
    ]


def ring_frequency(times, ck, level, window):
    rises = measure.crossings(times, ck, level, "rise")
    inside = rises[(rises >= window[0]) & (rises <= window[1])]
    if len(inside) < 10:
        raise BenchError(f"{len(inside)} ring cycles between {window[0] * 1e6:.3f} and {window[1] * 1e6:.3f} us")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def mean_between(times, values, window):
    _, resampled = measure.resample(times, values, window[0], window[1], 200)
    return float(np.mean(resampled))


def filter_values(setup, found):
    """The floor filter's corner in Hz at the corner's temperature, and the floor's error at
    LEAKAGE_CELSIUS with the bypass open, from the filter node's drop across its resistor: a replica
    on the filter node against one on the mirror's node."""
    vdd = setup.vdd
    body = [
        supplies(vdd),
        logic("bias_en", 1, vdd), logic("vco_en", 0, vdd), logic("cp_en", 1, vdd),
        *(logic(f"band{bit}", 0, vdd) for bit in range(4)),
        f"vctrl vctrl 0 {VMID}",
        "xbias bias_en ibias_cp ibias_vco vmid vlo vhi VDDA VSS pll_bias",
        "rcp ibias_cp VDDA 60k",
        "xvco vctrl band0 band1 band2 band3 vco_en cp_en ibias_vco ck VDDA VSS pll_vco",
        f"bgate gate_a 0 v=v(xvco.{FILTER_NODE})",
        f"bgate_b gate_b 0 v=v(xvco.{MIRROR_NODE})",
        f"vrep_a drain_a 0 {REPLICA_DRAIN}",
        f"vrep_b drain_b 0 {REPLICA_DRAIN}",
        *replica(found, "rep_a", "gate_a", "drain_a"),
        *replica(found, "rep_b", "gate_b", "drain_b"),
        # ngspice takes the flattened name of an inner node, so the filter is driven from its input
        f"iinj 0 xvco.{MIRROR_NODE} dc 0 ac 1u",
    ]
    control = ["ac dec 40 100 1e6", f"let gain = mag(v(xvco.{FILTER_NODE}) / v(xvco.{MIRROR_NODE}))",
               "meas ac corner when gain=0.7071 fall=1",
               f"option temp={LEAKAGE_CELSIUS}", "op", "echo point 0", "print i(vrep_a) i(vrep_b)"]
    text = run_control(setup, "floor_filter", "\n".join(body), control)
    corner = re.search(r"(?m)^corner\s*=\s*(\S+)", text)
    if not corner:
        raise BenchError("the floor filter's gain never falls to 0.707 below 1 MHz")
    point = read_points(text, 1, ["i(vrep_a)", "i(vrep_b)"])[0]
    if not point["i(vrep_b)"] < 0:
        raise BenchError("the floor's replica carries no current at the leakage point")
    return float(corner[1]), point["i(vrep_a)"] / point["i(vrep_b)"] - 1


def floor_figures(setup):
    """The filter's corner, the floor's error over the search's first count, the floor's step and the
    size of the ring's step when the bypass opens, and the floor's error from leakage at 125 C."""
    found = floor_sources(setup.netlist.read_text())
    body = settle_deck(setup, found)
    waves = simulate(setup, "floor_settle", "\n".join(body), ["v(ck)", "i(vrep_a)"], stop=STOP, step=STEP,
                     ahead=plain_oscillator(setup))
    times, floor, ck = waves["time"], -waves["i(vrep_a)"], waves["v(ck)"]
    settled = mean_between(times, floor, BEFORE)
    if not settled > 0:
        raise BenchError("the floor's replica carries no current before the bypass opens")
    _, counted = measure.resample(times, floor, COUNT_AT, COUNT_END, 200)
    after = mean_between(times, floor, AFTER)
    level = setup.vdd / 2
    ring_step = ring_frequency(times, ck, level, AFTER) / ring_frequency(times, ck, level, BEFORE) - 1
    corner, leakage = filter_values(setup, found)
    return {
        "floor_corner_khz": corner / 1e3,
        "floor_count_error_pct": 100 * float(np.max(np.abs(counted / settled - 1))),
        "floor_step_pct": 100 * (after / settled - 1),
        "ring_bypass_step_pct": 100 * abs(ring_step),
        "floor_leakage_pct": 100 * leakage,
    }

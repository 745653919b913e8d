"""Edge jitter of the receiver, detector, divider, retimer and output buffer, for bench noise."""

import re
import tomllib

import numpy as np

import measure
import noise
import pump
from common import CLOCK_DRIVER, N, ROOT, SAMPLER_LOAD, BenchError, run_control, simulate, supplies
from model_params import SWITCH_INPUT

FREF = 62.5e6
CARRIER = N * FREF
REFERENCE_CYCLES = 3
STEP = 10e-12
SLEW_LEVELS = (0.4, 0.6)
EDGE_SWEEP = "dec 10 1e3 1e9"
SUPPLY_PORTS = ("vddd", "vss")

# Every stage whose output edge sets the timing of up, dn or clk_out, in order along its path.
# The counter's own stages are left out, because the retimer takes fb's edge from ck again.
PATHS = {
    "up": [("receiver", "xrefbuf", "ref_mid"), ("receiver", "xrefbuf", "ref_clk"),
           ("detector", "xpfd", "up_inv"), ("detector", "xpfd", "up_clk"), ("detector", "xpfd", "up_low"),
           ("detector", "xpfd", "up_pass"), ("detector", "xpfd", "up")],
    "dn": [("divider", "xdiv", "ck_d1"), ("divider", "xdiv", "ck_d2"), ("divider", "xdiv", "ck_d3"),
           ("divider", "xdiv", "ck_d4"), ("divider", "xdiv", "ckb"), ("retimer", "xdiv", "r2"),
           ("divider", "xdiv", "fb"), ("detector", "xpfd", "dn_inv"), ("detector", "xpfd", "dn_clk"),
           ("detector", "xpfd", "dn_low"), ("detector", "xpfd", "dn_pass"), ("detector", "xpfd", "dn")],
    "clk_out": [("buffer", "xobuf", "stage1"), ("buffer", "xobuf", "stage2"), ("buffer", "xobuf", "stage3"),
                ("buffer", "xobuf", "clk_out")],
}
SOURCES = ("receiver", "detector", "divider", "retimer", "buffer")
IN_LOOP = {"receiver": True, "detector": True, "divider": True, "retimer": True, "buffer": False}
EDGE_HZ = {"receiver": FREF, "detector": FREF, "divider": FREF, "retimer": FREF, "buffer": CARRIER}

INSTANCES = {
    "xrefbuf": ("pll_refbuf", ["ref_in", "ref_clk", "VDDD", "VSS"]),
    "xpfd": ("pll_pfd", ["ref_clk", "fb", "up", "upb", "dn", "dnb", "VDDD", "VSS"]),
    "xdiv": ("pll_div", ["ck", "q0", "q1", "q2", "q3", "fb", "div_clk", "VDDD", "VSS"]),
    "xobuf": ("pll_obuf", ["ck", "clk_out", "VDDD", "VSS"]),
}


# Cells

def subcircuit(text, cell):
    """(ports, body) of a cell's subcircuit in netlist text, continuation lines joined."""
    text = text.replace("\n+", " ")
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b([^\n]*)\n(.*?)^\.ends\b[^\n]*", text)
    if not match:
        return None
    ports = [port.lower() for port in match[1].split() if "=" not in port]
    return ports, match[2]


def library_cell(cell):
    """A cell from the library's xschem netlist, with its commented .subckt and .ends lines opened."""
    config = tomllib.loads((ROOT / "signoff" / "pll.toml").read_text())
    path = ROOT / config["library"]["schematic"].format(cell=cell)
    if not path.is_file():
        raise BenchError(f"{path} is missing; make netlists writes it")
    text = re.sub(r"(?im)^\*\*(\.subckt|\.ends)", r"\1", path.read_text())
    found = subcircuit(text, cell)
    if not found:
        raise BenchError(f"{path} holds no subcircuit {cell}")
    return found


def cell_definitions(setup):
    """(ports, body) of each cell on the paths, from the bench's netlist or else from the library,
    and the deck text that defines the cells the netlist lacks."""
    if hasattr(setup, "edge_cells"):
        return setup.edge_cells, setup.edge_ahead
    netlist = setup.netlist.read_text()
    cells, ahead = {}, []
    for cell, _ in INSTANCES.values():
        found = subcircuit(netlist, cell)
        if not found:
            found = library_cell(cell)
            ahead.append(f".subckt {cell} {' '.join(found[0])}\n{found[1]}.ends")
        cells[cell] = found
    setup.edge_cells, setup.edge_ahead = cells, "\n".join(ahead)
    return cells, setup.edge_ahead


def gate_nets(body):
    """Every net that drives a MOS gate in a cell body."""
    nets = set()
    for line in body.split("\n"):
        fields = line.split()
        if len(fields) >= 6 and fields[0].lower().startswith(("x", "m")) and "fet" in fields[5].lower():
            nets.add(fields[2].lower())
    return nets


def top_net(cells, instance, net):
    """The deck's name for a net of one instance: the net it is connected to, or its inner path."""
    cell, connections = INSTANCES[instance]
    ports = cells[cell][0]
    return connections[ports.index(net)].lower() if net in ports else f"{instance}.{net}"


# Transient of the paths

def edge_deck(vdd):
    period, half = 1 / FREF, 0.5 / CARRIER
    rises = [2e-9 + cycle * period for cycle in range(REFERENCE_CYCLES)]
    lines = [
        CLOCK_DRIVER, SWITCH_INPUT, supplies(vdd),
        f"vref ref_src 0 {pump.pulse_train(rises, vdd, period)}",
        "rref ref_src ref_in 50",
        "cw_ref ref_clk VSS 12f",
        "cmon_ref ref_clk VSS 8f",
        f"vck clock_src 0 pulse(0 {vdd} 0 30p 30p {half - 30e-12:.6g} {2 * half:.6g})",
        "rck clock_src clock 50",
        "xdrive1 clock clock_b VDDD VSS clock_driver",
        "xdrive2 clock_b ck VDDD VSS clock_driver",
        "cw_ck ck VSS 6f",
        *(f"cq{bit} q{bit} VSS 7f" for bit in range(4)),
        "cw_fb fb VSS 6f",
        "cw_div_clk div_clk VSS 10f",
        *(f"cw_{node} {node} VSS 3f" for node in ("up", "upb", "dn", "dnb")),
        "xswitch up upb dn dnb VDDA VSS switch_input",
        SAMPLER_LOAD,
    ]
    for instance, (cell, connections) in INSTANCES.items():
        lines.append(f"{instance} {' '.join(connections)} {cell}")
    return "\n".join(lines), rises[-1] + period


def path_times(crossings, path, final):
    """The crossing of each stage that makes the path's last edge, walking back from final: each
    stage's latest crossing at or before the next one's."""
    times = [final]
    for key in reversed(path[:-1]):
        earlier = crossings[key][crossings[key] <= times[0]]
        if earlier.size == 0:
            raise BenchError(f"{key[1]}.{key[2]} has no edge before the edge it drives")
        times.insert(0, float(earlier[-1]))
    return times


def slew(t, v, at, vdd):
    """Slew rate in V/s through SLEW_LEVELS of the supply on the edge that crosses mid-supply at at."""
    low, high = (level * vdd for level in SLEW_LEVELS)
    found = []
    for level in (low, high):
        edges = np.concatenate([measure.crossings(t, v, level, kind) for kind in ("rise", "fall")])
        if edges.size == 0:
            raise BenchError("an edge does not cross its slew levels")
        found.append(edges[np.argmin(np.abs(edges - at))])
    span = abs(found[1] - found[0])
    if not span > 0:
        raise BenchError(f"the edge at {at:g} s has no width between its slew levels")
    return (high - low) / span


def path_points(setup):
    """Each stage's crossing time, slew rate and the values of its cell's gate nets then."""
    vdd = setup.vdd
    cells, ahead = cell_definitions(setup)
    held = {instance: sorted(gate_nets(cells[cell][1]) | {net for path in PATHS.values() for _, where, net in path
                                                           if where == instance})
            for instance, (cell, _) in INSTANCES.items()}
    held = {instance: [net for net in nets if net not in SUPPLY_PORTS] for instance, nets in held.items()}
    vectors = sorted({f"v({top_net(cells, instance, net)})" for instance, nets in held.items() for net in nets})
    body, stop = edge_deck(vdd)
    waves = simulate(setup, "edges", body, vectors, stop=stop, step=STEP, ahead=ahead)
    t = waves["time"]

    points = []
    for name, path in PATHS.items():
        crossings = {}
        for key in path:
            trace = waves[f"v({top_net(cells, key[1], key[2])})"]
            crossings[key] = np.sort(np.concatenate([measure.crossings(t, trace, vdd / 2, kind)
                                                     for kind in ("rise", "fall")]))
        last = path[-1]
        rises = measure.crossings(t, waves[f"v({top_net(cells, last[1], last[2])})"], vdd / 2, "rise")
        if rises.size < 2:
            raise BenchError(f"{name} rose {rises.size} times in the edge run, at least twice expected")
        for key, at in zip(path, path_times(crossings, path, float(rises[-1]))):
            source, instance, net = key
            values = {other: float(np.interp(at, t, waves[f"v({top_net(cells, instance, other)})"]))
                      for other in held[instance]}
            values[net] = vdd / 2
            points.append({"source": source, "instance": instance, "net": net, "time": at,
                           "slew": slew(t, waves[f"v({top_net(cells, instance, net)})"], at, vdd), "held": values})
    return points, held


# The stages frozen at their switching points

def frozen_edges(setup, points, held):
    """Each stage's output held at mid-supply and its cell's gates at their values then: the noise
    current into the output (white at the sweep's top, flicker over the sweep, in A^2/Hz) and the
    current that drives it. The loads outside the cell are not in these decks, and need not be,
    since the edge's own slew gives the node's charge."""
    cells, ahead = cell_definitions(setup)
    vdd = setup.vdd
    for instance, (cell, _) in INSTANCES.items():
        stages = [point for point in points if point["instance"] == instance]
        ports, body = cells[cell]
        inner = [net for net in held[instance] if net not in ports]
        opened = f".subckt {cell}_open {' '.join(ports + inner)}\n{body}.ends"
        connections = ["VDDD" if net == "vddd" else "VSS" if net == "vss" else
                       f"h_{net}" if net in held[instance] else f"f_{net}" for net in ports + inner]
        lines = ["vss VSS 0 0", f"vvddd VDDD 0 {vdd}", f"xe {' '.join(connections)} {cell}_open"]
        lines += [f"vh_{net} h_{net} 0 dc {vdd / 2:.6g} ac 0" for net in held[instance]]
        lines += [f"hs_{net} s_{net} 0 vh_{net} 1" for net in sorted({point["net"] for point in stages})]
        control = ["set filetype=binary"]
        for index, point in enumerate(stages):
            net = point["net"]
            control += [f"alter vh_{other} dc={value:.6g}" for other, value in point["held"].items()]
            control += ["op", f"echo point {index}", f"let i_out = i(vh_{net})", "print i_out", "destroy all"]
            control += noise.noise_control(f"v(s_{net})", f"vh_{net}", EDGE_SWEEP, f"edge_{instance}_{index}.raw")
        name = f"edge_{instance[1:]}"
        text = run_control(setup, name, "\n".join(lines), control, ahead=ahead + "\n" + opened, klu=False)
        noise.check_sparse(text, name)
        try:
            printed = pump.read_points(text, len(stages), ["i_out"])
        except measure.MeasureError as error:
            raise BenchError(f"{name}: {error}") from None
        for index, (point, values) in enumerate(zip(stages, printed)):
            plot = noise.noise_plot(setup, f"edge_{instance}_{index}.raw")
            white, flicker = noise.group_density(noise.noise_parts(plot), "xe")
            point.update(current=abs(values["i_out"]), frequency=plot["frequency"], white=float(white[-1]),
                         flicker=flicker)
            if not point["current"] > 0:
                raise BenchError(f"{instance}.{point['net']} held at mid-supply draws no current, so it is not "
                                 f"switching there")
    return points


def edge_jitter(white, flicker, slew_rate, current, vdd):
    """Time jitter of one edge from the noise current into its node at the switching point: the white
    variance per edge (s^2) and the flicker's time density (s^2/Hz).

    We take the edge as a ramp from the rail to mid-supply at its own slew, driven by the current
    that flows at mid-supply. White noise adds a charge of variance white * ramp / 2 over the ramp,
    and the drive current turns a charge into time. Flicker is slow against the ramp and moves the
    drive current, and with it the delay, by ramp / current per ampere."""
    ramp = vdd / 2 / slew_rate
    white_s2 = white * ramp / 2 / current ** 2
    return white_s2, (ramp / current) ** 2 * np.asarray(flicker, dtype=float)


def edge_sources(setup):
    """The budget's edge entries, one per source, and every stage's own figures."""
    points, held = path_points(setup)
    frozen_edges(setup, points, held)
    sources = {}
    for point in points:
        white_s2, flicker = edge_jitter(point["white"], point["flicker"], point["slew"], point["current"],
                                        setup.vdd)
        point.update(white_s2=white_s2, flicker_s2=flicker)
        entry = sources.setdefault(point["source"], {"edge_hz": EDGE_HZ[point["source"]],
                                                     "in_loop": IN_LOOP[point["source"]], "white_s2": 0.0,
                                                     "flicker_s2_per_hz": 0.0})
        entry["white_s2"] += white_s2
        entry["flicker_s2_per_hz"] = entry["flicker_s2_per_hz"] + flicker
    missing = [source for source in SOURCES if source not in sources]
    if missing:
        raise BenchError(f"no stage of {', '.join(missing)} on the edge paths")
    frequencies = points[0]["frequency"]
    for point in points:
        if point["frequency"].shape != frequencies.shape or np.max(np.abs(point["frequency"] / frequencies - 1)) > 1e-9:
            raise BenchError("the edge noise runs did not sweep the same frequencies")
    for entry in sources.values():
        entry["flicker_s2_per_hz"] = entry["flicker_s2_per_hz"].tolist()
    return frequencies, sources, points

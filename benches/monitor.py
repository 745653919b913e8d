"""Monitor sample window and one-count slips, from the divider clocked by a source."""

import math

import numpy as np

import measure
from common import CLOCK_DRIVER, N, STEP_PER_CYCLE, BenchError, logic, simulate, supplies

# The detector as the gates that ref_clk and fb drive, the same devices with their drains on the
# other rail. Nothing here reads up or dn, and the whole detector cost a quarter of each run.
DETECTOR_INPUT = """.subckt detector_input ref fb vdd vss
xp1 vss ref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
xn1 vdd ref vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
xp2 vss fb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
xn2 vdd fb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
.ends"""

# At ff the operating point fails gmin and source stepping and ends in ngspice's transient
# operating point anyway, so we go there at once, which saves about 20 s a run.
OPTIONS = ".options gminsteps=0 srcsteps=0"

# Reference offsets from the feedback edge, in oscillator periods, one a reference cycle. The
# first cycle sits on the edge and gives the locked word. Each sweep crosses the window's edge in
# steps of 1/20, with the points placed where that edge falls at tt, ss, ff and their crossings.
# At ss, -40 C and 1.71 V both edges come about 50 ps nearer (100 ps at 31.25 MHz), and the early
# edge at 62.5 MHz lies 410 ps out at tt and 430 ps at ff. A sweep that leaves the locked word at
# once or never fails, and then these need moving.
SWEEPS = {
    62.5e6: {"late": [0.30, 0.35, 0.40], "early": [0.30, 0.35, 0.40, 0.45]},
    31.25e6: {"late": [0.35, 0.40, 0.45], "early": [0.40, 0.45, 0.50]},
}
STEP_TOLERANCE = 1.2


def schedule(fref):
    """Offsets of every reference cycle, and the slice of each sweep."""
    if fref not in SWEEPS:
        raise BenchError(f"no monitor sweep for a {fref / 1e6:g} MHz reference")
    offsets, segments = [0.0], {}
    for label, sign in (("late", 1), ("early", -1)):
        start = len(offsets)
        offsets += [sign * offset for offset in SWEEPS[fref][label]]
        segments[label] = (start, len(offsets))
    return offsets, segments


def monitor_deck(setup, fref):
    """The divider, receiver and monitor clocked at N times fref from a clock source."""
    vdd = setup.vdd
    ck_half = 0.5 / (N * fref)
    deck = [
        supplies(vdd),
        f"vck clock_src 0 pulse(0 {vdd} 0 30p 30p {ck_half - 30e-12:.6g} {2 * ck_half:.6g})",
        "rck clock_src clock 50",
        "xdrive1 clock clock_b VDDD VSS clock_driver",
        "xdrive2 clock_b ck VDDD VSS clock_driver",
        "xdiv ck q0 q1 q2 q3 fb div_clk VDDD VSS pll_div",
        "xrefbuf ref_in ref_clk VDDD VSS pll_refbuf",
        "xpfd ref_clk fb VDDD VSS detector_input",
        "cw_ref ref_clk VSS 12f",
        "cw_fb fb VSS 6f",
        "cw_q0 q0 VSS 5f", "cw_q1 q1 VSS 5f", "cw_q2 q2 VSS 5f", "cw_q3 q3 VSS 5f",
        "rref ref_src ref_in 50",
        CLOCK_DRIVER,
        DETECTOR_INPUT,
        OPTIONS,
        logic("mon_en", 1, vdd),
        "xmon q0 q1 q2 q3 ref_clk mon_en mon_hit w0 w1 w2 w3 VDDD VSS pll_mon",
        "cw_hit mon_hit VSS 5f",
    ]
    return deck


def monitor_phase(setup, fref, receiver):
    """Source time of the reference edge that lands on the first feedback edge. The monitor run checks
    that its feedback edges are regular and that its first reference edge lands on one.

    The deck is the monitor run's own with the reference held low. With the monitor's input gates in
    its place, the operating point at ss, -40 C and 1.71 V left the divider half a count apart."""
    quiet = monitor_deck(setup, fref) + ["vref ref_src 0 0"]
    waves = simulate(setup, f"monitor_phase_{fref / 1e6:.2f}", "\n".join(quiet), ["v(fb)"], stop=1.1 / fref,
                     step=STEP_PER_CYCLE / (N * fref))
    fb = measure.crossings(waves["time"], waves["v(fb)"], setup.vdd / 2, "rise")
    if not len(fb):
        raise BenchError(f"no feedback edge in the monitor's phase run at {fref / 1e6:g} MHz")
    return fb[0] - receiver


def monitor_window(setup, fref, first):
    """(offset, hit, word) for each reference cycle of the schedule, the offset measured at the
    detector and the word read from rank 2, and the timing of mon_hit against ref_clk."""
    vdd = setup.vdd
    f_ck = N * fref
    offsets, _ = schedule(fref)

    points = ["0 0"]
    rises = [first + cycle / fref + offset / f_ck for cycle, offset in enumerate(offsets)]
    for rise in rises:
        points += [f"{rise:.9g} 0", f"{rise + 200e-12:.9g} {vdd}",
                   f"{rise + 0.5 / fref:.9g} {vdd}", f"{rise + 0.5 / fref + 200e-12:.9g} 0"]
    deck = monitor_deck(setup, fref) + [f"vref ref_src 0 pwl({' '.join(points)})"]

    # the last cycle is read half a reference cycle after its rising edge
    stop = rises[-1] + 0.5 / fref + 1e-9
    word_bits = [f"v(w{bit})" for bit in range(4)]
    waves = simulate(setup, f"monitor_{fref / 1e6:.2f}", "\n".join(deck),
                     ["v(fb)", "v(ref_clk)", "v(mon_hit)"] + word_bits, stop=stop, step=STEP_PER_CYCLE / f_ck)
    t = waves["time"]
    fb = measure.crossings(t, waves["v(fb)"], vdd / 2, "rise")
    ref = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise")
    if len(fb) < len(offsets) or any(abs(period * fref - 1) > 0.01 for period in np.diff(fb)):
        raise BenchError(f"the feedback edges of the monitor run are not one reference period apart: {fb}")
    if len(ref) != len(offsets):
        raise BenchError(f"{len(ref)} reference edges at the detector in the monitor run, {len(offsets)} expected")
    measured = -measure.pair_edges(ref, fb)

    # the held hit and the word are read in the low phase after each rising edge, as the logic captures them
    trace = []
    for offset, capture in zip(measured, ref + 0.5 / fref + 0.5e-9):
        hit = measure.count_high(t, waves["v(mon_hit)"], [capture], vdd / 2)
        word = sum(measure.count_high(t, waves[bit], [capture], vdd / 2) << index for index, bit in enumerate(word_bits))
        trace.append((offset, hit, word))

    return trace, waveform_timing(t, waves["v(ref_clk)"], waves["v(mon_hit)"], vdd / 2, 1 / fref)


def waveform_timing(t, ref_clk, mon_hit, level, period):
    """hit_timing from the two traces, each edge taken where it crosses level."""
    edges = [measure.crossings(t, trace, level, edge) for trace in (ref_clk, mon_hit) for edge in ("rise", "fall")]
    return hit_timing(*edges, period)


def hit_timing(rises, falls, hit_rises, hit_falls, period):
    """Least time from a falling edge of ref_clk to the next change of mon_hit (the hold that the
    logic's falling-edge capture sees), and latest change after a rising edge (when mon_hit has
    settled), in ns. mon_hit must rise and fall in the run, and every change must follow a rising
    edge of ref_clk.

    The sweep moves a rising edge by up to 0.85 oscillator periods from the one before, which
    shortens or stretches the low phase before it. A change in the high phase is therefore timed from its rising
    edge, plus the low phase that a regular reference of this period would have had."""
    edge_lists = {"ref_clk rises": rises, "ref_clk falls": falls, "mon_hit rises": hit_rises, "mon_hit falls": hit_falls}
    for name, edges in edge_lists.items():
        if edges is None or not all(isinstance(edge, (int, float, np.floating)) and math.isfinite(edge) for edge in edges):
            raise BenchError(f"unreadable {name}: {edges}")
        if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
            raise BenchError(f"{name} are not in time order")
    if not isinstance(period, (int, float)) or not math.isfinite(period) or period <= 0:
        raise BenchError(f"unreadable reference period: {period}")
    rises, falls = list(rises), list(falls)
    if not rises or not falls:
        raise BenchError("no reference edge in the monitor run")
    if len(falls) not in (len(rises), len(rises) - 1) or \
            any(not rises[index] < falls[index] < rises[index] + period for index in range(len(falls))) or \
            any(not falls[index] < rises[index + 1] for index in range(len(rises) - 1)):
        raise BenchError("the reference edges of the monitor run do not alternate, starting with a rise")
    if not len(hit_rises) or not len(hit_falls):
        raise BenchError(f"mon_hit rose {len(hit_rises)} and fell {len(hit_falls)} times in the monitor run, "
                         "so its timing was not measured both ways")
    changes = sorted(list(hit_rises) + list(hit_falls))
    if changes[0] <= rises[0]:
        raise BenchError(f"mon_hit changed at {changes[0] * 1e9:.3f} ns, before the first reference edge")

    delays, holds = [], []
    for change in changes:
        cycle = max(index for index, edge in enumerate(rises) if edge < change)
        delays.append(change - rises[cycle])
        if cycle < len(falls) and falls[cycle] < change:
            holds.append(change - falls[cycle])
        elif cycle > 0:
            holds.append(change - rises[cycle] + period - (falls[cycle - 1] - rises[cycle - 1]))
    if not holds:
        raise BenchError("mon_hit never changed after a falling edge of ref_clk in the monitor run")
    return {"mon_hit_hold_ns": min(holds) * 1e9, "mon_hit_delay_ns": max(delays) * 1e9}


def window_figures(trace, segments, period):
    """Margins, slip hits, clean cycles and locked hits from (offset, hit, word) per reference cycle.
    A cycle is clean when it samples the locked word of the first cycle, and locked when it and the
    cycle before are clean."""
    figures = {}
    if not trace or max(stop for _, stop in segments.values()) != len(trace):
        raise BenchError(f"{len(trace)} reference cycles in the monitor run, not the schedule's")
    for offset, hit, word in trace:
        if not math.isfinite(offset) or hit not in (0, 1) or word not in range(16):
            raise BenchError(f"unreadable monitor cycle: offset {offset}, hit {hit}, word {word}")
    if abs(trace[0][0]) > 0.05 * period:
        raise BenchError(f"the first reference edge is {trace[0][0] * 1e12:.0f} ps from the feedback edge")

    locked_word = trace[0][2]
    clean = [word == locked_word for _, _, word in trace]
    for label, (start, stop) in segments.items():
        sweep = trace[start:stop]
        out_at = next((index for index in range(len(sweep)) if not clean[start + index]), None)
        if out_at is None or out_at == 0:
            raise BenchError(f"the {label} sweep {'never left' if out_at is None else 'left at once'} the locked word")
        inside = [abs(offset) for offset, _, _ in sweep[:out_at]]
        beyond = abs(sweep[out_at][0]) - max(inside)
        if beyond > STEP_TOLERANCE * period / 20:
            raise BenchError(f"the {label} sweep left the locked word {beyond * 1e12:.0f} ps beyond its last clean "
                             "cycle, more than 1/20 of an oscillator period")
        figures[f"mon_margin_{label}_ps"] = max(inside) * 1e12
        figures[f"mon_slip_hits_{label}"] = sum(hit for _, hit, _ in sweep[out_at:])
        figures[f"mon_clean_cycles_{label}"] = out_at
    figures["mon_locked_hits"] = sum(trace[cycle][1] for cycle in range(1, len(trace)) if clean[cycle] and clean[cycle - 1])
    return figures


def monitor_figures(setup, fref, receiver):
    _, segments = schedule(fref)
    first = monitor_phase(setup, fref, receiver)
    trace, timing = monitor_window(setup, fref, first)
    return window_figures(trace, segments, 1 / (N * fref)) | timing

"""Monitor sample window and one-count slips, from the divider clocked by a source."""

import measure
from common import CLOCK_DRIVER, N, STEP_PER_CYCLE, BenchError, first_regular_edge, logic, simulate, supplies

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

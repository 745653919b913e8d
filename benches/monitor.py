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


# Reference offsets from the feedback edge, in oscillator periods, one a cycle. Two cycles on the
# edge let rank 3 drop its power-up word. The late and early sweeps start in coarse steps and cross
# the window's edge in steps of 1/20 of a period; between them two cycles back on the edge take
# the slip back, so one run reads both sides.
WARMUP = [0.0, 0.0]
SWEEP = [0.15, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55]
SCHEDULE = WARMUP + SWEEP + WARMUP + [-offset for offset in SWEEP]
SEGMENTS = {"late": (len(WARMUP), len(WARMUP) + len(SWEEP)),
            "early": (2 * len(WARMUP) + len(SWEEP), len(SCHEDULE))}


def monitor_window(setup, fref, first):
    """(offset, hit) for each reference cycle of SCHEDULE, the offset measured at the detector."""
    vdd = setup.vdd
    f_ck = N * fref
    step = STEP_PER_CYCLE / f_ck
    body = monitor_deck(setup, fref)

    points = ["0 0"]
    rises = [first + cycle / fref + offset / f_ck for cycle, offset in enumerate(SCHEDULE)]
    for rise in rises:
        points += [f"{rise:.9g} 0", f"{rise + 200e-12:.9g} {vdd}",
                   f"{rise + 0.5 / fref:.9g} {vdd}", f"{rise + 0.5 / fref + 200e-12:.9g} 0"]
    drifting = body + [f"vref ref_src 0 pwl({' '.join(points)})", "rref ref_src ref_in 50"]
    stop = rises[-1] + 1 / fref
    waves = simulate(setup, f"monitor_{fref / 1e6:.2f}", "\n".join(drifting),
                     ["v(fb)", "v(ref_clk)", "v(mon_hit)"], stop=stop, step=step)
    t = waves["time"]
    fb = measure.crossings(t, waves["v(fb)"], vdd / 2, "rise")
    ref = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise")
    ref = ref[ref > first]
    if len(ref) != len(SCHEDULE):
        raise BenchError(f"{len(ref)} reference edges at the detector in the monitor run, {len(SCHEDULE)} expected")
    offsets = -measure.pair_edges(ref, fb)

    # the held hit is read in the low phase after each rising edge, as the logic captures it
    captures = ref + 0.5 / fref + 0.5e-9
    hits = [measure.count_high(t, waves["v(mon_hit)"], [capture], vdd / 2) for capture in captures]
    return list(zip(offsets, hits))


def monitor_figures(setup, fref, receiver):
    figures = {}
    first = monitor_phase(setup, fref, receiver)
    trace = monitor_window(setup, fref, first)
    for label, (start, stop) in SEGMENTS.items():
        sweep = trace[start:stop]
        clean = []
        for offset, hit in sweep:
            if hit:
                break
            clean.append(abs(offset))
        if not clean or len(clean) == len(sweep):
            raise BenchError(f"the monitor gave no clean cycle or no hit in the {label} sweep at {fref / 1e6:g} MHz")
        figures[f"mon_margin_{label}_ps"] = max(clean) * 1e12
        figures[f"mon_slip_hits_{label}"] = sum(hit for _, hit in sweep)
        figures[f"mon_clean_cycles_{label}"] = len(clean)
    # the second cycle of each warm-up sits on the edge with both ranks settled
    figures["mon_locked_hits"] = trace[1][1] + trace[len(WARMUP) + len(SWEEP) + 1][1]
    return figures

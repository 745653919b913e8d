"""Oscillator tuning curves and the divider's top speed."""

import measure
from common import (CLOCK_DRIVER, N, RING_START, SAMPLER_LOAD, WARMUP_NS, WINDOW, BenchError, logic,
                    ring_enable, simulate, supplies)

SETTLE_NS = 6.0


def count_ns(volts):
    """Counting time at one point: three rising edges of the slowest band (about 4.9 ns a cycle at ss)
    at any phase, and at the top, where the divider's ratio is read, three feedback edges (about 11 ns apart at ss)."""
    return 36.0 if volts > WINDOW[1] else 15.0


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

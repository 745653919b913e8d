"""Closed transistor loop at one reference frequency."""

import numpy as np

import measure
from common import (LEVELS, N, RING_START, SAMPLER_LOAD, STEP_PER_CYCLE, VMID, WARMUP_NS, BenchError,
                    first_regular_edge, logic, reference_delay, ring_enable, simulate, supplies)
from oscillator import oscillator_sweep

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


def supply_power(waves, start, stop):
    t = waves["time"]
    analog = measure.mean_power(t, waves["v(vdda)"], -waves["i(vsupa)"], start, stop)
    digital = measure.mean_power(t, waves["v(vddd)"], -waves["i(vsupd)"], start, stop)
    return analog + digital

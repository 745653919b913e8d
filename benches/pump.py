"""Charge pump: the replica amplifier's dump node against vctrl."""

import numpy as np

import measure
from common import WINDOW, logic, simulate, supplies

def dump_offset(setup, fref=62.5e6):
    vdd, period = setup.vdd, 1 / fref
    worst = 0.0
    for hold in WINDOW:
        body = [
            supplies(vdd),
            f"vref ref_src 0 pulse(0 {vdd} 2n 200p 200p {period / 2 - 200e-12:.6g} {period:.6g})",
            "rref ref_src ref 50",
            f"vfb fb_src 0 pulse(0 {vdd} 2n 200p 200p {period / 2 - 200e-12:.6g} {period:.6g})",
            "rfb fb_src fb 50",
            "xpfd ref fb up upb dn dnb VDDD VSS pll_pfd",
            logic("bias_en", 1, vdd),
            logic("cp_en", 1, vdd),
            logic("icp0", 1, vdd),
            logic("icp1", 1, vdd),
            logic("preset", 0, vdd),
            "xbias bias_en ibias_cp ibias_vco vmid VDDA VSS pll_bias",
            "xcp up upb dn dnb icp0 icp1 cp_en preset vmid ibias_cp vctrl VDDA VSS pll_cp",
            "xlf vctrl VSS pll_lf",
            "rvco ibias_vco VDDA 60k",
            f".ic v(vctrl)={hold} v(xlf.vc1)={hold}",
        ]
        waves = simulate(setup, f"dump_{hold:.2f}", "\n".join(body), ["v(vctrl)", "v(xcp.dump)"], stop=2e-9 + 10 * period, step=20e-12)
        start, stop = 2e-9 + 6 * period, 2e-9 + 10 * period
        offset = float(np.mean(measure.resample(waves["time"], waves["v(xcp.dump)"] - waves["v(vctrl)"], start, stop, 4000)[1]))
        worst = measure.worst_abs([worst, offset])
    return worst

"""Three-stage current-starved ring oscillator with a 4-bit band bank and restorer."""

from schgen import Sheet, main

PFET, PFET_LVT, NFET = "pfet_01v8", "pfet_01v8_lvt", "nfet_01v8"

STAGE_PITCH = 2000
BANK_PITCH = 460
ROW = 120

# per ring stage: wire load and its note
WIRE_LOADS = [
    ("24f", "r1 route, bank strap, MIM bottom plates"),
    ("24f", "r2 route, bank strap, MIM bottom plates"),
    ("30f", "r3 return route, restorer tap, MIM plates"),
]

# band bank: unit MIM 3.2 x 3.2 um, switch 1.3 um per unit
CAP_UNIT_WIDTH, CAP_UNIT_LENGTH, SWITCH_UNIT_WIDTH = 3.2, 3.2, 1.3
SWITCH_FINGERS = [1, 2, 1, 8]


def build():
    sheet = Sheet("pll_vco")
    for kind, net in [("ipin", "vctrl"), ("ipin", "band0"), ("ipin", "band1"), ("ipin", "band2"), ("ipin", "band3"),
                      ("ipin", "vco_en"), ("iopin", "ibias"), ("opin", "ck"), ("iopin", "VDDA"), ("iopin", "VSS")]:
        sheet.pin(kind, net)

    x, y = 0, -900
    sheet.title(x - 40, y - 100, "enable")
    sheet.mos("MEP", PFET, "en_b", "vco_en", "VDDA", "VDDA", 0.84, 0.15, 1, "minimum, static control", at=(x, y - 30))
    sheet.mos("MEN", NFET, "en_b", "vco_en", "VSS", "VSS", 0.42, 0.15, 1, "minimum, static control", at=(x, y + 50))

    x, y = 500, -900
    sheet.title(x - 40, y - 100, "minimum ring current")
    sheet.mos("MPB", PFET_LVT, "ibias", "ibias", "VDDA", "VDDA", 4, 1, 2, "diode for the 10 uA sink, long L to match",
              at=(x, y))
    sheet.mos("MPM", PFET_LVT, "pm", "ibias", "VDDA", "VDDA", 24, 1, 12, "x6 copy of the ibias diode",
              at=(x, y + ROW))
    sheet.mos("MPMS", PFET, "nmin", "en_b", "pm", "VDDA", 2, 0.15, 1, "enable switch, wide for low drop",
              at=(x, y + 2 * ROW))
    sheet.mos("MNMD", NFET, "nmin", "nmin", "VSS", "VSS", 2, 2, 1, "diode, long L to match", at=(x + 500, y))
    sheet.mos("MNM", NFET, "pbias", "nmin", "VSS", "VSS", 4, 2, 2, "x2, sets the floor with vctrl at ground",
              at=(x + 500, y + ROW))
    sheet.mos("MNMO", NFET, "nmin", "en_b", "VSS", "VSS", 0.42, 0.15, 1, "off clamp, minimum",
              at=(x + 500, y + 2 * ROW))

    x, y = 1500, -900
    sheet.title(x - 40, y - 100, "control current")
    sheet.mos("MPD", PFET_LVT, "pbias", "pbias", "VDDA", "VDDA", 11, 0.35, 5, "reference diode for the starving PMOS",
              at=(x, y))
    sheet.mos("MPDO", PFET, "pbias", "vco_en", "VDDA", "VDDA", 0.84, 0.15, 1, "off pull-up, minimum",
              at=(x, y + ROW))
    sheet.mos("MNVS", NFET, "vd", "vco_en", "pbias", "VSS", 10, 0.15, 1, "enable switch, wide for low drop",
              at=(x, y + 2 * ROW))
    sheet.mos("MNV", NFET, "vd", "vctrl", "vs", "VSS", 60, 0.5, 12, "wide so it conducts from 0.45 V",
              at=(x, y + 3 * ROW))
    sheet.res("RV", "vs", "VSS", "VSS", 1, 19, "degeneration, sets the control gain", at=(x + 20, y + 4 * ROW))

    x, y = 2300, -900
    sheet.title(x - 40, y - 100, "NMOS starving bias")
    sheet.mos("MPN", PFET_LVT, "nbias", "pbias", "VDDA", "VDDA", 11, 0.35, 5, "same density as MPD", at=(x, y))
    sheet.mos("MND", NFET, "nbias", "nbias", "VSS", "VSS", 8.8, 0.3, 4, "reference diode for the starving NMOS",
              at=(x, y + ROW))
    sheet.mos("MNDO", NFET, "nbias", "en_b", "VSS", "VSS", 0.42, 0.15, 1, "off clamp, minimum", at=(x, y + 2 * ROW))

    nodes = ["r1", "r2", "r3"]
    for k, (wire_load, wire_note) in enumerate(WIRE_LOADS):
        stage = k + 1
        x, y = k * STAGE_PITCH, 0
        a, z = nodes[k - 1], nodes[k]
        sheet.title(x - 40, y - 100, f"stage {stage}")
        sheet.mos(f"MPS{stage}", PFET_LVT, f"p{stage}", "pbias", "VDDA", "VDDA", 70, 0.35, 35,
                  "x6.4 of MPD, L 0.35 for flicker", at=(x, y))
        sheet.mos(f"MPI{stage}", PFET, z, a, f"p{stage}", "VDDA", 32, 0.15, 16, "min L, needed for 1.15 GHz at ss",
                  at=(x, y + ROW))
        sheet.mos(f"MNI{stage}", NFET, z, a, f"n{stage}", "VSS", 10, 0.15, 5, "min L, needed for 1.15 GHz at ss",
                  at=(x, y + 2 * ROW))
        sheet.mos(f"MNS{stage}", NFET, f"n{stage}", "nbias", "VSS", "VSS", 56, 0.3, 28,
                  "x6.4 of MND, 2x min L for flicker", at=(x, y + 3 * ROW))
        sheet.wire_load(f"Cw{stage}", z, "VSS", wire_load, wire_note, at=(x + 500, y + ROW))

        # binary-weighted band bank
        for bit, fingers in enumerate(SWITCH_FINGERS):
            weight = 1 << bit
            units = f"{weight} unit" if weight == 1 else f"{weight} units"
            bank_x = x + BANK_PITCH * bit
            bottom = f"b{stage}{bit}"
            sheet.mim(f"C{stage}{bit}", z, bottom, CAP_UNIT_WIDTH, CAP_UNIT_LENGTH * weight, note=units,
                      at=(bank_x, y + 560))
            switch_note = ("one finger, the 4-finger bin misbehaves at ss" if weight == 4
                           else f"{units}, Ron*C kept constant")
            sheet.mos(f"MB{stage}{bit}", NFET, bottom, f"band{bit}", "VSS", "VSS", SWITCH_UNIT_WIDTH * weight, 0.15,
                      fingers, switch_note, at=(bank_x, y + 710))

    x, y = 0, 1000
    sheet.title(x - 40, y - 100, "restorer, gated by vco_en")
    sheet.mos("MRA", PFET, "x1", "r3", "VDDA", "VDDA", 1, 0.15, 1, "small tap on r3", at=(x, y))
    sheet.mos("MRB", PFET, "x1", "vco_en", "VDDA", "VDDA", 1, 0.15, 1, "holds ck high when off", at=(x, y + ROW))
    sheet.mos("MRC", NFET, "x1", "r3", "xm", "VSS", 1, 0.15, 1, "small tap on r3", at=(x, y + 2 * ROW))
    sheet.mos("MRD", NFET, "xm", "vco_en", "VSS", "VSS", 1, 0.15, 1, "stacked with MRC", at=(x, y + 3 * ROW))
    sheet.mos("MRE", PFET, "x2", "x1", "VDDA", "VDDA", 2, 0.15, 1, "taper x3", at=(x + 700, y))
    sheet.mos("MRF", NFET, "x2", "x1", "VSS", "VSS", 1, 0.15, 1, "taper x3", at=(x + 700, y + ROW))
    sheet.mos("MRG", PFET, "ck", "x2", "VDDA", "VDDA", 6, 0.15, 2, "drives 25 fF in 40 to 50 ps", at=(x + 1400, y))
    sheet.mos("MRH", NFET, "ck", "x2", "VSS", "VSS", 3, 0.15, 1, "drives 25 fF in 40 to 50 ps", at=(x + 1400, y + ROW))
    return sheet


if __name__ == "__main__":
    main(build)

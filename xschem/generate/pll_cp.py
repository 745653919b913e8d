"""Cascoded charge pump with switched current units, replica amplifier and preset."""

from itertools import count

from schgen import Sheet, main

PFET, PFET_LVT, NFET, NFET_LVT = "pfet_01v8", "pfet_01v8_lvt", "nfet_01v8", "nfet_01v8_lvt"

# one current unit is 3.33 uA, one finger of each mirror device
SOURCE_P_WIDTH, CASCODE_P_WIDTH, SOURCE_N_WIDTH, CASCODE_N_WIDTH = 8, 10, 6, 4
SOURCE_P_LENGTH, CASCODE_P_LENGTH, SOURCE_N_LENGTH, CASCODE_N_LENGTH = 1, 0.5, 1, 0.5
REFERENCE_P_RESISTOR, REFERENCE_N_RESISTOR = 15, 24


def build():
    sheet = Sheet("pll_cp")
    for kind, net in [("ipin", "up"), ("ipin", "upb"), ("ipin", "dn"), ("ipin", "dnb"), ("ipin", "icp0"),
                      ("ipin", "icp1"), ("ipin", "cp_en"), ("ipin", "preset"), ("ipin", "vmid"),
                      ("iopin", "ibias"), ("iopin", "vctrl"), ("iopin", "VDDA"), ("iopin", "VSS")]:
        sheet.pin(kind, net)
    number = count(1)

    def mos(model, drain, gate, source, body, width, length, fingers=1, note=""):
        sheet.mos(f"M{next(number)}", model, drain, gate, source, body, width, length, fingers, note)

    def inverter(a, y, note="control inverter"):
        mos(PFET, y, a, "VDDA", "VDDA", 1, 0.15, note=note)
        mos(NFET, y, a, "VSS", "VSS", 0.5, 0.15, note=note)

    def nand(a, b, y, tag):
        mos(PFET, y, a, "VDDA", "VDDA", 1, 0.15, note="nand, minimum size")
        mos(PFET, y, b, "VDDA", "VDDA", 1, 0.15, note="nand, minimum size")
        mos(NFET, y, a, "x" + tag, "VSS", 0.5, 0.15, note="nand, minimum size")
        mos(NFET, "x" + tag, b, "VSS", "VSS", 0.5, 0.15, note="nand, minimum size")

    sheet.group("control logic")
    inverter("preset", "presetb")
    nand("cp_en", "presetb", "en_b", "en")
    inverter("en_b", "en")
    nand("en", "icp0", "en0_b", "en0")
    inverter("en0_b", "en0")
    nand("en", "icp1", "en1_b", "en1")
    inverter("en1_b", "en1")

    # reference from ibias, 10 uA
    sheet.group("reference from ibias")
    mos(PFET_LVT, "pref", "pgate", "VDDA", "VDDA", 3 * SOURCE_P_WIDTH, SOURCE_P_LENGTH, 3,
        note="3 units, same density as the sources")
    mos(PFET_LVT, "pgate", "ibias", "pref", "VDDA", 3 * CASCODE_P_WIDTH, CASCODE_P_LENGTH, 3,
        note="3 units, matches the cascodes")
    sheet.res("R1", "pgate", "ibias", "VSS", 0.35, REFERENCE_P_RESISTOR, "150 mV keeps the source device saturated")

    # NMOS reference, 10 uA
    sheet.group("NMOS reference")
    mos(PFET_LVT, "pnr", "pgate", "VDDA", "VDDA", 3 * SOURCE_P_WIDTH, SOURCE_P_LENGTH, 3,
        note="3 units, nf matched to the reference")
    mos(PFET_LVT, "ncas", "ibias", "pnr", "VDDA", 3 * CASCODE_P_WIDTH, CASCODE_P_LENGTH, 3, note="3 units")
    sheet.res("R2", "ncas", "ngate", "VSS", 0.35, REFERENCE_N_RESISTOR, "250 mV keeps the source device saturated")
    mos(NFET, "ngate", "ncas", "nnr", "VSS", 3 * CASCODE_N_WIDTH, CASCODE_N_LENGTH, 3, note="3 units")
    mos(NFET, "nnr", "ngate", "VSS", "VSS", 3 * SOURCE_N_WIDTH, SOURCE_N_LENGTH, 3, note="3 units")

    # switched UP and DN branches, 6, 2 and 4 units
    sheet.group("UP and DN branches")
    for tag, units, enable, enable_bar in [("b", 6, "en", "en_b"), ("0", 2, "en0", "en0_b"), ("1", 4, "en1", "en1_b")]:
        mos(PFET, "pcg" + tag, enable_bar, "ibias", "VDDA", 1, 0.15,
            note="cascode gate pass, standard Vt for low leakage")
        mos(PFET, "pcg" + tag, enable, "VDDA", "VDDA", 0.5, 0.15, note="cascode gate off, minimum size")
        mos(NFET, "ncg" + tag, enable, "ncas", "VSS", 0.5, 0.15, note="cascode gate pass")
        mos(NFET, "ncg" + tag, enable_bar, "VSS", "VSS", 0.5, 0.15, note="cascode gate off, minimum size")
        if tag == "b":
            p_gate, n_gate = "pgate", "ngate"
        else:
            p_gate, n_gate = "psg" + tag, "nsg" + tag
            mos(PFET, p_gate, enable_bar, "pgate", "VDDA", 1, 0.15,
                note="source gate pass, standard Vt for low leakage")
            mos(PFET, p_gate, enable, "VDDA", "VDDA", 0.5, 0.15, note="source gate off, minimum size")
            mos(NFET, n_gate, enable, "ngate", "VSS", 0.5, 0.15, note="source gate pass")
            mos(NFET, n_gate, enable_bar, "VSS", "VSS", 0.5, 0.15, note="source gate off, minimum size")
        note = f"{units} units"
        mos(PFET_LVT, "ps" + tag, p_gate, "VDDA", "VDDA", units * SOURCE_P_WIDTH, SOURCE_P_LENGTH, units, note)
        mos(PFET_LVT, "pu", "pcg" + tag, "ps" + tag, "VDDA", units * CASCODE_P_WIDTH, CASCODE_P_LENGTH, units, note)
        mos(NFET, "ns" + tag, n_gate, "VSS", "VSS", units * SOURCE_N_WIDTH, SOURCE_N_LENGTH, units, note)
        mos(NFET, "nd", "ncg" + tag, "ns" + tag, "VSS", units * CASCODE_N_WIDTH, CASCODE_N_LENGTH, units, note)

    sheet.group("steering switches")
    mos(PFET_LVT, "vctrl", "upb", "pu", "VDDA", 8, 0.35, note="40 uA with 30 mV drop")
    mos(PFET_LVT, "dump", "up", "pu", "VDDA", 8, 0.35, note="matches the vctrl side")
    mos(NFET_LVT, "vctrl", "dn", "nd", "VSS", 2, 0.15, note="40 uA at vctrl 1.25 V")
    mos(NFET_LVT, "dump", "dnb", "nd", "VSS", 2, 0.15, note="matches the vctrl side")

    sheet.group("amplifier input select")
    mos(NFET, "inp", "presetb", "vctrl", "VSS", 1, 0.15, note="input select")
    mos(PFET, "inp", "preset", "vctrl", "VDDA", 2, 0.15, note="input select")
    mos(NFET, "inp", "preset", "vmid", "VSS", 1, 0.15, note="input select")
    mos(PFET, "inp", "presetb", "vmid", "VDDA", 2, 0.15, note="input select")

    sheet.group("replica amplifier, NMOS half")
    mos(NFET, "ntail", "ngate", "VSS", "VSS", 3 * SOURCE_N_WIDTH, SOURCE_N_LENGTH, 3, note="10 uA tail")
    mos(NFET_LVT, "xn", "inp", "ntail", "VSS", 40, 2, note="weak inversion for gm")
    mos(NFET_LVT, "dump", "dump", "ntail", "VSS", 40, 2, note="weak inversion for gm")
    mos(PFET_LVT, "xn", "xn", "VDDA", "VDDA", 8, 2, note="long L for gain")
    mos(PFET_LVT, "dump", "xn", "VDDA", "VDDA", 8, 2, note="long L for gain")

    sheet.group("replica amplifier, PMOS half")
    mos(PFET_LVT, "ptail", "pgate", "VDDA", "VDDA", 3 * SOURCE_P_WIDTH, SOURCE_P_LENGTH, 3, note="10 uA tail")
    mos(PFET_LVT, "xp", "inp", "ptail", "VDDA", 80, 2, note="weak inversion for gm")
    mos(PFET_LVT, "dump", "dump", "ptail", "VDDA", 80, 2, note="weak inversion for gm")
    mos(NFET, "xp", "xp", "VSS", "VSS", 4, 2, note="long L for gain")
    mos(NFET, "dump", "xp", "VSS", "VSS", 4, 2, note="long L for gain")
    sheet.mim("C1", "dump", "VSS", 22, 22, 1, "1 pF, sets the amplifier bandwidth")

    sheet.group("preset drive")
    mos(NFET, "vctrl", "preset", "dump", "VSS", 10, 0.15, note="low on-resistance for 84 pF")
    mos(PFET, "vctrl", "presetb", "dump", "VDDA", 20, 0.15, note="low on-resistance for 84 pF")
    return sheet


if __name__ == "__main__":
    main(build)

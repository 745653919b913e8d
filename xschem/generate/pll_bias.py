"""Beta-multiplier bias with start-up, current sinks and the vmid divider."""

from schgen import Sheet, main

PFET, PFET_LVT, NFET = "pfet_01v8", "pfet_01v8_lvt", "nfet_01v8"


def build():
    sheet = Sheet("pll_bias")
    for kind, net in [("ipin", "bias_en"), ("iopin", "ibias_cp"), ("iopin", "ibias_vco"),
                      ("opin", "vmid"), ("iopin", "VDDA"), ("iopin", "VSS")]:
        sheet.pin(kind, net)

    sheet.group("enable inverter")
    sheet.mos("M1", PFET, "enb", "bias_en", "VDDA", "VDDA", 1, 0.15, note="enable inverter, minimum size")
    sheet.mos("M2", NFET, "enb", "bias_en", "VSS", "VSS", 0.5, 0.15, note="enable inverter, minimum size")

    sheet.group("beta multiplier core")
    sheet.mos("M3", NFET, "nb", "nb", "VSS", "VSS", 8, 4, note="core diode, L=4 for output match")
    sheet.mos("M4", NFET, "pb", "nb", "rs", "VSS", 32, 4, 4, note="4x M3 for the gm ratio")
    sheet.mos("M5", PFET_LVT, "nb", "pb", "VDDA", "VDDA", 8, 2, note="long L for supply rejection")
    sheet.mos("M6", PFET_LVT, "pb", "pb", "VDDA", "VDDA", 8, 2, note="matches M5")
    sheet.res("R1", "rs", "VSS", "VSS", 0.35, 8.05, "sets 10 uA at tt")

    sheet.group("start-up")
    sheet.mos("M7", PFET, "su", "enb", "VDDA", "VDDA", 0.42, 4, note="weak pull-up, sub-uA")
    sheet.mos("M8", NFET, "su", "nb", "VSS", "VSS", 4, 0.5, note="overpowers M7 once nb is up")
    sheet.mos("M9", NFET, "pb", "su", "nb", "VSS", 1, 0.5, note="kick current into the core")
    sheet.mos("M10", NFET, "su", "enb", "VSS", "VSS", 0.42, 0.15, note="holds start-up off when disabled")

    sheet.group("disable clamps")
    sheet.mos("M11", PFET, "pb", "bias_en", "VDDA", "VDDA", 0.42, 0.15, note="pb to VDDA when off")
    sheet.mos("M12", NFET, "nb", "enb", "VSS", "VSS", 0.42, 0.15, note="nb to VSS when off")

    sheet.group("sink outputs")
    sheet.mos("M13", NFET, "ibias_cp", "nb", "VSS", "VSS", 8, 4, note="1:1 with M3, L=4 for high rout")
    sheet.mos("M14", NFET, "ibias_vco", "nb", "VSS", "VSS", 8, 4, note="1:1 with M3, L=4 for high rout")

    # vmid divider, 10 units over 9 units
    sheet.group("vmid divider")
    sheet.mos("M15", PFET, "dtop", "enb", "VDDA", "VDDA", 4, 0.15, note="divider switch, 0.2 % of the string")
    nodes = ["dtop"] + [f"d{i}" for i in range(1, 10)] + ["vmid"] + [f"d{i}" for i in range(11, 19)] + ["VSS"]
    for i in range(19):
        sheet.res(f"R{i + 2}", nodes[i], nodes[i + 1], "VSS", 0.35, 30.8,
                  "unit 31.6 kohm, 3 uA string" if i == 0 else "unit")
    return sheet


if __name__ == "__main__":
    main(build)

"""Reference input buffer: two inverters from ref_in to ref_clk."""

from schgen import Sheet, main


def build():
    sheet = Sheet("pll_refbuf")
    for kind, net in [("ipin", "ref_in"), ("opin", "ref_clk"), ("iopin", "VDDD"), ("iopin", "VSS")]:
        sheet.pin(kind, net)

    sheet.mos("M1", "pfet_01v8", "ref_mid", "ref_in", "VDDD", "VDDD", 3, 0.15, 1, "threshold near mid-supply",
              at=(0, -70))
    sheet.mos("M2", "nfet_01v8", "ref_mid", "ref_in", "VSS", "VSS", 1, 0.15, 1, "small, one gate load", at=(0, 70))
    sheet.mos("M3", "pfet_01v8", "ref_clk", "ref_mid", "VDDD", "VDDD", 6, 0.15, 2, "rise matched to fall into 40 fF",
              at=(400, -70))
    sheet.mos("M4", "nfet_01v8", "ref_clk", "ref_mid", "VSS", "VSS", 2, 0.15, 1, "fall about 60 ps into 40 fF",
              at=(400, 70))
    return sheet


if __name__ == "__main__":
    main(build)

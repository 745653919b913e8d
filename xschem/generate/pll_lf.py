"""Loop filter: R1 and C1 in series, C2 across vctrl."""

from schgen import Sheet, main


def build():
    sheet = Sheet("pll_lf")
    sheet.pin("iopin", "vctrl")
    sheet.pin("iopin", "VSS")

    sheet.res("R1A", "vctrl", "vr", "VSS", 1.41, 20.5, "R1 half, 5 kohm, wide strip for low spread")
    sheet.res("R1B", "vr", "vc1", "VSS", 1.41, 20.5, "R1 half, 5 kohm")
    # zero at about a quarter of the crossover, so that a phase step's tail decays faster (about
    # 0.9 us with 80 pF in the transistor loop at tt); by hand, about 58 deg of margin with C2
    sheet.mim("C1", "vc1", "VSS", 30, 30, 28, "C1 51 pF, 28 x 1.82 pF")
    sheet.mim("C2", "vctrl", "VSS", 31.5, 31.5, 2, "C2 4 pF, 2 x 2.0 pF")
    return sheet


if __name__ == "__main__":
    main(build)

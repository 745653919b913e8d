"""Phase-frequency detector: two precharged flop channels and a mirrored reset NAND."""

from itertools import count

from schgen import Sheet, main

COLUMN = 420


def build():
    sheet = Sheet("pll_pfd")
    for kind, net in [("ipin", "ref"), ("ipin", "fb"), ("opin", "up"), ("opin", "upb"), ("opin", "dn"),
                      ("opin", "dnb"), ("iopin", "VDDD"), ("iopin", "VSS")]:
        sheet.pin(kind, net)
    number = count(1)

    def nfet(column, y, drain, gate, source, width, note):
        sheet.mos(f"M{next(number)}", "nfet_01v8", drain, gate, source, "VSS", width, 0.15, note=note,
                  at=(column * COLUMN, y))

    def pfet(column, y, drain, gate, source, width, note):
        sheet.mos(f"M{next(number)}", "pfet_01v8", drain, gate, source, "VDDD", width, 0.15, note=note,
                  at=(column * COLUMN, y))

    def inverter(column, y, a, z, n_width, p_width, n_note, p_note):
        pfet(column, y - 70, z, a, "VDDD", p_width, p_note)
        nfet(column, y + 70, z, a, "VSS", n_width, n_note)

    # one identical channel per input
    def channel(y, clock, side, out, out_bar):
        sheet.title(-120, y - 230, f"{side} channel")
        inverter(0, y, clock, f"{side}_inv", 0.5, 1, "small input load", "2x n for mid threshold")
        inverter(1, y, f"{side}_inv", f"{side}_clk", 0.7, 1.4, "drives two flop gates", "balanced edges")

        # precharge stage
        pfet(2, y - 150, f"{side}_stack_p", "reset", "VDDD", 0.84, "precharge only, not timed")
        pfet(2, y - 60, f"{side}_pre", f"{side}_clk", f"{side}_stack_p", 0.84, "same as series partner")
        nfet(2, y + 60, f"{side}_pre", "reset", "VSS", 0.6, "narrow, centers the overlap")

        # evaluate stage, active low output
        pfet(3, y - 120, f"{side}_low", f"{side}_pre", "VDDD", 2, "release edge inside overlap")
        nfet(3, y, f"{side}_low", f"{side}_clk", f"{side}_stack_n", 1, "series pair sets clock to out")
        nfet(3, y + 120, f"{side}_stack_n", f"{side}_pre", "VSS", 1, "same as series partner")

        # true output through the pass gate
        nfet(4, y - 120, f"{side}_pass", "VDDD", f"{side}_low", 0.5, "pass gate matches one inverter")
        pfet(4, y - 220, f"{side}_pass", "VSS", f"{side}_low", 0.5, "pass gate, balances n")
        inverter(5, y - 150, f"{side}_pass", out, 1, 2, "drives 10 fF switch gate", "matched rise and fall")

        # complement through two inverters
        inverter(4, y + 200, f"{side}_low", f"{side}_mid", 0.8, 2.6,
                 "n narrow, balances pass gate", "p wide, balances pass gate")
        inverter(5, y + 200, f"{side}_mid", out_bar, 1, 2, "same as true output", "same as true output")

    channel(0, "ref", "up", "up", "upb")
    channel(700, "fb", "dn", "dn", "dnb")

    # reset NAND with two mirrored stacks, so up_mid and dn_mid see the same load
    y = 1500
    sheet.title(-120, y - 230, "reset path")
    pfet(0, y - 80, "reset_n", "up_mid", "VDDD", 1, "equal load on both sides")
    pfet(1, y - 80, "reset_n", "dn_mid", "VDDD", 1, "equal load on both sides")
    nfet(0, y + 40, "reset_n", "up_mid", "nand_left", 1, "series pair, mirrored right")
    nfet(0, y + 130, "nand_left", "dn_mid", "VSS", 1, "series pair, mirrored right")
    nfet(1, y + 40, "reset_n", "dn_mid", "nand_right", 1, "mirror of left stack")
    nfet(1, y + 130, "nand_right", "up_mid", "VSS", 1, "mirror of left stack")
    inverter(2, y, "reset_n", "reset", 0.5, 1, "small, centers the overlap", "small, centers the overlap")
    return sheet


if __name__ == "__main__":
    main(build)

"""Divide-by-16 ripple counter of TSPC flops, with the fb retimer and output buffers."""

from schgen import Logic, Sheet, main

# (n width, p width) of an inverter, or the widths of a TSPC flop's devices
SIZES = {
    # first stage, full oscillator rate
    "s1": dict(p1=1.0, p2=1.0, n1=0.65, p3=1.2, n2=1.0, n3=1.0, p4=1.5, n4=1.0, n5=1.0),
    "q0": (1.5, 3.0),
    # ripple stages
    "s2": dict(p1=1.0, p2=1.0, n1=0.5, p3=1.0, n2=1.2, n3=1.2, p4=1.5, n4=1.0, n5=1.0),
    "s3": dict(p1=0.84, p2=0.84, n1=0.42, p3=0.84, n2=1.0, n3=1.0, p4=1.2, n4=0.84, n5=0.84),
    "s4": dict(p1=0.84, p2=0.84, n1=0.42, p3=0.84, n2=1.0, n3=1.0, p4=1.2, n4=0.84, n5=0.84),
    "q1": (1.0, 2.5), "q2": (0.84, 2.0), "q3": (0.84, 2.0),
    # retimer
    "ck1": (0.42, 0.84), "ck2": (0.42, 0.84), "ck3": (0.6, 1.2),
    "r1": dict(p1=0.84, p2=0.84, n1=0.42, p3=0.84, n2=0.84, n3=0.84, p4=1.0, n4=0.6, n5=0.6),
    "r2": (0.84, 1.5),
    "fb": (0.84, 1.68), "dc": (1.0, 2.0),
}


def tspc(logic, prefix, d, clock, out, widths, notes):
    """Positive-edge TSPC flop, out = not d."""
    x1, a, b, y, z = (f"{prefix.lower()}_{suffix}" for suffix in ("x1", "a", "b", "y", "z"))
    logic.pmos(f"M{prefix}p1", x1, d, "VDDD", widths["p1"], notes["p1"])
    logic.pmos(f"M{prefix}p2", a, clock, x1, widths["p2"], notes["p2"])
    logic.nmos(f"M{prefix}n1", a, d, "VSS", widths["n1"], notes["n1"])
    logic.pmos(f"M{prefix}p3", b, clock, "VDDD", widths["p3"], notes["p3"])
    logic.nmos(f"M{prefix}n2", b, a, y, widths["n2"], notes["n2"])
    logic.nmos(f"M{prefix}n3", y, clock, "VSS", widths["n3"], notes["n3"])
    logic.pmos(f"M{prefix}p4", out, b, "VDDD", widths["p4"], notes["p4"])
    logic.nmos(f"M{prefix}n4", out, clock, z, widths["n4"], notes["n4"])
    logic.nmos(f"M{prefix}n5", z, b, "VSS", widths["n5"], notes["n5"])


def latch_flop(logic, prefix, d, clock, out, n_width, p_width, rate):
    """Positive-edge flop of two single-phase latches, out = d, with no precharged node."""
    a, b, c, s1, s2, s3, s4 = (f"{prefix.lower()}_{suffix}" for suffix in ("a", "b", "c", "s1", "s2", "s3", "s4"))

    # p latch, open while the clock is low
    logic.pmos(f"M{prefix}p1", s1, d, "VDDD", p_width, f"series pull-up, {rate}")
    logic.pmos(f"M{prefix}p2", a, clock, s1, p_width, f"series pull-up, {rate}")
    logic.nmos(f"M{prefix}n1", a, d, "VSS", n_width, f"pull-down, {rate}")
    logic.pmos(f"M{prefix}p3", s2, a, "VDDD", p_width, f"series pull-up, {rate}")
    logic.pmos(f"M{prefix}p4", b, clock, s2, p_width, f"series pull-up, {rate}")
    logic.nmos(f"M{prefix}n2", b, a, "VSS", n_width, f"pull-down, {rate}")

    # n latch, open while the clock is high
    logic.pmos(f"M{prefix}p5", c, b, "VDDD", p_width, f"pull-up, {rate}")
    logic.nmos(f"M{prefix}n3", c, clock, s3, n_width, f"series pull-down, {rate}")
    logic.nmos(f"M{prefix}n4", s3, b, "VSS", n_width, f"series pull-down, {rate}")
    logic.pmos(f"M{prefix}p6", out, c, "VDDD", p_width, f"pull-up, {rate}")
    logic.nmos(f"M{prefix}n5", out, clock, s4, n_width, f"series pull-down, {rate}")
    logic.nmos(f"M{prefix}n6", s4, c, "VSS", n_width, f"series pull-down, {rate}")


def fast_notes(rate):
    return dict(
        p1=f"series pull-up, {rate}", p2=f"clocked pull-up, {rate}", n1="input pull-down, light load on the loop node",
        p3=f"precharge, {rate}", n2=f"evaluate, {rate}", n3=f"clocked foot, {rate}",
        p4=f"output pull-up, {rate}", n4=f"clocked output, {rate}", n5=f"output foot, {rate}")


def build():
    sheet = Sheet("pll_div")
    for kind, net in [("ipin", "ck"), ("opin", "q0"), ("opin", "q1"), ("opin", "q2"), ("opin", "q3"),
                      ("opin", "fb"), ("opin", "div_clk"), ("iopin", "VDDD"), ("iopin", "VSS")]:
        sheet.pin(kind, net)
    logic = Logic(sheet)

    sheet.group("first stage")
    tspc(logic, "S1", "x0", "ck", "x0", SIZES["s1"], fast_notes("sized for 2.5 GHz at ff"))
    logic.inverter("Q0", "x0", "q0", *SIZES["q0"], "drives stage 2 and monitor")
    sheet.wire_load("Cw1", "ck", "VSS", "2f", "ck wire, stage 1 to retimer")
    sheet.wire_load("Cw2", "q0", "VSS", "3f", "q0 wire to stage 2 and monitor")

    sheet.group("ripple stages")
    tspc(logic, "S2", "x1", "q0", "x1", SIZES["s2"], fast_notes("ripple delay, half rate"))
    logic.inverter("Q1", "x1", "q1", *SIZES["q1"], "drives stage 3 and monitor")
    tspc(logic, "S3", "x2", "q1", "x2", SIZES["s3"], fast_notes("ripple delay, quarter rate"))
    logic.inverter("Q2", "x2", "q2", *SIZES["q2"], "drives stage 4 and monitor")
    tspc(logic, "S4", "x3", "q2", "x3", SIZES["s4"], fast_notes("ripple delay, eighth rate"))
    logic.inverter("Q3", "x3", "q3", *SIZES["q3"], "drives monitor and q3 port")
    sheet.wire_load("Cw3", "q1", "VSS", "2f", "q1 wire to monitor")
    sheet.wire_load("Cw4", "q2", "VSS", "2f", "q2 wire to monitor")
    sheet.wire_load("Cw5", "q3", "VSS", "2f", "q3 wire to monitor")

    sheet.group("feedback retimer")
    logic.inverter("CK1", "ck", "ck_d1", *SIZES["ck1"], "min, light load on ck")
    logic.inverter("CK2", "ck_d1", "ck_d2", *SIZES["ck2"], "delay for retimer setup")
    logic.inverter("CK3", "ck_d2", "ck_d3", *SIZES["ck2"], "delay for retimer setup")
    logic.inverter("CK4", "ck_d3", "ck_d4", *SIZES["ck2"], "delay for retimer setup")
    logic.inverter("CK5", "ck_d4", "ckb", *SIZES["ck3"], "clocks second retimer flop")
    tspc(logic, "R1", "x3", "x0", "r1", SIZES["r1"], fast_notes("short setup after the ripple"))
    latch_flop(logic, "R2", "r1", "ckb", "r2", *SIZES["r2"], "setup in half a period")

    sheet.group("output buffers")
    logic.inverter("FB", "r2", "fb", *SIZES["fb"], "drives 5 fF detector input")
    logic.inverter("DC", "r2", "div_clk", *SIZES["dc"], "drives 10 fF logic load")
    return sheet


if __name__ == "__main__":
    main(build)

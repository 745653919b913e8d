"""Frequency-integrity monitor: Gray-coded count, three latch ranks and the hit compare."""

from schgen import Logic, Sheet, main

MINIMUM = "min, reference rate"


def latch(logic, prefix, d, q, q_bar, open_high):
    """Static transmission-gate latch, q = d while open."""
    x = f"{prefix.lower()}_x"
    on_n, on_p = ("ckp", "ckn") if open_high else ("ckn", "ckp")
    logic.nmos(f"M{prefix}tn", x, on_n, d, 0.42, MINIMUM)
    logic.pmos(f"M{prefix}tp", x, on_p, d, 0.42, MINIMUM)
    logic.inverter(f"{prefix}f", x, q_bar, 0.42, 0.84, MINIMUM)

    keep_n, keep_p = f"{prefix.lower()}_kn", f"{prefix.lower()}_kp"
    logic.nmos(f"M{prefix}kn1", x, on_p, keep_n, 0.42, "min keeper")
    logic.nmos(f"M{prefix}kn2", keep_n, q_bar, "VSS", 0.42, "min keeper")
    logic.pmos(f"M{prefix}kp1", x, on_n, keep_p, 0.42, "min keeper")
    logic.pmos(f"M{prefix}kp2", keep_p, q_bar, "VDDD", 0.42, "min keeper")
    logic.inverter(f"{prefix}o", q_bar, q, 0.42, 0.84, "min, drives one rank and a compare")


def build():
    sheet = Sheet("pll_mon")
    for kind, net in [("ipin", "q0"), ("ipin", "q1"), ("ipin", "q2"), ("ipin", "q3"), ("ipin", "ref_clk"),
                      ("ipin", "mon_en"), ("opin", "mon_hit"), ("opin", "mon_word0"), ("opin", "mon_word1"),
                      ("opin", "mon_word2"), ("opin", "mon_word3"), ("iopin", "VDDD"), ("iopin", "VSS")]:
        sheet.pin(kind, net)
    logic = Logic(sheet)

    sheet.group("enable and clock gating")
    logic.inverter("EN1", "mon_en", "en_n", 0.42, 0.84, MINIMUM)
    logic.inverter("EN2", "en_n", "en", 0.6, 1.2, "drives six gate inputs")
    logic.nand2("CKG", "ref_clk", "en", "ck_g", 0.6, 0.84, "light load on ref_clk")
    logic.inverter("CKP", "ck_g", "ckp", 0.84, 1.68, "drives 13 latches")
    logic.inverter("CKN", "ckp", "ckn", 0.84, 1.68, "drives 13 latches")
    sheet.wire_load("Cw1", "ckp", "VSS", "4f", "latch clock wire")
    sheet.wire_load("Cw2", "ckn", "VSS", "4f", "latch clock wire")

    sheet.group("input gating")
    for i in range(4):
        logic.nand2(f"G{i}", f"q{i}", "en", f"qn{i}", 0.6, 0.6, "q0 toggles at 500 MHz")
        logic.inverter(f"B{i}", f"qn{i}", f"qp{i}", 0.6, 1.2, "drives two XOR inputs")

    sheet.group("Gray code")
    for i in range(3):
        logic.xor2(f"X{i}", f"qp{i + 1}", f"qp{i}", f"qn{i + 1}", f"qn{i}", f"g{i}", 0.6, 1.0,
                   "q0 toggles at 500 MHz")

    sheet.group("rank 1, open while ref_clk low")
    for i in range(4):
        latch(logic, f"A{i}", f"g{i}" if i < 3 else "qp3", f"s1_{i}", f"s1n_{i}", False)

    sheet.group("rank 2, open while ref_clk high")
    for i in range(4):
        latch(logic, f"B{i}", f"s1_{i}", f"s2_{i}", f"s2n_{i}", True)

    sheet.group("rank 3, open while ref_clk low")
    for i in range(4):
        latch(logic, f"C{i}", f"s2_{i}", f"s3_{i}", f"s3n_{i}", False)

    sheet.group("compare and hit")
    for i in range(4):
        logic.xor2(f"H{i}", f"s2_{i}", f"s3_{i}", f"s2n_{i}", f"s3n_{i}", f"d{i}", 0.42, 0.84, MINIMUM)
    logic.nor2("O1", "d0", "d1", "o01", 0.42, 0.84, MINIMUM)
    logic.nor2("O2", "d2", "d3", "o23", 0.42, 0.84, MINIMUM)
    logic.nand2("O3", "o01", "o23", "hit_raw", 0.42, 0.84, MINIMUM)
    latch(logic, "D0", "hit_raw", "hit_q", "hit_qn", True)
    logic.nand2("HG", "hit_q", "en", "hit_n", 0.42, 0.84, MINIMUM)
    logic.inverter("HO", "hit_n", "mon_hit", 0.6, 1.2, "drives 10 fF logic load")

    sheet.group("word readback")
    for i in range(4):
        logic.inverter(f"W{i}", f"s2n_{i}", f"mon_word{i}", 0.42, 0.84, "min, static readback")
    return sheet


if __name__ == "__main__":
    main(build)

"""Output buffer: four tapered inverters from ck to clk_out."""

from schgen import Sheet, main

COLUMN = 480

# n width, n fingers, p width, p fingers, n note, p note
STAGES = [
    (0.7, 1, 1.82, 1, "input load under 5 fF", "p 2.6x n for equal edges"),
    (2, 1, 5.2, 1, "taper about 3", "taper about 3"),
    (6, 1, 15.6, 4, "taper about 3, one finger for ff model bin", "taper about 3"),
    (18, 4, 46.8, 8, "fall under 60 ps into 200 fF at ss", "rise under 60 ps into 200 fF at ss"),
]


def build():
    sheet = Sheet("pll_obuf")
    for kind, net in [("ipin", "ck"), ("opin", "clk_out"), ("iopin", "VDDD"), ("iopin", "VSS")]:
        sheet.pin(kind, net)

    nets = ["ck", "stage1", "stage2", "stage3", "clk_out"]
    for i, (n_width, n_fingers, p_width, p_fingers, n_note, p_note) in enumerate(STAGES):
        x = COLUMN * i
        sheet.mos(f"M{2 * i + 1}", "pfet_01v8", nets[i + 1], nets[i], "VDDD", "VDDD", p_width, 0.15, p_fingers, p_note,
                  at=(x, -70))
        sheet.mos(f"M{2 * i + 2}", "nfet_01v8", nets[i + 1], nets[i], "VSS", "VSS", n_width, 0.15, n_fingers, n_note,
                  at=(x, 70))
    return sheet


if __name__ == "__main__":
    main(build)

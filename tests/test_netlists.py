"""The netlisted leaf cells keep the ports that the analog top and the benches use."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

PORTS = {
    "pll_refbuf": "ref_in ref_clk VDDD VSS",
    "pll_pfd": "ref fb up upb dn dnb VDDD VSS",
    "pll_cp": "up upb dn dnb icp0 icp1 cp_en preset preset_lo preset_hi vmid vlo vhi ibias vctrl VDDA VSS",
    "pll_lf": "vctrl VSS",
    "pll_vco": "vctrl band0 band1 band2 band3 vco_en cp_en ibias ck VDDA VSS",
    "pll_div": "ck q0 q1 q2 q3 fb div_clk VDDD VSS",
    "pll_mon": "q0 q1 q2 q3 ref_clk mon_en mon_hit mon_word0 mon_word1 mon_word2 mon_word3 VDDD VSS",
    "pll_bias": "bias_en ibias_cp ibias_vco vmid vlo vhi VDDA VSS",
    "pll_obuf": "ck clk_out VDDD VSS",
}


def subcircuit_ports(text, name):
    match = re.search(rf"(?m)^\*\*\.subckt {name}((?: \S+)*(?:\n\*\+(?: \S+)*)*)", text)
    assert match, f"no subcircuit {name} in its netlist"
    return match[1].replace("\n*+", " ").split()


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_ports(cell):
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make netlists"
    assert subcircuit_ports(path.read_text(), cell) == PORTS[cell].split()


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_no_multiplier_on_own_cells(cell):
    text = (ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "xX" and any(word.startswith("pll_") for word in words):
            assert not re.search(r"\bm\s*=", line), f"{cell}: {line}"


CORE_PORTS = ("ref_in clk_out band0 band1 band2 band3 icp0 icp1 cp_en preset preset_lo preset_hi vco_en bias_en "
              "mon_en ref_clk div_clk mon_hit mon_word0 mon_word1 mon_word2 mon_word3 VDDA VDDD VSS")


def test_core_ports():
    text = (ROOT / "spice" / "pll_core.spice").read_text().replace("\n+", " ")
    match = re.search(r"(?m)^\.subckt pll_core (.*)$", text)
    assert match, "no subcircuit pll_core in spice/pll_core.spice"
    assert match[1].split() == CORE_PORTS.split()


def test_core_instances_match_ports():
    text = (ROOT / "spice" / "pll_core.spice").read_text().replace("\n+", " ")
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].startswith("x") and words[-1] in PORTS:
            assert len(words) - 2 == len(PORTS[words[-1]].split()), line


# the specification allows low-threshold NMOS only where the top band needs the speed
@pytest.mark.parametrize("cell", sorted(set(PORTS) - {"pll_vco"}))
def test_no_low_threshold_nmos_outside_the_ring(cell):
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make netlists"
    devices = [line.split()[0] for line in path.read_text().split("\n")
               if re.search(r"\bsky130_fd_pr__nfet_01v8_lvt\b", line) and not line.startswith("*")]
    assert not devices, f"{cell} uses nfet_01v8_lvt in {', '.join(devices)}"

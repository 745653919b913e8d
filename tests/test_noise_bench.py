import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402
from common import BenchError  # noqa: E402

RING = """XMPS1 p1 pbias VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=70
XMPI1 r1 r3 p1 VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=32
XMNI1 r1 r3 n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10
XMNS1 n1 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=56
XMPS2 p2 pbias VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=70
XMPI2 r2 r1 p2 VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=32
XMNI2 r2 r1 n2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10
XMNS2 n2 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=56
X5 p3 r2 r3 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15
X6 VDDA pbias p3 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X7 r3 r2 n3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X8 VSS nbias n3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3
XMND nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=8.8
XC10 r1 b10 sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2
"""


def test_the_starving_gates_are_found_through_the_inverters_in_either_orientation():
    assert noise.starving_gates(RING) == ("pbias", "nbias")


def test_a_stage_with_two_current_sources_fails():
    with pytest.raises(BenchError, match="gates"):
        noise.starving_gates(RING.replace("X8 VSS nbias n3", "X8 VSS other n3"))
    with pytest.raises(BenchError, match="r3 meets 0 nfet"):
        noise.starving_gates(RING.replace("X7 r3 r2 n3", "X7 r4 r2 n3"))


def plot(**parts):
    """A noise plot of amplitude densities at two frequencies, with ngspice's total."""
    waves = {"frequency": np.array([1e6, 1e9])}
    total = np.zeros(2)
    for name, values in parts.items():
        waves[name] = np.array(values, dtype=float)
        if name.count(".") >= 3 or name.endswith("_thermal") or name.endswith("_1overf"):
            total += waves[name] ** 2
    waves["onoise_spectrum"] = np.sqrt(total)
    return waves


def test_noise_parts_split_white_from_flicker_by_device():
    waves = plot(**{
        "onoise.m.xf.x4.msky130_fd_pr__nfet_01v8": [5.0, 3.0],
        "onoise.m.xf.x4.msky130_fd_pr__nfet_01v8.id": [3.0, 3.0],
        "onoise.m.xf.x4.msky130_fd_pr__nfet_01v8.1overf": [4.0, 0.1],
        "onoise_r.xf.x43.rbody": [2.0, 2.0],
        "onoise_r.xf.x43.rbody_thermal": [2.0, 2.0],
        "onoise_r.xf.x43.rbody_1overf": [0.0, 0.0],
        "onoise.m.xb.x1.msky130_fd_pr__pfet_01v8.rs": [1.0, 1.0],
    })
    # the device totals are not parts
    waves["onoise_spectrum"] = np.sqrt(np.array([9 + 16 + 4 + 1, 9 + 0.01 + 4 + 1]))
    parts = noise.noise_parts(waves)
    assert set(parts) == {"xf.x4", "xf.x43", "xb.x1"}
    assert parts["xf.x4"]["white"] == pytest.approx([9, 9])
    assert parts["xf.x4"]["flicker"] == pytest.approx([16, 0.01])
    assert parts["xf.x43"]["white"] == pytest.approx([4, 4])
    white, flicker = noise.group_density(parts, "xf")
    assert white == pytest.approx([13, 13]) and flicker == pytest.approx([16, 0.01])
    with pytest.raises(BenchError, match="no noise from any device of xq"):
        noise.group_density(parts, "xq")


def test_a_part_that_is_not_read_fails():
    waves = plot(**{"onoise.m.xf.x4.msky130_fd_pr__nfet_01v8.id": [3.0, 3.0]})
    waves["onoise_spectrum"] = np.array([5.0, 5.0])
    with pytest.raises(BenchError, match="do not add up"):
        noise.noise_parts(waves)
    with pytest.raises(BenchError, match="no onoise_spectrum"):
        noise.noise_parts({"frequency": np.array([1.0])})


def test_the_lock_point_of_a_known_parabola():
    target = noise.TARGET
    curve = lambda v: target * (1 + 0.5 * (v - 0.8) - 0.2 * (v - 0.8) ** 2)  # noqa: E731
    points = [(0.7, 0, 0), (0.8, 0, 0), (0.9, 0, 0), (0.8, 4e-6, 0), (0.8, -4e-6, 0), (0.8, 0, 4e-6), (0.8, 0, -4e-6)]
    found = [curve(0.7), curve(0.8), curve(0.9), target - 20e6, target + 20e6, target + 12e6, target - 12e6]
    vctrl, kvco, gain_p, gain_n = noise.lock_point(points, found)
    assert vctrl == pytest.approx(0.8, abs=1e-9)
    assert kvco == pytest.approx(0.5 * target, rel=1e-9)
    assert gain_p == pytest.approx(-5e12, rel=1e-9)
    assert gain_n == pytest.approx(3e12, rel=1e-9)


def test_a_band_that_misses_the_target_fails():
    points = [(0.7, 0, 0), (0.8, 0, 0), (0.9, 0, 0)] + [(0.8, 0, 0)] * 4
    found = [0.5e9, 0.55e9, 0.6e9] + [0.55e9] * 4
    with pytest.raises(BenchError, match="no single lock voltage"):
        noise.lock_point(points, found)


def test_resistor_noise_of_4ktr_through_c1_reads_zero():
    f = np.geomspace(1e3, 1e9, 13)
    r1, c1 = 11e3, 80e-12
    omega = 2 * math.pi * f
    density = 4 * noise.BOLTZMANN * 300.15 * r1 * (omega * c1) ** 2 / (1 + (omega * r1 * c1) ** 2)
    assert noise.resistor_check(f, density, r1, c1, 27.0) == pytest.approx(0, abs=1e-12)
    assert noise.resistor_check(f, 2 * density, r1, c1, 27.0) == pytest.approx(1, rel=1e-9)


FLOOR_CELL = """.subckt pll_vco_probe vctrl vco_en cp_en ibias VDDA VSS r1 r2 r3 pbias nbias
XMPB ibias ibias VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=2
X7 nmin ibias VDDA VDDA sky130_fd_pr__pfet_01v8_lvt ad=1 w=24 l=1
XRF nmin nmf VSS sky130_fd_pr__res_xhigh_po W=0.35 L=1300 mult=1 m=1
XMNM fd nmf VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=23.6 nf=4
XMNMS pbias vco_en fd VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2
XMPD pbias pbias VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=1.2 W=69.6 nf=12
X12 vd vctrl vs VSS sky130_fd_pr__nfet_01v8 ad=2 w=222 l=0.5
R3 VSS vs VSS sky130_fd_pr__res_high_po w=2.85 l=14.6
.ends
"""


def test_the_floor_devices_are_told_from_the_tuning_path_by_their_nets():
    setup = SimpleNamespace(probe_oscillator=FLOOR_CELL)
    assert noise.floor_devices(setup) == {"xb.xmpb", "xb.x7", "xb.xrf", "xb.xmnm", "xb.xmnms"}


def test_a_cell_without_the_floor_nets_stops_the_split():
    setup = SimpleNamespace(probe_oscillator=FLOOR_CELL.replace("nmf", "other"))
    with pytest.raises(BenchError, match="no net nmf"):
        noise.floor_devices(setup)


def test_the_decks_own_resistors_count_towards_the_total():
    f = np.array([1e3, 1e9])
    waves = {"frequency": f, "onoise_spectrum": np.sqrt([2.0, 3.0]),
             "onoise.m.xb.xmpd.msky130_fd_pr__pfet_01v8_lvt_id": np.sqrt([1.0, 1.0]),
             "onoise_rsup_b_thermal": np.sqrt([1.0, 2.0]), "onoise_rsup_b": np.sqrt([1.0, 2.0])}
    parts = noise.noise_parts(waves)
    assert parts["rsup_b"]["white"] == pytest.approx([1.0, 2.0])


def test_groups_add_their_sources_in_power():
    seconds = {source: 0.0 for sources in noise.GROUPS.values() for source in sources}
    seconds.update(floor=3e-12, bias=4e-12, detector=1e-12, buffer=1e-12)
    groups = noise.group_jitter(seconds)
    assert set(groups) == set(noise.BUDGET_PS)
    assert groups["floor"] == pytest.approx(5e-12) and groups["edges"] == pytest.approx(math.sqrt(2) * 1e-12)
    assert groups["ring"] == 0
    seconds.pop("retimer")
    with pytest.raises(BenchError, match="no jitter for retimer"):
        noise.group_jitter(seconds)


def test_the_budget_lines_add_to_the_plan_total():
    assert math.sqrt(sum(value ** 2 for value in noise.BUDGET_PS.values())) == pytest.approx(9.0, abs=0.05)

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import edges  # noqa: E402
from common import BenchError  # noqa: E402

CELL = """** sch_path: xschem/pll_obuf.sch
**.subckt pll_obuf ck clk_out VDDD VSS
*.ipin ck
XM1 stage1 ck VDDD VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.82 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ sa=0 sb=0 sd=0 mult=1 m=1
XM2 stage1 ck VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.7
XM3 clk_out stage1 mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2
XM4 mid stage1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2
Cw1 ck VSS 2f m=1
**.ends
.end
"""


# One edge

def test_white_noise_over_a_known_ramp():
    # 1e-22 A^2/Hz over a 90 ps ramp (0.9 V at 10 V/ns) driven by 100 uA
    white_s2, _ = edges.edge_jitter(1e-22, [0.0], 1e10, 1e-4, 1.8)
    assert white_s2 == pytest.approx(1e-22 * 90e-12 / 2 / 1e-8, rel=1e-12)
    assert math.sqrt(white_s2) == pytest.approx(21.2e-15, rel=1e-3)


def test_white_noise_matches_ramps_with_random_charge():
    # ramps of 100 uA into 10 fF with white current noise, crossing 0.9 V; fixed seed
    current, capacitance, density, steps = 1e-4, 10e-15, 1e-21, 400
    ramp = 0.9 * capacitance / current
    dt = 1.5 * ramp / steps
    noise = np.random.default_rng(7).normal(0, math.sqrt(density / 2 / dt), (4000, steps))
    charge = np.cumsum((current + noise) * dt, axis=1)
    crossing = np.argmax(charge >= 0.9 * capacitance, axis=1) * dt
    white_s2, _ = edges.edge_jitter(density, [0.0], current / capacitance, current, 1.8)
    assert np.std(crossing) == pytest.approx(math.sqrt(white_s2), rel=0.1)


def test_flicker_moves_the_delay_with_the_current():
    # 1 % less current makes a 90 ps ramp 0.9 ps longer
    _, flicker = edges.edge_jitter(0.0, [(1e-6) ** 2], 1e10, 1e-4, 1.8)
    assert math.sqrt(flicker[0]) == pytest.approx(0.9e-12, rel=1e-9)


def test_the_slew_of_a_ramp():
    t = np.linspace(0, 1e-9, 1001)
    v = np.clip((t - 0.4e-9) * 20e9, 0, 1.8)
    assert edges.slew(t, v, 0.445e-9, 1.8) == pytest.approx(20e9, rel=1e-6)


# Paths

def test_each_stage_takes_its_last_edge_before_the_next():
    path = [("divider", "xdiv", "ckb"), ("retimer", "xdiv", "r2"), ("divider", "xdiv", "fb")]
    crossings = {path[0]: np.array([1.0, 2.0, 3.0, 4.0]), path[1]: np.array([2.1, 3.5]),
                 path[2]: np.array([2.2, 3.6])}
    assert edges.path_times(crossings, path, 3.6) == [3.0, 3.5, 3.6]
    crossings[path[1]] = np.array([3.7])
    with pytest.raises(BenchError, match="xdiv.r2 has no edge"):
        edges.path_times(crossings, path, 3.6)


def test_every_path_ends_on_its_output_and_names_a_known_source():
    assert [path[-1][2] for path in edges.PATHS.values()] == ["up", "dn", "clk_out"]
    assert {source for path in edges.PATHS.values() for source, _, _ in path} == set(edges.SOURCES)
    assert not edges.IN_LOOP["buffer"] and all(edges.IN_LOOP[source] for source in edges.SOURCES[:4])


# Cells

def test_an_xschem_cell_opens_with_its_ports_and_gates():
    text = CELL.replace("**.subckt", ".subckt").replace("**.ends", ".ends")
    ports, body = edges.subcircuit(text, "pll_obuf")
    assert ports == ["ck", "clk_out", "vddd", "vss"]
    assert edges.gate_nets(body) == {"ck", "stage1"}
    assert edges.subcircuit(text, "pll_div") is None


def test_library_cell_reads_the_commented_subckt(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pll.toml").write_text('[library]\nschematic = "cells/{cell}.spice"\n')
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "pll_obuf.spice").write_text(CELL)
    monkeypatch.setattr(edges, "ROOT", tmp_path)
    ports, body = edges.library_cell("pll_obuf")
    assert ports == ["ck", "clk_out", "vddd", "vss"] and "XM4 mid stage1" in body
    with pytest.raises(BenchError, match="missing"):
        edges.library_cell("pll_div")

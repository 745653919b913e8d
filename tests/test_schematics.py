"""The committed leaf-cell schematics are exactly what their generators write."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

CELLS = ["pll_refbuf", "pll_pfd", "pll_cp", "pll_lf", "pll_vco", "pll_div", "pll_mon", "pll_bias", "pll_obuf"]


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_matches_generator(cell, tmp_path):
    generator = ROOT / "xschem" / "generate" / f"{cell}.py"
    run = subprocess.run([sys.executable, str(generator), str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    generated = (tmp_path / f"{cell}.sch").read_bytes()
    committed = (ROOT / "xschem" / f"{cell}.sch").read_bytes()
    assert generated == committed, f"xschem/{cell}.sch is not its generator's output: run make schematics"

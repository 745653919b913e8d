import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches" / "logic_reset.py"
sys.path.insert(0, str(ROOT / "benches"))

from logic_reset import ResetTestError, parse  # noqa: E402


def run(folder, rtl=ROOT / "rtl"):
    return subprocess.run([sys.executable, str(RUNNER), str(folder), "--rtl", str(rtl)],
                          capture_output=True, text=True, timeout=60)


def copy_rtl(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    return rtl


def test_clean_reset_leaves_no_unknown_output(tmp_path):
    result = subprocess.run([sys.executable, str(RUNNER), "--rtl", str(ROOT / "rtl")],
                            capture_output=True, text=True, timeout=60,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "x_outputs = 0"


def test_band_without_reset_counts_its_pins_and_the_result_register(tmp_path):
    rtl = copy_rtl(tmp_path)
    sequencer = rtl / "pll_seq.sv"
    text = sequencer.read_text()
    assert text.count("      band       <= 4'b1000;\n") == 1
    sequencer.write_text(text.replace("      band       <= 4'b1000;\n", ""))
    result = run(tmp_path / "out", rtl)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "x_outputs = 8"


def test_missing_top_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    (rtl / "pll_ctrl.sv").unlink()
    result = run(tmp_path / "out", rtl)
    assert result.returncode != 0
    assert "pll_ctrl.sv is missing" in result.stderr
    assert "x_outputs" not in result.stdout


def test_source_that_does_not_compile_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    (rtl / "reset_sync.sv").write_text("module reset_sync (\n")
    result = run(tmp_path / "out", rtl)
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr


def test_no_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(RUNNER)], capture_output=True, text=True,
                            timeout=60, env={"PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert result.returncode != 0


def test_parse_reads_the_count():
    assert parse("unknown: lock\nx_outputs = 3\n") == 3


@pytest.mark.parametrize("output", ["", "x_outputs = \n", "x_outputs = 1\nx_outputs = 0\n",
                                    "x_outputs = -1\n"])
def test_parse_rejects_missing_or_garbled_counts(output):
    with pytest.raises(ResetTestError):
        parse(output)

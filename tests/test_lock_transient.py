import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "plots"))

import lock_transient  # noqa: E402
from lock_transient import PlotError  # noqa: E402


def point(tmp_path, line):
    (tmp_path / "header.spice").write_text(line + "\n.param MC_MM_SWITCH=0\n")
    return lock_transient.point_of(tmp_path)


def test_the_point_is_read_from_the_header(tmp_path):
    assert point(tmp_path, "* tt_027C_1v80 fref=31250000.0 monitor=0.0") == (
        "tt_027C_1v80", {"fref": 31.25e6, "monitor": 0.0})
    assert point(tmp_path, "* ss_125C_1v71") == ("ss_125C_1v71", {})


@pytest.mark.parametrize("line", ["", "tt_027C_1v80 fref=1", "* tt_027C_1v80 fref", "* tt_027C_1v80 fref=fast"])
def test_a_garbled_header_fails(tmp_path, line):
    with pytest.raises(PlotError):
        point(tmp_path, line)


def settling_table(rows):
    return "state,cycle,t_ref_s,phase_error_s\n" + "".join(f"{state},{cycle},{time_},{error}\n"
                                                          for state, cycle, time_, error in rows)


def test_the_settling_table_is_read_by_state(tmp_path):
    rows = [(state, cycle, 1e-8 + cycle * 32e-9, (-1) ** cycle * 1e-12 * (cycle + 1))
            for state in ("bits_on_before", "bits_off_before") for cycle in range(40)]
    path = tmp_path / "settling_phase_error.csv"
    path.write_text(settling_table(rows))
    runs = lock_transient.read_settling(path)
    assert list(runs) == ["bits_on_before", "bits_off_before"]
    assert runs["bits_off_before"].shape == (40, 2)
    assert runs["bits_on_before"][3] == pytest.approx([1e-8 + 96e-9, -4e-12])


@pytest.mark.parametrize("change", [
    lambda rows: rows[:20],
    lambda rows: rows[:5] + [("bits_on_before", 5, "x", 1e-12)] + rows[6:],
    lambda rows: rows[:5] + [("bits_on_before", 5, 1e-9, 1e-12)] + rows[6:],
    lambda rows: [],
])
def test_a_short_garbled_or_empty_settling_table_fails(tmp_path, change):
    rows = [("bits_on_before", cycle, 1e-8 + cycle * 32e-9, 1e-12) for cycle in range(40)]
    path = tmp_path / "settling_phase_error.csv"
    path.write_text(settling_table(change(rows)))
    with pytest.raises(PlotError):
        lock_transient.read_settling(path)


def test_a_missing_settling_table_fails(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        lock_transient.read_settling(tmp_path / "settling_phase_error.csv")


def test_spans_cover_each_stretch_of_ones():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    assert lock_transient.spans(times, np.array([0, 1, 1, 0, 1, 1])) == [(1.0, 3.0), (4.0, 5.0)]
    assert lock_transient.spans(times, np.array([1, 0, 0, 0, 0, 0])) == [(0.0, 1.0)]
    assert lock_transient.spans(times, np.zeros(6, dtype=int)) == []

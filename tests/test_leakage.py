"""Leakage measurement tests."""

import shutil
from pathlib import Path

import pytest

from deltacharge import leakage, points

CASES = Path(__file__).parent / "cases" / "leakage"


def rows_of(name):
    return points.read_points(CASES / name, leakage.NAMES)


def figures_of(out):
    return {key: float(value) for key, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}


def run_case(folder, monkeypatch, name):
    shutil.copy(CASES / name, folder / "leakage.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return leakage.main([])


def point(current, junction_n, junction_p):
    return {"current": current, "junction_n": junction_n, "junction_p": junction_p}


def groups_of(points_at, shifted=None, shift=0.0):
    keys = [(side, clamp) for side in (1, -1) for clamp in (0, 1, -1)]
    high = dict(zip(keys, points_at))
    low = {key: {**row, "current": row["current"] + (shift if key == shifted else 0.0)} for key, row in high.items()}
    return {1e-15: high, 1e-16: low}


QUIET = point(0.0, 0.0, 0.0)


def test_known_leakage():
    # 0.45 pA into in with in 4 mV low, and the lower gmin moves one point by 0.02 pA
    figures = leakage.leakage(leakage.group(rows_of("good.txt")))
    assert figures["gmin"] == pytest.approx(0.02e-12, abs=1e-18)
    assert figures["leak"] == pytest.approx(0.47e-12, abs=1e-18)
    assert figures["junction_n"] == pytest.approx(0.30e-12, abs=1e-18)
    assert figures["junction_p"] == pytest.approx(0.15e-12, abs=1e-18)
    # 0.45 + 0.30 with the n+ junction current doubled
    assert figures["spread"] == pytest.approx(0.77e-12, abs=1e-18)


@pytest.mark.parametrize("first, second", [(0.3e-12, -0.5e-12), (-0.5e-12, 0.3e-12)])
def test_worst_point_in_either_order(first, second):
    groups = groups_of([QUIET, point(first, first, 0.0), QUIET, QUIET, point(second, second, 0.0), QUIET])
    figures = leakage.leakage(groups)
    assert figures["leak"] == pytest.approx(0.5e-12)
    assert figures["junction_n"] == pytest.approx(-0.5e-12)


@pytest.mark.parametrize("junction_n, junction_p", [(0.1e-12, 0.3e-12), (0.3e-12, 0.1e-12)])
def test_larger_polarity_doubled_in_either_order(junction_n, junction_p):
    groups = groups_of([QUIET, point(0.4e-12, junction_n, junction_p), QUIET, QUIET, QUIET, QUIET])
    assert leakage.leakage(groups)["spread"] == pytest.approx(0.7e-12)


def test_opposite_polarities_doubled():
    # The net of two opposite junction currents grows by the larger one when it is doubled
    groups = groups_of([QUIET, point(0.1e-12, 2.0e-12, -1.9e-12), QUIET, QUIET, QUIET, QUIET])
    figures = leakage.leakage(groups)
    assert figures["leak"] == pytest.approx(0.1e-12)
    assert figures["spread"] == pytest.approx(2.1e-12)


@pytest.mark.parametrize("shifted", [(1, 1), (-1, -1)])
def test_largest_gmin_difference_at_any_point(shifted):
    groups = groups_of([QUIET, point(0.3e-12, 0.3e-12, 0.0), QUIET, QUIET, QUIET, point(-0.2e-12, 0.0, -0.2e-12)],
                       shifted=shifted, shift=0.04e-12)
    figures = leakage.leakage(groups)
    assert figures["gmin"] == pytest.approx(0.04e-12)
    assert figures["leak"] == pytest.approx(0.34e-12)
    assert figures["spread"] == pytest.approx(0.64e-12)


def test_figure_taken_at_the_higher_gmin():
    rows = rows_of("good.txt")
    reordered = rows[6:] + rows[:6]
    assert leakage.leakage(leakage.group(reordered)) == leakage.leakage(leakage.group(rows))


def test_disagreeing_gmin_runs_fail(tmp_path, monkeypatch, capsys):
    with pytest.raises(ValueError, match="differ by 0.0800 pA"):
        leakage.leakage(leakage.group(rows_of("disagree.txt")))
    assert run_case(tmp_path, monkeypatch, "disagree.txt") == 1
    assert "leak_pa" not in capsys.readouterr().out


def test_closed_switch_refused():
    with pytest.raises(ValueError, match="integration state"):
        leakage.group(rows_of("switch_closed.txt"))


def test_missing_clamp_level_refused():
    with pytest.raises(ValueError, match="in side"):
        leakage.group(rows_of("one_clamp_level.txt"))


def test_unforced_vint_refused():
    row = rows_of("good.txt")[0]
    with pytest.raises(ValueError, match="expected plus or minus"):
        leakage.level_of({**row, "vint": row["vcmd"]})


def test_unforced_in_refused():
    row = rows_of("good.txt")[0]
    with pytest.raises(ValueError, match="expected 0 or plus or minus 4 mV"):
        leakage.clamp_of({**row, "vin": row["vcmd"] + 2e-3})


def test_post_script_prints_every_figure(tmp_path, monkeypatch, capsys):
    assert run_case(tmp_path, monkeypatch, "good.txt") == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["leak_pa"] == pytest.approx(0.47, abs=1e-6)
    assert figures["leak_gmin_pa"] == pytest.approx(0.02, abs=1e-6)
    assert figures["leak_n_pa"] == pytest.approx(0.30, abs=1e-6)
    assert figures["leak_p_pa"] == pytest.approx(0.15, abs=1e-6)
    assert figures["spread_pa"] == pytest.approx(0.77, abs=1e-6)


@pytest.mark.parametrize("name", ["garbled.txt", "short.txt"])
def test_garbled_or_short_file_fails(tmp_path, monkeypatch, name):
    assert run_case(tmp_path, monkeypatch, name) == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert leakage.main([]) == 1

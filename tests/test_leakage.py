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


def test_known_leakage():
    # 0.5 pA out of in at the low level, and the lower gmin moves it by 0.03 pA
    total, difference = leakage.leakage(leakage.group(rows_of("good.txt")))
    assert difference == pytest.approx(0.03e-12, abs=1e-18)
    assert total == pytest.approx(0.53e-12, abs=1e-18)


@pytest.mark.parametrize("high, low", [(0.3e-12, -0.5e-12), (-0.5e-12, 0.3e-12)])
def test_worst_level_in_either_order(high, low):
    groups = {1e-15: {1: high, -1: low}, 1e-16: {1: high, -1: low}}
    assert leakage.leakage(groups) == (pytest.approx(0.5e-12), 0.0)


@pytest.mark.parametrize("first, second", [(0.01e-12, 0.04e-12), (0.04e-12, 0.01e-12)])
def test_largest_gmin_difference_in_either_order(first, second):
    groups = {1e-15: {1: 0.3e-12, -1: 0.2e-12}, 1e-16: {1: 0.3e-12 + first, -1: 0.2e-12 - second}}
    total, difference = leakage.leakage(groups)
    assert difference == pytest.approx(0.04e-12)
    assert total == pytest.approx(0.34e-12)


def test_figure_taken_at_the_higher_gmin():
    rows = rows_of("good.txt")
    reordered = rows[2:] + rows[:2]
    assert leakage.leakage(leakage.group(reordered)) == leakage.leakage(leakage.group(rows))


def test_disagreeing_gmin_runs_fail(tmp_path, monkeypatch, capsys):
    with pytest.raises(ValueError, match="differ by 0.0800 pA"):
        leakage.leakage(leakage.group(rows_of("disagree.txt")))
    assert run_case(tmp_path, monkeypatch, "disagree.txt") == 1
    assert "leak_pa" not in capsys.readouterr().out


def test_closed_switch_refused():
    with pytest.raises(ValueError, match="integration state"):
        leakage.group(rows_of("switch_closed.txt"))


def test_missing_level_refused():
    with pytest.raises(ValueError, match="same side"):
        leakage.group(rows_of("one_level.txt"))


def test_unforced_vint_refused():
    row = rows_of("good.txt")[0]
    with pytest.raises(ValueError, match="expected plus or minus"):
        leakage.level_of({**row, "vint": row["vcmd"]})


def test_post_script_prints_both_figures(tmp_path, monkeypatch, capsys):
    assert run_case(tmp_path, monkeypatch, "good.txt") == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["leak_pa"] == pytest.approx(0.53, abs=1e-6)
    assert figures["leak_gmin_pa"] == pytest.approx(0.03, abs=1e-6)


def test_garbled_file_fails(tmp_path, monkeypatch):
    assert run_case(tmp_path, monkeypatch, "garbled.txt") == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert leakage.main([]) == 1

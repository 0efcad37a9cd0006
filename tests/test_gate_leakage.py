"""Gate leakage measurement tests."""

import shutil
from pathlib import Path

import pytest

from deltacharge import gate_leakage, points

CASES = Path(__file__).parent / "cases" / "gate_leakage"


def groups_of(name):
    return gate_leakage.group(points.read_points(CASES / name, gate_leakage.NAMES))


def run_case(folder, monkeypatch, name):
    shutil.copy(CASES / name, folder / "gate_leakage.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return gate_leakage.main([])


def test_known_reset_gate():
    # -0.6 pA with the far side low, plus 0.01 pA from gmin; the n+ junction (-1.0 pA) doubled gives -1.6 pA
    leak, spread, difference = gate_leakage.figures(groups_of("good.txt"), "reset")
    assert difference == pytest.approx(0.01e-12, abs=1e-18)
    assert leak == pytest.approx(0.61e-12, abs=1e-18)
    assert spread == pytest.approx(1.61e-12, abs=1e-18)


def test_known_sample_gate():
    # Either junction doubled reaches 0.8 pA on one side, and gmin adds 0.01 pA
    leak, spread, _ = gate_leakage.figures(groups_of("good.txt"), "sample")
    assert leak == pytest.approx(0.31e-12, abs=1e-18)
    assert spread == pytest.approx(0.81e-12, abs=1e-18)


def test_referral():
    # C_F / (n C): 0.2 for the reset gate at either gain, 0.2 and 0.02 for a sample gate
    assert gate_leakage.referred(1e-12, "reset", 1) == pytest.approx(0.2e-12)
    assert gate_leakage.referred(1e-12, "reset", 10) == pytest.approx(0.2e-12)
    # C_H = 4 pF
    assert gate_leakage.referred(1e-12, "sample", 1) == pytest.approx(0.05e-12)
    assert gate_leakage.referred(1e-12, "sample", 10) == pytest.approx(0.005e-12)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_either_order(order):
    rows = points.read_points(CASES / "good.txt", gate_leakage.NAMES)
    groups = gate_leakage.group([rows[index] for index in order])
    assert gate_leakage.figures(groups, "reset")[0] == pytest.approx(0.61e-12, abs=1e-18)


def test_unforced_far_terminal_refused():
    with pytest.raises(ValueError, match="expected plus or minus"):
        groups_of("far_unforced.txt")


def test_post_script_prints_figures(tmp_path, monkeypatch, capsys):
    assert run_case(tmp_path, monkeypatch, "good.txt") == 0
    out = capsys.readouterr().out
    assert "reset_spread_pa = 1.61" in out
    assert "sample_spread_n10_in_pa = 0.00405" in out


def test_missing_or_short_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gate_leakage.main([]) == 1
    (tmp_path / "gate_leakage.txt").write_text((CASES / "good.txt").read_text().splitlines()[0] + "\n")
    assert gate_leakage.main([]) == 1

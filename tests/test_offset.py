"""Clamp and sample offset tests."""

import shutil
from pathlib import Path

import pytest

from deltacharge import offset, points

CASES = Path(__file__).parent / "cases" / "offset"


def figures_of(out):
    return {key: float(value) for key, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}


def run_case(folder, monkeypatch, figure, name):
    target = "offset.txt" if figure == "clamp" else "sample_offset.txt"
    shutil.copy(CASES / name, folder / target)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return offset.main([figure])


def test_known_clamp_offset(tmp_path, monkeypatch, capsys):
    # in sits 1.2 mV above vcmd
    assert run_case(tmp_path, monkeypatch, "clamp", "clamp_good.txt") == 0
    assert figures_of(capsys.readouterr().out) == {"offset_mv": pytest.approx(1.2, abs=1e-9)}


def test_clamp_offset_sign():
    point = points.read_point(CASES / "clamp_good.txt", offset.CLAMP_NAMES)
    assert offset.clamp_offset({**point, "in": 0.6988}) == pytest.approx(-1.2e-3, abs=1e-12)


def test_open_reset_switch_fails(tmp_path, monkeypatch, capsys):
    assert run_case(tmp_path, monkeypatch, "clamp", "clamp_open.txt") == 1
    captured = capsys.readouterr()
    assert "reset state" in captured.err
    assert "offset_mv" not in captured.out


def test_known_sample_offset(tmp_path, monkeypatch, capsys):
    # 2 mV between vf and vi: 200 fF * 2 mV / 80 us = 5 pA at n = 1, 0.5 pA at n = 10
    assert run_case(tmp_path, monkeypatch, "sample", "sample_good.txt") == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["offset_mv"] == pytest.approx(2.0, abs=1e-9)
    assert figures["offset_n1_pa"] == pytest.approx(5.0, abs=1e-6)
    assert figures["offset_n10_pa"] == pytest.approx(0.5, abs=1e-7)


def test_swapped_samples_flip_the_sign(tmp_path, monkeypatch, capsys):
    assert run_case(tmp_path, monkeypatch, "sample", "sample_swapped.txt") == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["offset_n1_pa"] == pytest.approx(-5.0, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(-2.0, abs=1e-9)


@pytest.mark.parametrize("name, message", [
    ("sample_vpost_off.txt", "away from vref"),
    ("sample_not_tracking.txt", "stage f is not tracking"),
])
def test_bad_sample_operating_point_fails(tmp_path, monkeypatch, capsys, name, message):
    assert run_case(tmp_path, monkeypatch, "sample", name) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "offset_n1_pa" not in captured.out


def test_vref_away_from_half_a_volt_refused():
    point = points.read_point(CASES / "sample_good.txt", offset.SAMPLE_NAMES)
    moved = {name: value + 0.1 for name, value in point.items()}
    with pytest.raises(ValueError, match="away from vref"):
        offset.sample_offset(moved, 1)


@pytest.mark.parametrize("figure, name", [("clamp", "clamp_garbled.txt"), ("sample", "sample_garbled.txt")])
def test_garbled_point_fails(tmp_path, monkeypatch, figure, name):
    assert run_case(tmp_path, monkeypatch, figure, name) == 1


@pytest.mark.parametrize("figure", ["clamp", "sample"])
def test_missing_point_fails(tmp_path, monkeypatch, figure):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main([figure]) == 1

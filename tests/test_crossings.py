"""Crossing table tests."""

import shutil
from pathlib import Path

import pytest

from deltacharge import crossings

CASES = Path(__file__).parent / "cases" / "crossings"
LIMITS = Path(__file__).parent.parent / "signoff" / "headstage.limits.toml"
CORNER = "ff_hot_low_supply"


def make_run(folder, bench, case, status="0"):
    run = folder / bench / CORNER
    (run / "run" / "spec").mkdir(parents=True)
    if case:
        shutil.copy(CASES / case, run / "run" / "spec" / "values.csv")
    (run / "status").write_text(status + "\n")
    return f"{bench}/{CORNER}"


def test_binding_limits_read_and_stretch_rows_left_out():
    limits = crossings.read_limits(LIMITS)
    assert limits["nonlinearity"] == crossings.Limit(None, 0.3, "%")
    assert limits["integrator_pm"] == crossings.Limit(55, None, "deg")
    assert limits["clamp_offset"] == crossings.Limit(-8, 8, "mV")
    assert limits["noise"].high == 1.0
    assert "noise_stretch" not in limits


@pytest.mark.parametrize("value, status", [(70, "met"), (58, "near"), (54, "missed")])
def test_judge_against_a_floor(value, status):
    assert crossings.judge(value, crossings.Limit(55, None, "deg")) == status


@pytest.mark.parametrize("value, status", [(0.1, "met"), (0.28, "near"), (0.31, "missed")])
def test_judge_against_a_ceiling(value, status):
    assert crossings.judge(value, crossings.Limit(None, 0.3, "%")) == status


@pytest.mark.parametrize("value, status", [
    (0.0, "met"), (-7.5, "near"), (7.5, "near"), (-9, "missed"), (9, "missed"),
])
def test_judge_two_sided_either_sign(value, status):
    assert crossings.judge(value, crossings.Limit(-8, 8, "mV")) == status


def test_figures_collected_with_their_netlist(tmp_path):
    runs = [make_run(tmp_path, "integrator_loop", "integrator_loop.csv"), make_run(tmp_path, "ota_gain", "ota_gain.csv")]
    figures = crossings.collect(tmp_path, runs)
    assert [(figure.row, figure.value) for figure in figures] == [
        ("integrator_pm", 58.2), ("ota_gain_low", 60.832), ("ota_gain_high", 68.156)]
    assert {figure.netlist for figure in figures} == {"schematic"}


@pytest.mark.parametrize("case, message", [
    ("garbled.csv", "not a number"),
    ("duplicate.csv", "second value"),
    ("header_only.csv", "no figures"),
    ("wrong_corner.csv", "not at"),
    ("short_header.csv", "header"),
])
def test_bad_values_refused(tmp_path, case, message):
    run = make_run(tmp_path, "integrator_loop", case)
    with pytest.raises(ValueError, match=message):
        crossings.collect(tmp_path, [run])


def test_missing_run_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.collect(tmp_path, [f"integrator_loop/{CORNER}"])


def test_failed_bench_recorded_and_fails(tmp_path):
    passed = make_run(tmp_path, "ota_gain", "ota_gain.csv")
    failed = make_run(tmp_path, "integrator_loop", None, status="1")
    out = tmp_path / "table.rst"
    print("writing a table with one failed run")
    assert crossings.main([str(tmp_path), passed, failed, "-o", str(out), "--limits", str(LIMITS)]) == 1
    text = out.read_text()
    assert "none (signoff sim exit 1)" in text
    assert "bench failed" in text
    assert "60.83 dB, schematic" in text


def test_table_judges_each_figure(tmp_path):
    run = make_run(tmp_path, "integrator_loop", "integrator_loop.csv")
    out = tmp_path / "table.rst"
    assert crossings.main([str(tmp_path), run, "-o", str(out), "--limits", str(LIMITS)]) == 0
    rows = out.read_text().split("   * - ")[2]
    assert "58.2 deg, schematic" in rows
    assert "at least 55 deg" in rows
    assert rows.strip().endswith("near")

"""Crossing table tests."""

import shutil
from pathlib import Path

import pytest

from deltacharge import crossings

CASES = Path(__file__).parent / "cases" / "crossings"
CORNER = "ff_hot_low_supply"


def make_run(folder, bench, case, status="0", verdicts=None):
    run = folder / bench / CORNER
    (run / "run" / "spec").mkdir(parents=True)
    if case:
        shutil.copy(CASES / case, run / "run" / "spec" / "values.csv")
        verdicts = verdicts or case.replace(".csv", ".md")
        if (CASES / verdicts).exists():
            shutil.copy(CASES / verdicts, run / "run" / "spec" / "table.md")
    (run / "status").write_text(status + "\n")
    return f"{bench}/{CORNER}"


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
    run = make_run(tmp_path, "integrator_loop", case, verdicts="integrator_loop.md")
    with pytest.raises(ValueError, match=message):
        crossings.collect(tmp_path, [run])


def test_missing_run_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.collect(tmp_path, [f"integrator_loop/{CORNER}"])


@pytest.mark.parametrize("verdicts, message", [("garbled.md", "header"), ("two_rows.md", "against 2 rows")])
def test_bad_verdicts_refused(tmp_path, verdicts, message):
    run = make_run(tmp_path, "integrator_loop", "integrator_loop.csv", verdicts=verdicts)
    with pytest.raises(ValueError, match=message):
        crossings.collect(tmp_path, [run])


def test_run_without_verdicts_recorded_as_failed(tmp_path):
    run = make_run(tmp_path, "integrator_loop", "integrator_loop.csv", verdicts="absent.md")
    figures = crossings.collect(tmp_path, [run])
    assert figures[0].value is None
    assert "table.md" in figures[0].failure


def test_failed_bench_recorded_and_fails(tmp_path):
    passed = make_run(tmp_path, "ota_gain", "ota_gain.csv")
    failed = make_run(tmp_path, "integrator_loop", None, status="1")
    out = tmp_path / "table.rst"
    print("writing a table with one failed run")
    assert crossings.main([str(tmp_path), passed, failed, "-o", str(out)]) == 1
    text = out.read_text()
    assert "none (signoff sim exit 1)" in text
    assert "bench failed" in text
    assert "60.83 dB" in text


@pytest.mark.parametrize("first, second", [("integrator_loop", "missed"), ("missed", "integrator_loop")])
def test_table_carries_each_verdict(tmp_path, first, second):
    # a met and a missed margin, in both orders, each keep their own verdict
    runs = []
    for index, case in enumerate((first, second)):
        runs.append(make_run(tmp_path / str(index), "integrator_loop", f"{case}.csv"))
    figures = crossings.collect(tmp_path / "0", [runs[0]]) + crossings.collect(tmp_path / "1", [runs[1]])
    text = crossings.table(figures)
    rows = text.split("   * - ")[2:]
    expected = {"integrator_loop": ("58.2 deg", "met on the schematic"),
                "missed": ("52.1 deg", "missed on the schematic")}
    for row, case in zip(rows, (first, second)):
        value, status = expected[case]
        assert value in row
        assert "at least 55" in row
        assert row.strip().endswith(status)

"""Tests of the sequencer bench runner."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from deltacharge import sequencer_bench

CASES = Path(__file__).parent / "cases" / "sequencer"


def test_result_known_answer():
    assert sequencer_bench.read_result((CASES / "finished.log").read_text(), "sequencer_tb") == (120, 7)


@pytest.mark.parametrize("name, message", [
    ("cut_short.log", "did not reach its end"),
    ("twice.log", "printed 2 results"),
    ("garbled.log", "did not reach its end"),
    ("no_checks.log", "made no checks"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(sequencer_bench.BenchError, match=message):
        sequencer_bench.read_result((CASES / name).read_text(), "sequencer_tb")


def test_result_of_another_bench_is_not_taken():
    with pytest.raises(sequencer_bench.BenchError, match="sequencer_reset_tb did not reach its end"):
        sequencer_bench.read_result((CASES / "finished.log").read_text(), "sequencer_reset_tb")


def test_failures_add_up(tmp_path, monkeypatch, capsys):
    results = iter([(100, 3), (200, 4)])
    monkeypatch.setattr(sequencer_bench, "run_bench", lambda *args: next(results))
    assert sequencer_bench.main(["--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "failures = 7"


def test_clean_rtl_passes(tmp_path, capsys):
    assert sequencer_bench.main(["--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "failures = 0"


def test_compile_failure_prints_no_figure(tmp_path, capsys):
    assert sequencer_bench.main(["--folder", str(tmp_path), "--rtl", str(CASES / "broken.sv")]) == 1
    output = capsys.readouterr()
    assert "failures =" not in output.out
    assert "sequencer_tb did not compile" in output.err


def test_missing_simulator_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert sequencer_bench.main(["--folder", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert "failures =" not in output.out
    assert "iverilog is not on PATH" in output.err


def patched_rtl(folder, patch):
    """Apply a planted fault to a copy of the RTL and return the copy."""
    copy = folder / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(sequencer_bench.RTL, copy / "rtl" / "sequencer.sv")
    patch = (CASES / patch).resolve()
    assert patch.read_text().startswith("Deliberate test bug:")
    applied = subprocess.run(["patch", "-p1", "--batch", "--fuzz=0", "-d", str(copy), "-i", str(patch)],
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert applied.returncode == 0, applied.stdout
    return copy / "rtl" / "sequencer.sv"


@pytest.mark.parametrize("patch, bench", [
    ("range_every_cycle.patch", "sequencer_tb"),
    ("range_at_cycle_1.patch", "sequencer_tb"),
    ("range_from_gain10.patch", "sequencer_tb"),
    ("range_async_clear.patch", "sequencer_tb"),
    ("range_at_end_of_cycle_0.patch", "sequencer_tb"),
    ("range_load_at_assertion.patch", "sequencer_tb"),
    ("range_without_reset_load.patch", "sequencer_reset_tb"),
])
def test_range_fault_is_caught(tmp_path, capsys, patch, bench):
    rtl = patched_rtl(tmp_path, patch)
    assert sequencer_bench.main(["--folder", str(tmp_path), "--rtl", str(rtl)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert re.fullmatch(r"failures = [1-9]\d*", lines[-1])
    assert any(re.fullmatch(rf"sequencer_bench: {bench} made \d+ checks with [1-9]\d* failures", line)
               for line in lines)


def test_floating_input_prints_no_figure(tmp_path, capsys):
    rtl = patched_rtl(tmp_path, "spare_input.patch")
    assert sequencer_bench.main(["--folder", str(tmp_path), "--rtl", str(rtl)]) == 1
    output = capsys.readouterr()
    assert "failures =" not in output.out
    assert "sequencer_tb leaves an input of the sequencer floating" in output.err
    assert "(spare)" in output.err

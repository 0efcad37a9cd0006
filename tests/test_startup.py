"""Start-up time tests."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from deltacharge import points, startup, wrdata

CASES = Path(__file__).parent / "cases" / "startup"
REFERENCES = {"fc": 10e-6, "pa": 5e-6, "si": 5e-6, "sf": 5e-6}


def run_case(folder, monkeypatch, op="op_conducting.txt", waves="ramp.txt"):
    shutil.copy(CASES / op, folder / "startup_op.txt")
    shutil.copy(CASES / waves, folder / "startup.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return startup.main([])


def test_last_exit_from_the_band():
    # fc leaves the band at 4.83 us, comes back at 5.38 us and enters it for good at 7 us
    data = wrdata.read(CASES / "ramp.txt", columns=4)
    moment, inside = startup.settle_time(data[:, 0], data[:, 1], 10e-6)
    assert inside
    assert moment == pytest.approx(7e-6, abs=1e-12)


def test_exponential_settling():
    time = np.linspace(0, 60e-6, 6001)
    tau = 2e-6
    current = 5e-6 * (1 - np.exp(-time / tau))
    moment, inside = startup.settle_time(time, current, 5e-6)
    assert inside
    assert moment == pytest.approx(tau * np.log(20), rel=1e-4)


def test_negative_currents_settle_alike():
    time = np.linspace(0, 60e-6, 6001)
    current = -5e-6 * (1 - np.exp(-time / 2e-6))
    assert startup.settle_time(time, current, -5e-6)[0] == pytest.approx(2e-6 * np.log(20), rel=1e-4)


def test_current_that_never_settles_gets_the_window():
    time = np.linspace(0, 60e-6, 601)
    current = np.full_like(time, 1e-9)
    assert startup.settle_time(time, current, 5e-6) == (pytest.approx(60e-6), False)


def test_current_inside_the_band_from_the_start_refused():
    time = np.linspace(0, 60e-6, 601)
    with pytest.raises(ValueError, match="inside the band"):
        startup.settle_time(time, np.full_like(time, 5e-6), 5e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_output_in_either_order(order):
    time = np.linspace(0, 60e-6, 6001)
    slow = 5e-6 * (1 - np.exp(-time / 3e-6))
    fast = 5e-6 * (1 - np.exp(-time / 1e-6))
    pair = (slow, fast)
    data = np.column_stack([time, 2 * pair[order[0]], pair[order[1]], fast, fast])
    worst = startup.worst_settle(data, REFERENCES)
    assert worst == pytest.approx(3e-6 * np.log(20), rel=1e-4)


def test_post_script_prints_the_latest_output(tmp_path, monkeypatch, capsys):
    # pa re-enters the band at 14 us, after fc (7 us), si (3.8 us) and sf (4.5 us)
    assert run_case(tmp_path, monkeypatch) == 0
    out = capsys.readouterr().out
    assert "settle_us = 14\n" in out
    assert "fc: leaves the 5% band last at 7.0000 us" in out


def test_zero_current_reference_refused(tmp_path, monkeypatch, capsys):
    assert run_case(tmp_path, monkeypatch, op="op_zero.txt") == 1
    captured = capsys.readouterr()
    assert "conducting state" in captured.err
    assert "settle_us" not in captured.out


def test_reference_check_names_each_output():
    references = points.read_point(CASES / "op_conducting.txt", startup.OUTPUTS)
    startup.check_references(references)
    with pytest.raises(ValueError, match="sf"):
        startup.check_references({**references, "sf": 0.5e-6})


@pytest.mark.parametrize("waves", ["truncated.txt", "garbled.txt"])
def test_bad_waveform_fails(tmp_path, monkeypatch, waves):
    assert run_case(tmp_path, monkeypatch, waves=waves) == 1


def test_missing_waveform_fails(tmp_path, monkeypatch):
    shutil.copy(CASES / "op_conducting.txt", tmp_path / "startup_op.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main([]) == 1

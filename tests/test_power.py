"""Frame power tests."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from deltacharge import power, wrdata

CASES = Path(__file__).parent / "cases" / "power"


def run_case(folder, monkeypatch, name):
    shutil.copy(CASES / name, folder / "power.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return power.main([])


def test_known_frame_power():
    # frame from 5.1 to 105.1 us: 100 uA for 50 us, a 10 us ramp to 300 uA, then 300 uA for 40 us,
    # so 190 uA on average and 342 uW at 1.8 V
    data = wrdata.read(CASES / "frame.txt", columns=3)
    assert power.frame_power(data) == pytest.approx(342e-6, rel=1e-9)


def test_window_ends_interpolated():
    time = np.linspace(0, 10, 11)
    assert power.window_average(time, time, 2.5, 7.25) == pytest.approx(4.875, rel=1e-12)


def test_frame_starts_on_the_first_release():
    data = wrdata.read(CASES / "frame.txt", columns=3)
    assert power.frame_start(data[:, 0], data[:, 3], 1.8) == pytest.approx(5.1e-6, abs=1e-15)


def test_post_script_prints_microwatts(tmp_path, monkeypatch, capsys):
    assert run_case(tmp_path, monkeypatch, "frame.txt") == 0
    assert "power_uw = 342\n" in capsys.readouterr().out


def test_supply_taking_power_refused():
    data = wrdata.read(CASES / "frame.txt", columns=3)
    data[:, 2] = -data[:, 2]
    with pytest.raises(ValueError, match="wrong sign"):
        power.frame_power(data)


@pytest.mark.parametrize("name, message", [
    ("short.txt", "outside the run"),
    ("no_release.txt", "never falls"),
    ("garbled.txt", "unequal width"),
])
def test_bad_run_fails(tmp_path, monkeypatch, capsys, name, message):
    assert run_case(tmp_path, monkeypatch, name) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "power_uw" not in captured.out


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert power.main([]) == 1

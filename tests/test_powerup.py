"""Power-up reading tests."""

import numpy as np
import pytest

from deltacharge import powerup

VDD = 1.8


def frame_waves(path, v_i, v_f, start=0.0, frames=1):
    """Write a wrdata file of frames whose V_i and V_f are held 80 us apart."""
    time = np.arange(0, start + frames * 100e-6 + 8e-6, 0.1e-6)
    vi = np.full_like(time, 0.5)
    vf = np.full_like(time, 0.5)
    valid = np.zeros_like(time)
    trk_i = np.zeros_like(time)
    trk_f = np.zeros_like(time)
    for index in range(frames):
        origin = start + index * 100e-6
        trk_i[(time > origin + 10.05e-6) & (time < origin + 15.05e-6)] = VDD
        trk_f[(time > origin + 90.05e-6) & (time < origin + 95.05e-6)] = VDD
        valid[(time > origin + 95.05e-6) & (time < origin + 105.05e-6)] = VDD
        vi[time > origin + 15.05e-6] = v_i
        vf[time > origin + 95.05e-6] = v_f
    columns = []
    for signal in (vi, vf, valid, trk_i, trk_f):
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def run(folder, monkeypatch, first, settled=(0.48, 0.52), frames=(1, 1), vdd=str(VDD)):
    frame_waves(folder / "powerup_first.txt", *first, start=200e-6, frames=frames[0])
    frame_waves(folder / "powerup_settled.txt", *settled, frames=frames[1])
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    return powerup.main([])


def figures_of(out):
    return {key: float(value) for key, value in
            (line.split(" = ") for line in out.splitlines() if " = " in line)}


def test_known_answer(tmp_path, monkeypatch, capsys):
    # 40 mV over 80 us on 200 fF is 100 pA; 41 mV reads 2.5% high
    assert run(tmp_path, monkeypatch, first=(0.48, 0.521)) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["settled_pa"] == pytest.approx(100.0, rel=1e-4)
    assert figures["first_pa"] == pytest.approx(102.5, rel=1e-4)
    assert figures["error_pct"] == pytest.approx(2.5, rel=1e-3)


def test_low_first_reading_is_negative(tmp_path, monkeypatch, capsys):
    # the sign follows the first reading, and a drift of twice the step reads twice the error
    assert run(tmp_path, monkeypatch, first=(0.48, 0.518)) == 0
    assert figures_of(capsys.readouterr().out)["error_pct"] == pytest.approx(-5.0, rel=1e-3)


def test_runs_are_not_exchanged(tmp_path, monkeypatch, capsys):
    # the settled run is the reference, so exchanging the runs changes the figure
    assert run(tmp_path, monkeypatch, first=(0.48, 0.52), settled=(0.48, 0.521)) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["error_pct"] == pytest.approx(-100 / 41, rel=1e-3)


def test_error_pct_refuses_a_zero_reference():
    with pytest.raises(ValueError):
        powerup.error_pct(1e-10, 0.0)


def test_implausible_settled_reading_fails(tmp_path, monkeypatch):
    # 20 mV reads 50 pA for 100 pA
    assert run(tmp_path, monkeypatch, first=(0.48, 0.52), settled=(0.48, 0.50)) == 1


def test_two_frames_in_a_run_fail(tmp_path, monkeypatch):
    assert run(tmp_path, monkeypatch, first=(0.48, 0.52), frames=(2, 1)) == 1


def test_unmarked_run_fails(tmp_path, monkeypatch):
    assert run(tmp_path, monkeypatch, first=(0.48, 0.52), frames=(0, 1)) == 1


def test_missing_run_fails(tmp_path, monkeypatch):
    run(tmp_path, monkeypatch, first=(0.48, 0.52))
    (tmp_path / "powerup_settled.txt").unlink()
    assert powerup.main([]) == 1


def test_garbled_run_fails(tmp_path, monkeypatch):
    run(tmp_path, monkeypatch, first=(0.48, 0.52))
    with open(tmp_path / "powerup_first.txt", "a") as handle:
        handle.write("1e-4 0.5 garbled\n")
    assert powerup.main([]) == 1


def test_missing_supply_fails(tmp_path, monkeypatch):
    assert run(tmp_path, monkeypatch, first=(0.48, 0.52), vdd=None) == 1

"""Transient noise check tests."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from deltacharge import cds, transient_noise

CASES = Path(__file__).parent / "cases" / "transient_noise"
NOISE_CASES = Path(__file__).parent / "cases" / "noise"
VDD = 1.8
FRAME = 100e-6
STEP = 50e-9


def write_wrdata(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def write_run(folder, currents, sigma=40e-6, seed=0):
    """Held samples of an ideal channel at n = 10 and a stepped source, in the deck's files."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, len(currents) * FRAME + 11e-6, 0.1e-6)
    vi = np.full_like(time, 0.5)
    vf = np.full_like(time, 0.5)
    valid = np.zeros_like(time)
    trk_i = np.zeros_like(time)
    trk_f = np.zeros_like(time)
    for index, value in enumerate(currents):
        base = index * FRAME
        trk_i[(time >= base + 10e-6) & (time < base + 15e-6)] = VDD
        trk_f[(time >= base + 90e-6) & (time < base + 95e-6)] = VDD
        valid[(time >= base + 95e-6) & (time < base + 110e-6)] = VDD
        vi[time >= base + 15e-6] = 0.45
        vf[time >= base + 95e-6] = 0.45 + 10 * value * cds.DT / cds.C_F
    write_wrdata(folder / "noise_transient.txt", time, vi, vf, valid, trk_i, trk_f)

    # Steps of the source as ngspice writes them: each value from just after its start
    values = sigma * np.random.default_rng(seed).standard_normal(int(time[-1] / STEP))
    starts = np.arange(len(values)) * STEP
    source_time = np.sort(np.concatenate([starts + 1e-12, starts + STEP]))
    source = np.repeat(values, 2)
    write_wrdata(folder / "noise_source.txt", source_time, 0.7 + source, np.full_like(source, 0.7))
    return values


def test_white_density_read_at_one_megahertz():
    freq = np.logspace(3, 7, 81)
    density = 1e-8 * np.sqrt(1 + 1e4 / freq)
    assert transient_noise.white_density(freq, density) == pytest.approx(1e-8 * np.sqrt(1.01), rel=1e-3)
    with pytest.raises(ValueError, match="does not hold"):
        transient_noise.white_density(freq[:40], density[:40])


def test_source_sized_from_the_density():
    # 13.543 nV/rtHz in steps of 50 ns: 13.543e-9 / sqrt(1e-7) = 42.83 uV
    assert transient_noise.source_sigma(13.543e-9, 50e-9) == pytest.approx(42.83e-6, rel=1e-3)
    assert transient_noise.source_sigma(13.543e-9, 100e-9) == pytest.approx(30.28e-6, rel=1e-3)


def test_source_spectrum_holds_the_source_power():
    sigma, step = 40e-6, 50e-9
    freq = np.linspace(0, 2000 / step, 4_000_001)
    density = transient_noise.source_spectrum(freq, sigma, step)
    assert np.trapezoid(density, freq) == pytest.approx(sigma**2, rel=1e-3)
    # white at low frequency at the density it was sized from, zero at 1/step
    assert density[0] == pytest.approx(2 * sigma**2 * step)
    assert transient_noise.source_spectrum([1 / step], sigma, step)[0] == pytest.approx(0, abs=1e-30)


def test_prediction_through_a_single_pole():
    # gain g to a pole at fc: CDS output power is S0 g^2 pi fc, with S0 = 2 sigma^2 step
    freq = np.logspace(0, 8, 2000)
    gain, corner, sigma = 26.0, 100e3, 42.8e-6
    transfer = gain / (1 + 1j * freq / corner)
    power = 2 * sigma**2 * STEP * gain**2 * np.pi * corner
    expected = (cds.C_F / 10) * np.sqrt(power) / cds.DT
    predicted = transient_noise.predicted_current(freq, transfer, sigma, STEP)
    assert predicted == pytest.approx(expected, rel=0.02)
    flat = transient_noise.predicted_current(freq, transfer, sigma, STEP, roll_off=False)
    # the pole's slow tail reaches the sinc roll-off, which takes off half a percent
    assert 0 < flat / predicted - 1 < 0.01


def test_source_steps_read_back():
    sigma = 40e-6
    values = sigma * np.random.default_rng(3).standard_normal(2000)
    starts = np.arange(len(values)) * STEP
    time = np.sort(np.concatenate([starts + 1e-12, starts + STEP]))
    held = transient_noise.held_values(time, np.repeat(values, 2))
    assert held == pytest.approx(values[: len(held)], abs=1e-15)
    assert transient_noise.check_source(held, sigma) == pytest.approx(np.std(held))


@pytest.mark.parametrize("scale, shift, message", [(2.0, 0.0, "rms"), (1.0, 10e-6, "mean")])
def test_wrong_source_refused(scale, shift, message):
    values = 40e-6 * np.random.default_rng(5).standard_normal(4000)
    with pytest.raises(ValueError, match=message):
        transient_noise.check_source(scale * values + shift, 40e-6)


def test_known_rms_with_drift_removed():
    # two runs, one frame dropped, then +a and -a about a mean that drifts from frame to frame
    a = 0.1e-12
    drift = np.array([5, 1, 2, 3]) * 1e-12
    currents = [drift + a, drift - a]
    currents[0][0] += 7e-12
    deviations, dof = transient_noise.residuals(currents)
    assert dof == 3
    rms, low, high = transient_noise.rms_interval(deviations, dof)
    assert rms == pytest.approx(a * np.sqrt(2), rel=1e-9)
    assert low < rms < high
    # the runs in the other order give the same
    assert transient_noise.rms_interval(*transient_noise.residuals(currents[::-1])) == (rms, low, high)


def test_chi_square_interval_for_forty_degrees():
    # chi-square table, 40 degrees of freedom: 59.342 and 24.433 bound the middle 95%
    deviations = np.ones(40)
    rms, low, high = transient_noise.rms_interval(deviations, 40)
    assert rms == pytest.approx(1.0)
    assert low == pytest.approx(np.sqrt(40 / 59.342), rel=1e-4)
    assert high == pytest.approx(np.sqrt(40 / 24.433), rel=1e-4)


def test_residuals_need_two_runs_and_a_frame():
    with pytest.raises(ValueError):
        transient_noise.residuals([[1.0, 2.0, 3.0]])
    with pytest.raises(ValueError):
        transient_noise.residuals([[1.0], [2.0]])


def test_run_read_through_the_cds_reader(tmp_path):
    currents = [0.5e-12, 1.0e-12, 1.1e-12, 0.9e-12, 1.2e-12, 1.0e-12, 0.8e-12]
    write_run(tmp_path, currents)
    read, realised = transient_noise.read_run(tmp_path, 40e-6)
    assert read == pytest.approx(currents, abs=1e-16)
    assert realised == pytest.approx(40e-6, rel=0.05)
    assert (tmp_path / "frames.csv").read_text().startswith("t_i,v_i,t_f,v_f\n")


def test_short_run_refused(tmp_path):
    write_run(tmp_path, [1e-12] * 6)
    with pytest.raises(ValueError, match="6 frames, expected 7"):
        transient_noise.read_run(tmp_path, 40e-6)


def test_garbled_run_refused(tmp_path):
    write_run(tmp_path, [1e-12] * 7)
    shutil.copy(CASES / "waves_garbled.txt", tmp_path / "noise_transient.txt")
    with pytest.raises(ValueError):
        transient_noise.read_run(tmp_path, 40e-6)


def test_sizing_file_read():
    assert transient_noise.read_sizing(CASES / "sizing.txt") == {
        "density": 1.3543e-8, "sigma": 4.282684e-5, "step": 5e-8}
    with pytest.raises(ValueError, match="unparsed"):
        transient_noise.read_sizing(CASES / "sizing_garbled.txt")
    with pytest.raises(ValueError, match="no sigma"):
        transient_noise.read_sizing(CASES / "sizing_short.txt")


def write_source_run(folder, op="source_op.txt"):
    shutil.copy(CASES / op, folder / "source_op.txt")
    freq = np.logspace(3, 7, 81)
    write_wrdata(folder / "source_noise.txt", freq, np.full_like(freq, 13.5e-9))


def test_source_post_script(tmp_path, monkeypatch, capsys):
    write_source_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert transient_noise.main(["source"]) == 0
    out = capsys.readouterr().out
    assert "white_nv = 13.5000" in out
    assert "sigma_uv = 42.6907" in out


def test_source_without_bias_fails(tmp_path, monkeypatch, capsys):
    write_source_run(tmp_path, op="source_op_off.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert transient_noise.main(["source"]) == 1
    assert "not conducting" in capsys.readouterr().err


def write_transfers(folder, gain=26.0, corner=100e3):
    folder.mkdir(parents=True, exist_ok=True)
    freq = np.logspace(0, 8, 2000)
    for phase, scale in (("int", 1.0), ("reset", 0.4)):
        shutil.copy(NOISE_CASES / "op_good.txt", folder / f"ac_op_{phase}.txt")
        transfer = scale * gain / (1 + 1j * freq / corner)
        np.savetxt(folder / f"ac_{phase}.txt", np.column_stack([freq, transfer.real, transfer.imag]))


def write_corner(folder, amplitude):
    """Eight runs whose kept frames sit amplitude above and below each frame index's mean."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "sizing.txt", folder / "source.txt")
    write_transfers(folder / "ac")
    for seed in transient_noise.SEEDS:
        sign = 1 if seed % 2 else -1
        currents = [1e-12 + 0.1e-12 * index + sign * amplitude for index in range(7)]
        write_run(folder / f"seed{seed}", currents, sigma=4.282684e-5, seed=seed)


def test_corner_result_against_the_prediction(tmp_path):
    write_corner(tmp_path, 0.05e-12)
    result = transient_noise.corner_result(tmp_path)
    assert result["frames"] == 48
    assert result["dof"] == 42
    assert result["rms"] == pytest.approx(0.05e-12 * np.sqrt(48 / 42), rel=1e-6)
    power = 2 * 4.282684e-5**2 * STEP * 26.0**2 * np.pi * 100e3
    assert result["predicted"] == pytest.approx((cds.C_F / 10) * np.sqrt(power) / cds.DT, rel=0.02)
    assert result["with_reset"] == pytest.approx(result["predicted"] * np.hypot(1, 0.4), rel=1e-6)
    assert result["ratio"] == pytest.approx(result["rms"] / result["predicted"])
    assert result["agrees"] == (abs(result["ratio"] - 1) <= 0.2)


@pytest.mark.parametrize("amplitude, verdict", [(0.046e-12, "tt: ratio 1.00"), (0.03e-12, "tt: ratio 0.65")])
def test_compare_prints_the_verdict(tmp_path, capsys, amplitude, verdict):
    # the single-pole transfer predicts 0.0491 pA, and 0.046 pA about each mean measures 0.0492 pA
    write_corner(tmp_path / "tt", amplitude)
    assert transient_noise.main(["compare", "--out", str(tmp_path), "--corners", "tt"]) == 0
    out = capsys.readouterr().out
    assert verdict in out
    assert ("agrees within 20%" in out) == (amplitude > 0.04e-12)
    assert ("misses by more than 20%" in out) == (amplitude < 0.04e-12)


def test_compare_fails_on_a_garbled_run(tmp_path, capsys):
    write_corner(tmp_path / "tt", 0.04e-12)
    shutil.copy(CASES / "waves_garbled.txt", tmp_path / "tt" / "seed5" / "noise_transient.txt")
    assert transient_noise.main(["compare", "--out", str(tmp_path), "--corners", "tt"]) == 1
    assert "error" in capsys.readouterr().err


def test_compare_fails_on_a_missing_run(tmp_path):
    write_corner(tmp_path / "tt", 0.04e-12)
    shutil.rmtree(tmp_path / "tt" / "seed8")
    assert transient_noise.main(["compare", "--out", str(tmp_path), "--corners", "tt"]) == 1


def test_reseed_changes_one_line():
    deck = "* run at tt\n.option seed=1 \n.temp 27\n"
    assert transient_noise.reseed(deck, 7) == "* run at tt\n.option seed=7\n.temp 27\n"
    with pytest.raises(ValueError):
        transient_noise.reseed("* run at tt\n.temp 27\n", 7)
    with pytest.raises(ValueError):
        transient_noise.reseed(deck + ".option seed=2\n", 7)

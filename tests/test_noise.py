"""Noise estimate tests."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from deltacharge import noise

CASES = Path(__file__).parent / "cases" / "noise"
DT = 80e-6


def test_white_noise_through_cds():
    freq = np.logspace(0, 6, 600)
    density = np.full_like(freq, 1e-12)
    # band-limited white noise: 4 sin^2 averages to 2 over 1 MHz
    assert noise.cds_power(freq, density) == pytest.approx(2e-12 * 1e6, rel=0.01)


def test_single_pole_through_cds():
    freq = np.logspace(0, 10, 2000)
    corner = 1e6
    density = 1e-14 / (1 + (freq / corner) ** 2)
    assert noise.cds_power(freq, density) == pytest.approx(1e-14 * np.pi * corner, rel=0.01)


def test_cds_removes_slow_noise():
    freq = np.logspace(0, 8, 800)
    corner = 100.0
    density = 1e-12 / (1 + (freq / corner) ** 2)
    fine = np.arange(1, 1e7, 5.0)
    brute = np.trapezoid(1e-12 / (1 + (fine / corner) ** 2) * 4 * np.sin(np.pi * fine * DT) ** 2, fine)
    result = noise.cds_power(freq, density)
    assert result == pytest.approx(brute, rel=0.02)
    # far below the uncancelled 2 S0 pi fc / 2
    assert result < 0.2 * 1e-12 * np.pi * corner


def test_referral_at_gain_ten():
    # 1 mV rms at n = 10: 20 fF * 1 mV / 80 us = 0.25 pA
    assert noise.input_current(1e-6, 10) == pytest.approx(0.25e-12, rel=1e-6)
    assert noise.input_current(1e-6, 1) == pytest.approx(2.5e-12, rel=1e-6)


def test_bad_spectrum_refused():
    with pytest.raises(ValueError):
        noise.cds_power([1, 1, 2], [1, 1, 1])
    with pytest.raises(ValueError):
        noise.cds_power([1, 2, 3], [1, -1, 1])


def test_good_operating_point_accepted():
    vint_dev, vpost_dev = noise.read_op(CASES / "op_good.txt")
    noise.check_op("int", vint_dev, vpost_dev)


@pytest.mark.parametrize("name, node", [("op_vint_off.txt", "vint"), ("op_vpost_off.txt", "vpost")])
def test_operating_point_out_of_range_refused(name, node):
    vint_dev, vpost_dev = noise.read_op(CASES / name)
    with pytest.raises(ValueError, match=node):
        noise.check_op("int", vint_dev, vpost_dev)


def test_garbled_operating_point_refused():
    with pytest.raises(ValueError):
        noise.read_op(CASES / "op_garbled.txt")


def write_spectrum(path, level):
    freq = np.logspace(0, 7, 400)
    np.savetxt(path, np.column_stack([freq, np.full_like(freq, level)]))


def test_sample_term_is_kt_over_c():
    # kT/C of 4 pF at 27 C is 32.2 uV rms
    assert np.sqrt(noise.sample_variance(27.0, 0.0)) == pytest.approx(32.18e-6, rel=1e-3)
    # a quieter hold capacitor or a hotter corner changes it as kT/C
    assert noise.sample_variance(27.0, 0.0, c_hold=2e-12) == pytest.approx(2 * noise.sample_variance(27.0, 0.0))
    assert noise.sample_variance(127.0, 0.0) / noise.sample_variance(27.0, 0.0) == pytest.approx(400.15 / 300.15)
    # the buffer's power adds to it
    assert noise.sample_variance(27.0, 1e-8) == pytest.approx(1.0355e-9 + 1e-8, rel=1e-3)


def test_sample_term_refuses_bad_values():
    with pytest.raises(ValueError):
        noise.sample_variance(27.0, -1e-9)
    with pytest.raises(ValueError):
        noise.sample_variance(27.0, 0.0, c_hold=0.0)
    with pytest.raises(ValueError):
        noise.sample_variance(-300.0, 0.0)


def test_band_power_of_white_noise():
    freq = np.linspace(1.0, 1e6, 1000)
    assert noise.band_power(freq, np.full_like(freq, 1e-12)) == pytest.approx(1e-6, rel=1e-3)
    with pytest.raises(ValueError):
        noise.band_power(freq[::-1], np.full_like(freq, 1e-12))


@pytest.mark.parametrize("first, second", [(0.3e-12, 0.04e-12), (0.04e-12, 0.3e-12)])
def test_combination_in_both_orders(first, second):
    # 0.3 pA of integration noise and two samples of 0.04 pA, and the same terms exchanged
    total = noise.combine(first, second, second)
    assert total == pytest.approx(np.sqrt(first**2 + 2 * second**2), rel=1e-9)
    assert total > max(first, second)
    assert noise.combine(0.3e-12, 0.04e-12, 0.1e-12) == pytest.approx(noise.combine(0.3e-12, 0.1e-12, 0.04e-12))


def test_combination_refuses_a_negative_term():
    with pytest.raises(ValueError):
        noise.combine(0.3e-12, -0.04e-12, 0.04e-12)


def write_transfer(path, ratio=20e-15, freq=2e3, rows=1):
    # an ideal integrator, -j / (2 pi f C_F/n)
    magnitude = 1 / (2 * np.pi * freq * ratio)
    np.savetxt(path, np.tile([freq, 0.0, -magnitude], (rows, 1)))


def write_case(folder, levels, hold_level=0.0, op="op_good.txt", command_level=0.0, ratio=20e-15):
    for phase, level in levels.items():
        shutil.copy(CASES / op, folder / f"noise_op_{phase}.txt")
        write_spectrum(folder / f"noise_{phase}.txt", level)
    if hold_level is not None:
        write_spectrum(folder / "noise_hold.txt", hold_level)
    if command_level is not None:
        write_spectrum(folder / "noise_int_cmd.txt", command_level)
    if ratio is not None:
        write_transfer(folder / "noise_transfer.txt", ratio)


def figures_of(out):
    return {key: float(value) for key, value in
            (line.split(" = ") for line in out.splitlines() if " = " in line and line.startswith("noise"))}


def test_post_script_leaves_the_reset_phase_out(tmp_path, monkeypatch, capsys):
    write_case(tmp_path, {"int": 2e-6, "reset": 1e-6})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main(["-n", "10"]) == 0
    out = capsys.readouterr().out
    figures = figures_of(out)
    first = figures["noise_int_pa"]
    second = figures["noise_reset_pa"]
    assert first == pytest.approx(2 * second, rel=0.01)
    assert figures["noise_sum_pa"] == pytest.approx(np.hypot(first, second), rel=1e-3)
    # 2 uV/rtHz white over 10 MHz through CDS: sqrt(2 * 4e-12 * 1e7) = 8.9 mV, times 20 fF / 80 us
    assert first == pytest.approx(0.25 * 8.944, rel=0.02)
    # a silent buffer leaves kT/C_H: 32.2 uV in each sample, 0.00805 pA at n = 10
    assert figures["noise_sample_pa"] == pytest.approx(0.00805, rel=0.01)
    assert figures["noise_pa"] == pytest.approx(np.sqrt(first**2 + 2 * 0.00805**2), rel=1e-3)
    assert "estimate" in out


def test_post_script_adds_the_buffer(tmp_path, monkeypatch, capsys):
    # 0.1 uV/rtHz at vi over 10 MHz is 316 uV rms, far above kT/C_H
    write_case(tmp_path, {"int": 2e-6, "reset": 1e-6}, hold_level=1e-7)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main(["-n", "10"]) == 0
    figures = figures_of(capsys.readouterr().out)
    expected = 0.25 * np.sqrt(1e-14 * 1e7 + 1.0355e-9) * 1e3
    assert figures["noise_sample_pa"] == pytest.approx(expected, rel=0.01)


def test_post_script_fails_on_bad_operating_point(tmp_path, monkeypatch):
    write_case(tmp_path, {"int": 1e-6, "reset": 1e-6}, op="op_vint_off.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main([]) == 1


def test_post_script_fails_on_missing_spectrum(tmp_path, monkeypatch):
    for phase in ("int", "reset"):
        shutil.copy(CASES / "op_good.txt", tmp_path / f"noise_op_{phase}.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main([]) == 1


def test_post_script_fails_on_missing_hold_spectrum(tmp_path, monkeypatch):
    write_case(tmp_path, {"int": 1e-6, "reset": 1e-6}, hold_level=None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main([]) == 1


def test_post_script_fails_without_temperature(tmp_path, monkeypatch):
    write_case(tmp_path, {"int": 1e-6, "reset": 1e-6})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert noise.main([]) == 1


def test_ratio_of_an_ideal_integrator():
    # 200 fF at n = 10 gives 3.98 Gohm at 2 kHz
    transfer = -1j / (2 * np.pi * 2e3 * 20e-15)
    assert abs(transfer) == pytest.approx(3.979e9, rel=1e-3)
    assert noise.charge_ratio(2e3, transfer) == pytest.approx(20e-15, rel=1e-9)
    # the phase does not enter, the frequency does
    assert noise.charge_ratio(2e3, abs(transfer)) == pytest.approx(20e-15, rel=1e-9)
    assert noise.charge_ratio(4e3, transfer) == pytest.approx(10e-15, rel=1e-9)


def test_referral_known_answer_and_factor_two():
    # 1 mV rms through C_F/n = 20 fF is 0.25 pA, through 40 fF 0.5 pA
    assert noise.refer(1e-6, 20e-15) == pytest.approx(0.25e-12, rel=1e-9)
    assert noise.refer(1e-6, 40e-15) == pytest.approx(0.5e-12, rel=1e-9)
    assert noise.refer(1e-6, 20e-15) == pytest.approx(noise.input_current(1e-6, 10), rel=1e-9)


def test_referral_refuses_bad_transfer():
    with pytest.raises(ValueError):
        noise.charge_ratio(2e3, 0j)
    with pytest.raises(ValueError):
        noise.charge_ratio(0.0, 1e9)
    with pytest.raises(ValueError):
        noise.refer(1e-6, -20e-15)


@pytest.mark.parametrize("ratio", [20e-15, 23e-15])
def test_post_script_refers_through_the_transfer(tmp_path, monkeypatch, capsys, ratio):
    # a high C_F at the corner (23 fF for n = 10) raises noise_pa by 15%, not noise_nominal_pa
    write_case(tmp_path, {"int": 2e-6, "reset": 1e-6}, ratio=ratio)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main(["-n", "10"]) == 0
    figures = figures_of(capsys.readouterr().out)
    nominal = np.sqrt((0.25 * 8.944) ** 2 + 2 * 0.0161**2)
    assert figures["noise_nominal_pa"] == pytest.approx(nominal, rel=0.02)
    assert figures["noise_pa"] == pytest.approx(nominal * ratio / 20e-15, rel=0.02)
    assert figures["noise_cf_per_n_ff"] == pytest.approx(ratio * 1e15, rel=1e-4)


def test_post_script_prints_the_command_share(tmp_path, monkeypatch, capsys):
    # the command source carries half the integration phase's power
    write_case(tmp_path, {"int": 2e-6, "reset": 1e-6}, command_level=2e-6 / np.sqrt(2))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main(["-n", "10"]) == 0
    figures = figures_of(capsys.readouterr().out)
    integration = figures["noise_int_pa"]
    sample = figures["noise_sample_pa"]
    assert figures["noise_cmd_pa"] == pytest.approx(integration / np.sqrt(2), rel=1e-3)
    # doubled density: half the power stays, the other half grows fourfold
    assert figures["noise_cmd2x_pa"] == pytest.approx(np.sqrt(2.5 * integration**2 + 2 * sample**2), rel=1e-3)


def test_command_share_above_the_total_fails(tmp_path, monkeypatch):
    write_case(tmp_path, {"int": 2e-6, "reset": 1e-6}, command_level=3e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main([]) == 1


@pytest.mark.parametrize("missing", ["noise_transfer.txt", "noise_int_cmd.txt"])
def test_post_script_fails_on_missing_transfer_or_share(tmp_path, monkeypatch, missing):
    write_case(tmp_path, {"int": 2e-6, "reset": 1e-6})
    (tmp_path / missing).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main([]) == 1


def test_post_script_fails_on_a_garbled_or_swept_transfer(tmp_path, monkeypatch):
    write_case(tmp_path, {"int": 2e-6, "reset": 1e-6})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_transfer(tmp_path / "noise_transfer.txt", rows=2)
    assert noise.main([]) == 1
    (tmp_path / "noise_transfer.txt").write_text("2000 0 garbled\n")
    assert noise.main([]) == 1


def test_post_script_refers_the_nominal_figure_through_the_range_capacitance(tmp_path, monkeypatch, capsys):
    write_case(tmp_path, {"int": 2e-6, "reset": 1e-6})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main(["-n", "10"]) == 0
    narrow = figures_of(capsys.readouterr().out)
    assert noise.main(["-n", "10", "--cf", "1e-12"]) == 0
    wide = figures_of(capsys.readouterr().out)
    # Five times the capacitance refers five times the current; the measured transfer is unchanged
    assert wide["noise_nominal_pa"] == pytest.approx(5 * narrow["noise_nominal_pa"], rel=1e-6)
    assert wide["noise_pa"] == pytest.approx(narrow["noise_pa"], rel=1e-9)


def test_post_script_refuses_a_capacitance_that_is_not_positive(tmp_path, monkeypatch):
    write_case(tmp_path, {"int": 2e-6, "reset": 1e-6})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit):
        noise.main(["-n", "10", "--cf", "0"])

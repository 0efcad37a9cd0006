"""Model record tests."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from deltacharge import model, model_bench, model_records
from test_model import approx, ideal_channel

CASES = Path(__file__).parent / "cases" / "model"


def channel(**changes):
    return ideal_channel(**changes)


def test_deviation_of_a_line_is_zero():
    expected = np.linspace(-500e-12, 500e-12, 11)
    assert np.allclose(model_records.deviation(expected, 2 * expected + 1e-12), 0, atol=1e-9)
    with pytest.raises(ValueError, match="falls"):
        model_records.deviation(expected, -expected)


def test_ideal_channel_is_linear():
    currents, outputs, deviations = model_records.linearity_sweep(channel())
    assert len(currents) == 101
    assert outputs[-1] == approx(0.2, rel=1e-6)
    assert np.max(np.abs(deviations)) < 1e-6


def test_kinked_hold_error_gives_its_bow():
    # An error of 1 mV per 0.3 V either side of 0.5 V bends the transfer by a = 1/300 at the centre.
    # Against the line through 101 points the bow is a (1 - 0.505), a share of full scale.
    kinked = channel(hold_levels=(0.2, 0.5, 0.8), hold_errors=(1e-3, 0.0, 1e-3))
    _, _, deviations = model_records.linearity_sweep(kinked)
    assert np.max(np.abs(deviations)) == approx(0.505 / 300 * 100, rel=0.02)
    # the centre sits below the line and the ends above it
    assert deviations[50] < 0 < deviations[0]


def test_kinked_hold_error_at_the_bench_currents():
    # The same kink adds |rise|/300 to each output: 0.2, 0.1, 0, 0.1 and 0.2 V over 300 at the
    # five currents. The line takes their mean, 0.12/300, so the middle sits 0.12/300 V below it,
    # 0.2% of the 0.2 V full scale, where 101 points give 0.168%.
    kinked = channel(hold_levels=(0.2, 0.5, 0.8), hold_errors=(1e-3, 0.0, 1e-3))
    outputs, deviations, nonlinearity = model_records.model_linearity(kinked)
    assert outputs[-1] == approx(0.2 + 0.2 / 300, rel=1e-6)
    assert outputs[0] == approx(-0.2 + 0.2 / 300, rel=1e-6)
    assert deviations == pytest.approx([0.4 / 3, -0.1 / 3, -0.2, -0.1 / 3, 0.4 / 3], abs=1e-5)
    assert nonlinearity == approx(0.2, rel=1e-4)


def test_transistor_frames_read():
    # the middle frame reads 0.5 pA high, so the line rises 0.1 pA and the middle sits 0.4 pA above it
    deviations, nonlinearity = model_records.transistor_linearity(CASES / "linearity_frames.csv")
    assert deviations == pytest.approx([-0.02, -0.02, 0.08, -0.02, -0.02], abs=1e-6)
    assert nonlinearity == pytest.approx(0.08, abs=1e-6)


def test_short_transistor_record_refused():
    with pytest.raises(ValueError, match="4 frames"):
        model_records.transistor_linearity(CASES / "linearity_short.csv")


@pytest.mark.parametrize("first, second, name", [(0.2, 0.1, "sampled"), (0.1, 0.2, "post")])
def test_dominant_term_in_both_orders(first, second, name):
    parts = {"window": 0.01, "sampled": first, "post": second, "vref": 0.01, "sample": 0.02, "shot": 0.005}
    parts["total"] = np.sqrt(first**2 + second**2 + 0.01**2 + 2 * 0.02**2 + 0.005**2)
    found, share = model_records.dominant(parts)
    assert found == name
    assert share == approx(0.2**2 / parts["total"] ** 2)


def test_noise_against_rate_rises():
    curves = model_records.noise_against_rate(channel(), rates=np.array([1e3, 10e3]))
    assert sorted(curves) == ["channel_1pf", "channel_200ff", "tia"]
    assert curves["channel_200ff"][1] > 5 * curves["channel_200ff"][0]
    # the TIA's 4kT/R_F floor alone over 5 kHz is 25.75 fA/rtHz * sqrt(5 kHz - 1 Hz) = 1.82 pA
    assert curves["tia"][1] == approx(1.82e-12, rel=0.01)


def test_noise_against_rate_in_the_1pf_range():
    # With 5 fF of wire the only capacitance beside C_F, every term goes as C_F, so 1 pF is five times 200 fF
    curves = model_records.noise_against_rate(channel(), rates=np.array([1e3, 10e3]))
    assert curves["channel_1pf"] == approx(5 * curves["channel_200ff"], rel=0.03)
    # the TIA keeps the 200 fF range's amplifier capacitance
    larger = model_records.noise_against_rate(channel(c_core_1pf=20e-12), rates=np.array([10e3]))
    assert larger["tia"][0] == approx(curves["tia"][1], rel=1e-9)


def test_tia_counts_the_core_and_wire_as_c_s():
    noisy = model.Noise(1e-14, 0.0)
    sensor = model.Sensor(r_m=1e30, c_m=0.0, r_s=0.0, c_s=20e-12)
    on_sensor = channel(core_noise=noisy, c_core=0.0, c_wire=0.0, sensor=sensor)
    on_core = channel(core_noise=noisy, c_core=15e-12, c_wire=5e-12)
    rates = np.array([10e3])
    assert model_records.noise_against_rate(on_core, rates)["tia"] == approx(
        model_records.noise_against_rate(on_sensor, rates)["tia"], rel=1e-9)
    assert model_records.noise_against_rate(channel(core_noise=noisy), rates)["tia"] < 0.9 * (
        model_records.noise_against_rate(on_core, rates)["tia"])


def write_runs(folder, corner="tt", post_log="noise_post_tt.log", post_log_1pf="noise_1pf_post_tt.log"):
    model_folder = model_records.run_folder(folder, "model", corner)
    model_folder.mkdir(parents=True)
    shutil.copy(CASES / "parameters_tt.json", model_folder / "model_parameters.json")
    shutil.copy(CASES / "cells_extracted.spice", model_folder / "cells.spice")
    shutil.copy(CASES / "command_tt.log", model_folder / "command.log")
    for bench, log in (("noise", post_log), ("noise_1pf", post_log_1pf)):
        noise_folder = model_records.run_folder(folder, bench, corner)
        noise_folder.mkdir(parents=True)
        if log:
            shutil.copy(CASES / log, noise_folder / "post.log")
    linearity_folder = model_records.run_folder(folder, "linearity", corner)
    linearity_folder.mkdir(parents=True)
    shutil.copy(CASES / "linearity_frames.csv", linearity_folder / "frames.csv")


def test_record_written(tmp_path):
    write_runs(tmp_path / "runs")
    out = tmp_path / "doc"
    out.mkdir()
    path = model_records.record(tmp_path / "runs", out, ("tt",), ["make model-records"], "2026-12-23")
    text = path.read_text()
    assert text.startswith(".. Written by python3 -m deltacharge.model_records")
    assert "the integrator core's extraction" in text
    # the agreement of the model bench's log, and both ranges' estimates
    assert "     - 0.022" in text
    assert "     - 0.1792" in text and "     - 0.6000" in text
    assert "In the 200 fF range:" in text and "In the 1 pF range:" in text
    assert "Model, 5 currents (%)" in text and "Leakage shot" in text
    # the transistor frames' nonlinearity, judged as the linearity bench judges it
    assert "     - 0.0800" in text
    for name in ("model_linearity.csv", "model_linearity.png", "model_noise_rate.csv", "model_noise_rate.png"):
        assert (out / name).stat().st_size > 0
    assert (out / "model_noise_rate.png").stat().st_size < 80_000
    lines = (out / "model_linearity.csv").read_text().splitlines()
    assert lines[0].startswith("# Written by")
    assert lines[1] == "current_pa,model_mv_tt,model_deviation_pct_tt,transistor_deviation_pct_tt"
    assert len(lines) == 2 + 5
    assert lines[2].startswith("-500,")
    lines = (out / "model_noise_rate.csv").read_text().splitlines()
    assert lines[0].startswith("# Written by")
    assert lines[1] == "rate_ksps,channel_200ff_pa_tt,channel_1pf_pa_tt,tia_pa_tt"
    assert len(lines) == 2 + len(model_records.RATES)


def test_record_without_the_long_benches(tmp_path):
    write_runs(tmp_path / "runs", post_log=None, post_log_1pf=None)
    (tmp_path / "runs" / "linearity").rename(tmp_path / "linearity_elsewhere")
    path = model_records.record(tmp_path / "runs", tmp_path, ("tt",), ["signoff sim"], "2026-12-23",
                                without=("linearity", "noise"))
    text = path.read_text()
    assert "without runs of the linearity bench" in text
    assert "without runs of the noise benches" in text
    assert ".noise total" not in text and ".. image:: model_linearity.png" not in text
    assert "In the 1 pF range:" in text and "Dominant term" in text
    assert not (tmp_path / "model_linearity.csv").exists()
    assert (tmp_path / "model_noise_rate.csv").exists()
    with pytest.raises(ValueError, match="frames"):
        model_records.record(tmp_path / "runs", tmp_path, ("tt",), [], "2026-12-23", without=("frames",))


@pytest.mark.parametrize("post_log, post_log_1pf", [(None, "noise_1pf_post_tt.log"), ("noise_post_tt.log", None)])
def test_record_refuses_a_missing_run(tmp_path, post_log, post_log_1pf):
    write_runs(tmp_path / "runs", post_log=post_log, post_log_1pf=post_log_1pf)
    with pytest.raises(OSError):
        model_records.record(tmp_path / "runs", tmp_path, ("tt",), [], "2026-12-23")


def test_record_refuses_a_garbled_estimate(tmp_path):
    write_runs(tmp_path / "runs", post_log="figures_garbled.log")
    with pytest.raises(model_bench.SimulationError):
        model_records.record(tmp_path / "runs", tmp_path, ("tt",), [], "2026-12-23")

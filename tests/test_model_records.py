"""Model record tests."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from deltacharge import model_bench, model_records
from test_model import ideal_channel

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
    assert outputs[-1] == pytest.approx(0.2, rel=1e-6)
    assert np.max(np.abs(deviations)) < 1e-6


def test_kinked_hold_error_gives_its_bow():
    # An error of 1 mV per 0.3 V either side of 0.5 V bends the transfer by a = 1/300 at the centre.
    # Against the line through 101 points the bow is a (1 - 0.505), a share of full scale.
    kinked = channel(hold_levels=(0.2, 0.5, 0.8), hold_errors=(1e-3, 0.0, 1e-3))
    _, _, deviations = model_records.linearity_sweep(kinked)
    assert np.max(np.abs(deviations)) == pytest.approx(0.505 / 300 * 100, rel=0.02)
    # the centre sits below the line and the ends above it
    assert deviations[50] < 0 < deviations[0]


def test_transistor_frames_read():
    # the middle frame reads 0.5 pA high, so the line rises 0.1 pA and the middle sits 0.4 pA above it
    deviations = model_records.transistor_deviation(CASES / "linearity_frames.csv")
    assert deviations == pytest.approx([-0.02, -0.02, 0.08, -0.02, -0.02], abs=1e-6)


def test_short_transistor_record_refused():
    with pytest.raises(ValueError, match="4 frames"):
        model_records.transistor_deviation(CASES / "linearity_short.csv")


@pytest.mark.parametrize("first, second, name", [(0.2, 0.1, "sampled"), (0.1, 0.2, "post")])
def test_dominant_term_in_both_orders(first, second, name):
    parts = {"window": 0.01, "sampled": first, "post": second, "vref": 0.01, "sample": 0.02}
    parts["total"] = np.sqrt(first**2 + second**2 + 0.01**2 + 2 * 0.02**2)
    found, share = model_records.dominant(parts)
    assert found == name
    assert share == pytest.approx(0.2**2 / parts["total"] ** 2)


def test_noise_against_rate_rises():
    capacitive, resistive = model_records.noise_against_rate(channel(), rates=np.array([1e3, 10e3]))
    assert capacitive[1] > 5 * capacitive[0]
    # the TIA's 4kT/R_F floor alone over 5 kHz is 25.75 fA/rtHz * sqrt(5 kHz - 1 Hz) = 1.82 pA
    assert resistive[1] == pytest.approx(1.82e-12, rel=0.01)


def write_runs(folder, corner="tt", post_log="noise_post_tt.log"):
    model_folder = model_records.run_folder(folder, "model", corner)
    model_folder.mkdir(parents=True)
    shutil.copy(CASES / "parameters_tt.json", model_folder / "model_parameters.json")
    shutil.copy(CASES / "cells_extracted.spice", model_folder / "cells.spice")
    shutil.copy(CASES / "command_tt.log", model_folder / "command.log")
    noise_folder = model_records.run_folder(folder, "noise", corner)
    noise_folder.mkdir(parents=True)
    if post_log:
        shutil.copy(CASES / post_log, noise_folder / "post.log")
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
    assert "0.1792" in text and "0.086" in text
    for name in ("model_linearity.csv", "model_linearity.png", "model_noise_rate.csv", "model_noise_rate.png"):
        assert (out / name).stat().st_size > 0
    lines = (out / "model_linearity.csv").read_text().splitlines()
    assert lines[0].startswith("# Written by")
    assert lines[1] == "current_pa,output_mv_tt,deviation_pct_tt"
    assert len(lines) == 2 + 101


def test_record_refuses_a_missing_run(tmp_path):
    write_runs(tmp_path / "runs", post_log=None)
    with pytest.raises(OSError):
        model_records.record(tmp_path / "runs", tmp_path, ("tt",), [], "2026-12-23")


def test_record_refuses_a_garbled_estimate(tmp_path):
    write_runs(tmp_path / "runs", post_log="figures_garbled.log")
    with pytest.raises(model_bench.SimulationError):
        model_records.record(tmp_path / "runs", tmp_path, ("tt",), [], "2026-12-23")

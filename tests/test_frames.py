"""Frame recovery tests on synthetic waveforms."""

import argparse
from pathlib import Path

import numpy as np
import pytest

from deltacharge import cds, frames, wrdata

CASES = Path(__file__).parent / "cases" / "frames"
RECOVERY = Path(__file__).parent / "cases" / "recovery"
RECOVERY_EXPECT = [0, 100e-12, 30e-12, 5e-9, 100e-12]
RECOVERY_GAINS = [1, 1, 10, 1, 1]
VDD = 1.8
FRAME = 100e-6


def synthetic(currents, start=10e-6, swap_holds=False, swap_samples=False, gains=None, capacitances=None):
    """Waveforms of an ideal channel: V_f - V_i = n I dt / C_F, valid in cycles 19, 0 and 1."""
    gains = gains or [1] * len(currents)
    capacitances = capacitances or [cds.C_F] * len(currents)
    step = 0.1e-6
    sample = np.arange(round((start + len(currents) * FRAME + 12e-6) / step))
    time = sample * step
    vi = np.full_like(time, 0.5)
    vf = np.full_like(time, 0.5)
    valid = np.zeros_like(time)
    trk_i = np.zeros_like(time)
    trk_f = np.zeros_like(time)

    # Start every level on the first sample at or after its edge, free of rounding in a long run
    def first(edge):
        return np.ceil(edge / step - 1e-6)

    def window(begin, end):
        return (sample >= first(begin)) & (sample < first(end))

    for index, value in enumerate(currents):
        base = start + index * FRAME
        trk_i[window(base + 10e-6, base + 15e-6)] = VDD
        trk_f[window(base + 90e-6, base + 95e-6)] = VDD
        valid[window(base + 95e-6, base + 110e-6)] = VDD
        vi[sample >= first(base + 15e-6)] = 0.45
        vf[sample >= first(base + 95e-6)] = 0.45 + gains[index] * value * cds.DT / capacitances[index]
    if swap_holds:
        trk_i, trk_f = trk_f, trk_i
    if swap_samples:
        vi, vf = vf, vi
    return np.column_stack([time, vi, vf, valid, trk_i, trk_f])


def recovered(data):
    return [cds.current(frame, 1) for frame in frames.frame_records(data, VDD)]


def test_three_frames_recovered():
    currents = recovered(synthetic([0, 100e-12, -300e-12]))
    assert currents == pytest.approx([0, 100e-12, -300e-12], abs=0.2e-12)
    assert frames.frame_error(currents, [0, 100e-12, -300e-12]) < 0.2


def test_swapped_hold_edges_refused():
    with pytest.raises(cds.RecordError, match="swapped"):
        recovered(synthetic([0, 100e-12], swap_holds=True))


def test_swapped_samples_flip_the_sign():
    currents = recovered(synthetic([0, 100e-12, -300e-12], swap_samples=True))
    assert frames.frame_error(currents, [0, 100e-12, -300e-12]) > 150


def test_valid_high_at_start_refused():
    data = synthetic([0, 100e-12])
    data[:5, 3] = VDD
    with pytest.raises(ValueError, match="valid is high"):
        frames.frame_records(data, VDD)


@pytest.mark.parametrize("measured, worst", [
    ([1e-12, 102e-12, -299e-12], 1.0),
    ([1e-12, 101e-12, -293e-12], 2.0),
])
def test_frame_error_picks_the_worst_in_either_order(measured, worst):
    assert frames.frame_error(measured, [0, 100e-12, -300e-12]) == pytest.approx(worst, abs=0.01)


def test_frame_error_counts_frames():
    with pytest.raises(ValueError, match="expected"):
        frames.frame_error([0, 100e-12], [0, 100e-12, -300e-12])


def test_nonlinearity_of_a_bow():
    expected = np.array([-500, -250, 0, 250, 500]) * 1e-12
    measured = expected + 1e-3 * (expected / 500e-12) ** 2 * 500e-12
    # residual of x^2 against its own fit over -1, -0.5, 0, 0.5, 1: 0.5 at zero
    assert frames.nonlinearity(list(measured), list(expected)) == pytest.approx(0.05, rel=0.02)


@pytest.mark.parametrize("bump_at", [1, 3])
def test_nonlinearity_worst_point_either_side(bump_at):
    expected = [-500e-12, -250e-12, 0, 250e-12, 500e-12]
    measured = list(expected)
    measured[bump_at] += 5e-12
    assert frames.nonlinearity(measured, expected) == pytest.approx(0.7, abs=0.01)


def test_nonlinearity_refuses_inverted_channel():
    expected = [-500e-12, 0, 500e-12]
    with pytest.raises(ValueError, match="falls"):
        frames.nonlinearity([5e-10, 0, -5e-10], expected)


@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt"])
def test_bad_waveform_file_refused(name):
    with pytest.raises(ValueError):
        wrdata.read(CASES / name, columns=5)


def test_command_line_end_to_end(tmp_path, monkeypatch, capsys):
    data = synthetic([0, 100e-12, -300e-12])
    interleaved = np.column_stack([column for k in range(1, 6) for column in (data[:, 0], data[:, k])])
    np.savetxt(tmp_path / "frames.txt", interleaved)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert frames.main(["error", "--expect=0,100e-12,-300e-12"]) == 0
    out = capsys.readouterr().out
    assert "error_pct = " in out
    assert float(out.split("error_pct = ")[1]) < 0.2


def test_command_line_fails_without_waveforms(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert frames.main(["error", "--expect=0,1e-10"]) == 1


def recovered_record(name, gains=RECOVERY_GAINS):
    return [cds.current(frame, gain) for frame, gain in zip(cds.read_record(RECOVERY / name), gains)]


def test_recovery_known_answer():
    currents = recovered_record("five_frames.csv")
    assert currents == pytest.approx([2e-12, 102e-12, 30.2e-12, 625e-12, 104e-12], abs=0.01e-12)
    assert frames.recovery(currents, RECOVERY_EXPECT, RECOVERY_GAINS) == pytest.approx(2.0, abs=0.001)


@pytest.mark.parametrize("name, change", [("five_frames.csv", 2.0), ("swapped_reference.csv", 1.9608)])
def test_recovery_judges_the_last_frame_against_the_first(name, change):
    currents = recovered_record(name)
    assert frames.recovery(currents, RECOVERY_EXPECT, RECOVERY_GAINS) == pytest.approx(change, abs=0.001)


def test_recovery_refuses_a_wrong_gain_on_one_frame():
    currents = recovered_record("five_frames.csv", gains=[1] * 5)
    with pytest.raises(ValueError, match="frame 2 reads"):
        frames.recovery(currents, RECOVERY_EXPECT, [1] * 5)


def test_recovery_refuses_swapped_zero_frame():
    currents = recovered_record("swapped_zero.csv")
    with pytest.raises(ValueError, match="out of order"):
        frames.recovery(currents, RECOVERY_EXPECT, RECOVERY_GAINS)


def test_recovery_refuses_a_missing_frame():
    currents = recovered_record("four_frames.csv")
    with pytest.raises(ValueError, match="4 frames recovered"):
        frames.recovery(currents, RECOVERY_EXPECT, RECOVERY_GAINS)


def test_garbled_record_refused():
    with pytest.raises(cds.RecordError, match="not a number"):
        cds.read_record(RECOVERY / "garbled.csv")


@pytest.mark.parametrize("text", ["1,3,10", "1,x", ""])
def test_bad_gain_list_refused(text):
    with pytest.raises(argparse.ArgumentTypeError):
        frames.gain_list(text)


def write_recovery_waves(folder, monkeypatch):
    # Place every edge between two samples, so that each hold reads exactly dt apart
    data = synthetic([0, 100e-12, 30e-12, 400e-12, 101e-12], start=10.05e-6, gains=RECOVERY_GAINS)
    interleaved = np.column_stack([column for k in range(1, 6) for column in (data[:, 0], data[:, k])])
    np.savetxt(folder / "frames.txt", interleaved)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_recovery_command_line_end_to_end(tmp_path, monkeypatch, capsys):
    write_recovery_waves(tmp_path, monkeypatch)
    arguments = ["recovery", "--expect=0,100e-12,30e-12,5e-9,100e-12", "--gains=1,1,10,1,1"]
    assert frames.main(arguments) == 0
    out = capsys.readouterr().out
    assert "frame 2: 30.000 pA at n = 10" in out
    assert float(out.split("recovery_pct = ")[1]) == pytest.approx(1.0, abs=0.01)


def test_recovery_command_line_refuses_short_gain_list(tmp_path, monkeypatch):
    write_recovery_waves(tmp_path, monkeypatch)
    assert frames.main(["recovery", "--expect=0,100e-12,30e-12,5e-9,100e-12", "--gains=1,1,10,1"]) == 1


def test_recovery_command_line_fails_without_waveforms(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert frames.main(["recovery", "--expect=0,100e-12,30e-12,5e-9,100e-12", "--gains=1,1,10,1,1"]) == 1


def write_waves(folder, data):
    interleaved = np.column_stack([column for k in range(1, 6) for column in (data[:, 0], data[:, k])])
    np.savetxt(folder / "frames.txt", interleaved)


def test_error_and_inl_at_n10_from_one_run(tmp_path, monkeypatch, capsys):
    # A 0.5 pA bump on the -25 pA frame is 1% of the 50 pA full scale at n = 10
    # The start lies off the 0.1 us grid, so that every edge falls between two samples
    currents = [0, -50e-12, -25.5e-12, 25e-12, 50e-12]
    write_waves(tmp_path, synthetic(currents, start=10.03e-6, gains=[10] * 5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    arguments = ["error", "inl", "--expect=0,-50e-12,-25e-12,25e-12,50e-12", "-n", "10", "--full-scale=50e-12"]
    assert frames.main(arguments) == 0
    out = capsys.readouterr().out
    error = float(out.split("error_pct = ")[1].split()[0])
    inl = float(out.split("inl_pct = ")[1].split()[0])
    assert error == pytest.approx(2.0, abs=0.05)
    # residual of the bump against the line through all five, 0.7 of it at the bump
    assert inl == pytest.approx(0.7, abs=0.02)


def test_inl_full_scale_sets_the_share(tmp_path, monkeypatch, capsys):
    currents = [0, -50e-12, -25.5e-12, 25e-12, 50e-12]
    write_waves(tmp_path, synthetic(currents, start=10.03e-6, gains=[10] * 5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert frames.main(["inl", "--expect=0,-50e-12,-25e-12,25e-12,50e-12", "-n", "10"]) == 0
    out = capsys.readouterr().out
    # the default full scale of 500 pA reads ten times smaller
    assert float(out.split("inl_pct = ")[1].split()[0]) == pytest.approx(0.07, abs=0.002)


def test_refused_figure_prints_none(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path, synthetic([0, 100e-12, -300e-12]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    # inl refuses a line through two points, so error_pct must not be printed either
    assert frames.main(["error", "inl", "--expect=0,100e-12"]) == 1
    assert "error_pct" not in capsys.readouterr().out


@pytest.mark.parametrize("offset", [0.4e-12, -0.4e-12])
def test_zero_frame_read_as_it_is(tmp_path, monkeypatch, capsys, offset):
    # The first frame's own reading keeps its sign and size; error_pct subtracts it
    write_waves(tmp_path, synthetic([offset, 100e-12 + offset, -300e-12 + offset], start=10.03e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert frames.main(["error", "zero", "--expect=0,100e-12,-300e-12"]) == 0
    out = capsys.readouterr().out
    assert float(out.split("zero_frame_pa = ")[1].split()[0]) == pytest.approx(offset * 1e12, abs=0.02)
    assert float(out.split("error_pct = ")[1].split()[0]) == pytest.approx(0.0, abs=0.05)


def test_zero_frame_needs_a_zero_first_frame():
    with pytest.raises(ValueError):
        frames.zero_frame([1e-12, 2e-12], [1e-12, 2e-12])
    with pytest.raises(ValueError):
        frames.zero_frame([1e-12], [0, 1e-12])


# Range change: two frames at 200 fF, five at 1 pF, the last at 200 fF again
RANGE_EXPECT = [0, 100e-12, 0, 1.25e-9, -1.25e-9, 2.5e-9, -2.5e-9, 100e-12]
RANGES = [0, 0, 1, 1, 1, 1, 1, 0]
RANGE_ARGUMENTS = ["error", "inl", "recovery", "--expect=" + ",".join(f"{value:g}" for value in RANGE_EXPECT),
                   "--ranges=" + ",".join(str(value) for value in RANGES), "--full-scale=2.5e-9"]


def range_waves(folder, monkeypatch, readings=None, ranges=None):
    """Write a range-change run whose frames read the given currents at each frame's own C_F."""
    readings = readings or RANGE_EXPECT
    capacitances = [frames.RANGE_C_F[level] for level in (ranges or RANGES)]
    write_waves(folder, synthetic(readings, capacitances=capacitances))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def printed(output, name):
    return float(next(line for line in output.splitlines() if line.startswith(f"{name} = ")).split("=")[1])


def test_range_change_reads_each_range_at_its_own_capacitance(tmp_path, monkeypatch, capsys):
    range_waves(tmp_path, monkeypatch)
    assert frames.main(RANGE_ARGUMENTS) == 0
    output = capsys.readouterr().out
    assert printed(output, "error_pct") < 0.2
    assert printed(output, "inl_pct") < 0.02
    assert printed(output, "recovery_pct") < 0.2


def test_range_change_read_at_the_wrong_capacitance_fails_the_error(tmp_path, monkeypatch, capsys):
    # The 1 pF frames were taken with C_F = 200 fF, so the reader at 1 pF reads five times the current
    range_waves(tmp_path, monkeypatch, ranges=[0] * 8)
    assert frames.main(RANGE_ARGUMENTS) == 0
    assert printed(capsys.readouterr().out, "error_pct") == pytest.approx(400, rel=1e-2)


def test_range_error_judges_only_the_one_picofarad_frames(tmp_path, monkeypatch, capsys):
    # A 200 fF frame 10% off moves recovery, never the 1 pF error
    readings = list(RANGE_EXPECT)
    readings[-1] = 110e-12
    range_waves(tmp_path, monkeypatch, readings=readings)
    assert frames.main(RANGE_ARGUMENTS) == 0
    output = capsys.readouterr().out
    assert printed(output, "error_pct") < 0.2
    assert printed(output, "recovery_pct") == pytest.approx(10, abs=0.2)


def test_range_error_picks_the_worst_frame_in_either_order(tmp_path, monkeypatch, capsys):
    for worst in (3, 6):
        readings = list(RANGE_EXPECT)
        readings[worst] *= 1.05
        range_waves(tmp_path, monkeypatch, readings=readings)
        assert frames.main(RANGE_ARGUMENTS) == 0
        assert printed(capsys.readouterr().out, "error_pct") == pytest.approx(5, abs=0.2)


def test_range_inl_is_a_share_of_the_one_picofarad_full_scale(tmp_path, monkeypatch, capsys):
    # A 5 pA bow on the zero-current 1 pF frame is 0.2% of 2.5 nA less its share of the fit
    readings = list(RANGE_EXPECT)
    readings[2] = 5e-12
    range_waves(tmp_path, monkeypatch, readings=readings)
    assert frames.main(RANGE_ARGUMENTS) == 0
    inl = printed(capsys.readouterr().out, "inl_pct")
    assert inl == pytest.approx(0.2 * 4 / 5, rel=0.05)


def test_range_list_of_the_wrong_length_fails(tmp_path, monkeypatch):
    range_waves(tmp_path, monkeypatch)
    arguments = RANGE_ARGUMENTS[:-2] + ["--ranges=0,0,1,1,1,1,1", "--full-scale=2.5e-9"]
    assert frames.main(arguments) == 1


def test_range_list_refuses_a_garbled_level():
    with pytest.raises(argparse.ArgumentTypeError):
        frames.range_list("0,2,1")
    with pytest.raises(argparse.ArgumentTypeError):
        frames.range_list("0,one")


def test_range_with_no_frame_in_the_judged_range_fails(tmp_path, monkeypatch):
    range_waves(tmp_path, monkeypatch, ranges=[0] * 8)
    arguments = RANGE_ARGUMENTS[:-2] + ["--ranges=" + ",".join(["0"] * 8), "--full-scale=2.5e-9"]
    assert frames.main(arguments) == 1

"""Supply-ripple reader tests."""

import re

import numpy as np
import pytest

from deltacharge import cds, supply

FREQUENCY = np.array([1e3, 6.25e3, 1e5])


def write_complex(path, frequency, *vectors):
    # wrdata repeats the scale before each complex vector
    lines = []
    for k, f in enumerate(frequency):
        fields = []
        for vector in vectors:
            fields += [f, vector[k].real, vector[k].imag]
        lines.append(" ".join(f"{value:.12e}" for value in fields))
    path.write_text("\n".join(lines) + "\n")


def write_case(folder, tracked, held, gain_transimpedance, op=(0.001, -0.002)):
    (folder / "supply_op.txt").write_text(f"0 {op[0]:.6e} 0 {op[1]:.6e}\n")
    write_complex(folder / "supply_ac.txt", FREQUENCY, np.asarray(tracked, dtype=complex),
                  np.asarray(held, dtype=complex))
    write_complex(folder / "supply_gain.txt", [2e3], np.array([gain_transimpedance]))


def figures_of(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, flags=re.MULTILINE)}


def ideal_transimpedance(gain=10, frequency=2e3):
    return gain / (2j * np.pi * frequency * cds.C_F)


def test_cds_weight_by_hand():
    weight = supply.cds_weight([1e3, 6.25e3, 10e3])
    assert weight[0] == pytest.approx(2 * np.sin(np.pi * 1e3 * 80e-6), rel=1e-9)
    assert weight[0] == pytest.approx(0.4974, abs=1e-4)
    assert weight[1] == pytest.approx(2.0)
    # above 1/(2 dt) the ripple can meet the samples at any phase
    assert weight[2] == 2.0


def test_gain_of_an_ideal_integrator():
    # n dt / C_F = 10 x 80 us / 200 fF = 4 mV/pA
    assert supply.cds_gain(ideal_transimpedance()) == pytest.approx(4e9, rel=1e-9)
    assert supply.cds_gain(ideal_transimpedance(gain=1)) == pytest.approx(4e8, rel=1e-9)


def test_ripple_current_by_hand():
    # 0.1 V/V between the outputs at 6.25 kHz, 10 mV peak, weight 2, 4 mV/pA: 0.5 pA
    current = supply.ripple_current(FREQUENCY, [0.1, 0.1, 0.1], [0, 0, 0], 4e9)
    assert current[1] == pytest.approx(0.5e-12, rel=1e-9)
    assert current[0] == pytest.approx(0.5e-12 * 0.4974 / 2, rel=1e-3)


def test_a_common_term_cancels_and_opposite_terms_add():
    same = supply.ripple_current(FREQUENCY, [0.2, 0.2, 0.2], [0.2, 0.2, 0.2], 4e9)
    assert np.all(same == 0)
    opposite = supply.ripple_current(FREQUENCY, [0.1, 0.1, 0.1], [-0.1, -0.1, -0.1], 4e9)
    assert opposite[1] == pytest.approx(1e-12, rel=1e-9)


@pytest.mark.parametrize("values, index", [([1.0, 3.0, 2.0], 1), ([3.0, 1.0, 2.0], 0), ([1.0, 2.0, 3.0], 2)])
def test_worst_in_any_order(values, index):
    assert supply.worst(FREQUENCY, np.array(values)) == (values[index], FREQUENCY[index])


def test_bad_inputs_refused():
    with pytest.raises(ValueError):
        supply.ripple_current(FREQUENCY, [0.1, 0.1], [0, 0, 0], 4e9)
    with pytest.raises(ValueError):
        supply.ripple_current(FREQUENCY[::-1], [0.1] * 3, [0] * 3, 4e9)
    with pytest.raises(ValueError):
        supply.ripple_current(FREQUENCY, [0.1] * 3, [0] * 3, 0)
    with pytest.raises(ValueError):
        supply.cds_gain(0)
    with pytest.raises(ValueError):
        supply.cds_weight([0, 1e3])


def test_post_script_prints_the_worst(tmp_path, monkeypatch, capsys):
    write_case(tmp_path, [0.05, 0.1, 0.02], [0, 0, 0], ideal_transimpedance())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert supply.main(["-n", "10"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["gain_mv_per_pa"] == pytest.approx(4.0, rel=1e-6)
    assert figures["ripple_pa"] == pytest.approx(0.5, rel=1e-3)
    assert figures["ripple_freq_khz"] == pytest.approx(6.25)


@pytest.mark.parametrize("broken", ["supply_ac.txt", "supply_gain.txt", "supply_op.txt"])
def test_post_script_fails_on_a_missing_file(tmp_path, monkeypatch, broken):
    write_case(tmp_path, [0.05, 0.1, 0.02], [0, 0, 0], ideal_transimpedance())
    (tmp_path / broken).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert supply.main([]) == 1


def test_post_script_fails_on_a_garbled_line(tmp_path, monkeypatch):
    write_case(tmp_path, [0.05, 0.1, 0.02], [0, 0, 0], ideal_transimpedance())
    with open(tmp_path / "supply_ac.txt", "a") as handle:
        handle.write("1e6 0.1 nan?\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert supply.main([]) == 1


def test_operating_point_away_from_the_integration_phase_refused(tmp_path, monkeypatch):
    write_case(tmp_path, [0.05, 0.1, 0.02], [0, 0, 0], ideal_transimpedance(), op=(0.001, 0.3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert supply.main([]) == 1


def test_transient_difference_by_hand():
    # 1 mV more across the second pair of holds at n = 10 is (20 fF)(1 mV)/(80 us) = 0.25 pA
    clean = [cds.Frame(25e-6, 0.5, 105e-6, 0.5), cds.Frame(125e-6, 0.5, 205e-6, 0.6)]
    rippled = [cds.Frame(25e-6, 0.5, 105e-6, 0.5), cds.Frame(125e-6, 0.5, 205e-6, 0.601)]
    added, reading = supply.transient_current(clean, rippled, 10)
    assert added == pytest.approx(0.25e-12, rel=1e-6)
    assert reading == pytest.approx(25e-12, rel=1e-6)
    added, _ = supply.transient_current(rippled, clean, 10)
    assert added == pytest.approx(-0.25e-12, rel=1e-6)
    with pytest.raises(ValueError):
        supply.transient_current(clean, rippled[:1], 10)


def test_post_script_states_the_nominal_gain_of_the_range(tmp_path, monkeypatch, capsys):
    # The 1 pF range's nominal n dt / C_F is a fifth of the 200 fF range's
    write_case(tmp_path, [0.05, 0.1, 0.02], [0, 0, 0], ideal_transimpedance())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert supply.main(["-n", "10"]) == 0
    assert "(100.0% of the nominal n dt / C_F)" in capsys.readouterr().out
    assert supply.main(["-n", "10", "--cf", "1e-12"]) == 0
    assert "(500.0% of the nominal n dt / C_F)" in capsys.readouterr().out


def test_post_script_refuses_a_capacitance_that_is_not_positive(tmp_path, monkeypatch):
    write_case(tmp_path, [0.05, 0.1, 0.02], [0, 0, 0], ideal_transimpedance())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        supply.main(["-n", "10", "--cf", "-1e-12"])

"""Channel model and model bench tests."""

import json
import re
import tomllib
from dataclasses import fields, replace
from pathlib import Path

import numpy as np
import pytest

from deltacharge import model, model_bench

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "model"
# The corner header that signoff wrote for a run at ss_cold
HEADER = Path(__file__).parent / "fixtures" / "model" / "header_ss_cold.spice"
COMPOSE = CASES / "compose"
DT = 80e-6
ROOM = 27.0

# Measured op-amp coefficients of Kim et al., "Performance Comparison of Low Current Measurement
# Systems for Biomedical Applications", Section II.B
KIM_THERMAL = 5.494e-17
KIM_FLICKER = 3.097e-13


def approx(expected, rel=1e-6):
    """pytest.approx with no absolute tolerance.

    pytest's default of 1e-12 beside a relative one would pass any figure in amperes below a picoampere.
    """
    return pytest.approx(expected, rel=rel, abs=0)


def ideal_channel(c_f=200e-15, c_core=0.0, c_f_1pf=1e-12, c_core_1pf=0.0, **changes):
    """A channel with no leakage, offset, hold error or gain error to speak of."""
    values = dict(
        ranges=(model.Range(c_f, c_core), model.Range(c_f_1pf, c_core_1pf)), gain_open=1e12, unity=10e6,
        leak_low=0.0, leak_high=0.0, offset=0.0,
        vref=0.5, post_gain=1.0, post_gain_10=10.0, post_bandwidth_10=100e3, post_noise_gain_10=11.0,
        hold_levels=(0.2, 0.8), hold_errors=(0.0, 0.0),
        core_noise=model.Noise(1e-16, 0.0), post_noise=model.Noise(1e-16, 0.0),
        vref_noise=model.Noise(0.0, 0.0), buffer_noise=model.Noise(1e-16, 0.0), buffer_bandwidth=1e6,
        temperature=ROOM, sensor=model.Sensor(r_m=1e30, c_m=0.0, r_s=0.0, c_s=0.0))
    values.update(changes)
    return model.Channel(**values)


# CDS output

def test_ideal_output_is_charge_over_c_f():
    # 100 pA for 80 us on 200 fF is 40 mV, ten times that at n = 10
    channel = ideal_channel()
    assert model.cds_output(channel, 100e-12, 1) == approx(40e-3, rel=1e-6)
    assert model.cds_output(channel, 10e-12, 10) == approx(40e-3, rel=1e-6)
    assert model.cds_output(channel, -100e-12, 1) == approx(-40e-3, rel=1e-6)


def test_1pf_output_is_charge_over_its_c_f():
    # 1 nA for 80 us on 1 pF is 80 mV at n = 1, and 500 pA gives the 40 mV that 100 pA gives on 200 fF
    channel = ideal_channel().in_range(1)
    assert model.cds_output(channel, 1e-9, 1) == approx(80e-3, rel=1e-6)
    assert model.cds_output(channel, 500e-12, 1) == approx(40e-3, rel=1e-6)
    assert model.cds_output(channel, -100e-12, 10) == approx(-80e-3, rel=1e-6)
    # the reader takes the range's nominal C_F
    assert channel.nominal_c_f == 1e-12
    assert model.recovered_current(model.cds_output(channel, 1e-9, 1), 1, c_f=channel.nominal_c_f) == approx(
        1e-9, rel=1e-6)


def test_range_selects_c_f_and_the_core_capacitance_alone():
    channel = ideal_channel(c_core=150e-15, c_core_1pf=190e-15, c_wire=0.0)
    in_1pf = channel.in_range(1)
    assert (in_1pf.c_f, in_1pf.c_core, in_1pf.c_in, in_1pf.range1p) == (1e-12, 190e-15, 190e-15, 1)
    assert (channel.c_f, channel.c_core, channel.range1p) == (200e-15, 150e-15, 0)
    assert in_1pf.in_range(0) == channel
    for item in fields(model.Channel):
        if item.name != "range1p":
            assert getattr(in_1pf, item.name) == getattr(channel, item.name)


def test_finite_gain_in_the_1pf_range():
    # (1 + C_in/C_F)/A0 with C_in = 600 fF on 1 pF and A0 = 1000 is 0.16%, against 0.4% on 200 fF
    channel = ideal_channel(c_core=600e-15, c_core_1pf=600e-15, c_wire=0.0, gain_open=1000.0)
    assert model.cds_output(channel.in_range(1), 1e-9, 1) == approx(80e-3 / 1.0016, rel=1e-6)
    assert model.cds_output(channel, 100e-12, 1) == approx(40e-3 / 1.004, rel=1e-6)


@pytest.mark.parametrize("value", [2, -1, 0.5, "1", True, None, [1]])
def test_range_other_than_zero_or_one_refused(value):
    with pytest.raises(model.ParameterError, match="range1p must be 0 or 1"):
        ideal_channel().in_range(value)
    with pytest.raises(model.ParameterError, match="range1p must be 0 or 1"):
        ideal_channel(range1p=value)


def test_range_of_a_parameter_file_refused():
    data = json.loads((CASES / "parameters_tt.json").read_text())
    data["range1p"] = 2
    with pytest.raises(model.ParameterError, match="range1p"):
        model.channel_from_dict(data)
    data["range1p"] = 0
    data["ranges"] = data["ranges"][:1]
    with pytest.raises(model.ParameterError, match="each of the 2 ranges"):
        model.channel_from_dict(data)


def test_reader_recovers_the_model_current():
    channel = ideal_channel()
    output = model.cds_output(channel, 37e-12, 10)
    assert model.recovered_current(output, 10) == approx(37e-12, rel=1e-6)


def test_finite_gain_takes_its_share():
    # (1 + C_in/C_F)/A0 with C_in = 600 fF and A0 = 1000 is 0.4%
    channel = ideal_channel(c_core=600e-15, c_wire=0.0, gain_open=1000.0)
    assert model.cds_output(channel, 100e-12, 1) == approx(40e-3 / 1.004, rel=1e-6)


def test_shunt_returns_current_to_the_bath():
    # in at 0.7 V over 1 Tohm to a bath at 0 V takes 0.7 pA from the cell
    channel = ideal_channel(sensor=model.Sensor(r_m=1e12, c_m=0.0, r_s=0.0, c_s=0.0))
    assert model.input_current(channel, 100e-12) == approx(99.3e-12, rel=1e-6)
    assert model.input_current(channel, 100e-12, bath=0.7) == approx(100e-12, rel=1e-6)
    # the clamp offset moves in, and the shunt current with it
    shifted = replace(channel, offset=0.1)
    assert model.input_current(shifted, 100e-12) == approx(99.2e-12, rel=1e-6)


@pytest.mark.parametrize("low, high", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_leakage_follows_vint_in_both_orders(low, high):
    channel = ideal_channel(leak_low=low, leak_high=high)
    assert channel.leakage(-0.2) == approx(low)
    assert channel.leakage(0.2) == approx(high)
    assert channel.leakage(0.0) == approx((low + high) / 2)
    # leakage into in adds to the cell's current; vint falls 12.5 mV by the window's middle at 50 pA
    expected = low + (high - low) * (0.2 - 0.0125) / 0.4
    assert model.input_current(channel, 50e-12) == approx(50e-12 + expected, rel=1e-9)


def test_hold_errors_enter_as_a_difference():
    # 1 mV per volt of level: V_f sits 40 mV above V_i, so the pair adds 40 uV
    channel = ideal_channel(hold_levels=(0.2, 0.8), hold_errors=(-0.6e-3, 0.0))
    assert model.cds_output(channel, 100e-12, 1) == approx(40e-3 + 40e-6, rel=1e-6)
    # swapped errors turn the difference over
    swapped = ideal_channel(hold_levels=(0.2, 0.8), hold_errors=(0.0, -0.6e-3))
    assert model.cds_output(swapped, 100e-12, 1) == approx(40e-3 - 40e-6, rel=1e-6)


@pytest.mark.parametrize("offset, expected", [(1e-3, 41e-3), (-1e-3, 39e-3)])
def test_hold_offset_adds_to_the_difference(offset, expected):
    channel = ideal_channel(hold_offset=offset)
    assert model.cds_output(channel, 100e-12, 1) == approx(expected, rel=1e-6)
    # with no current the reader sees the offset alone, 2.5 pA per mV at n = 1
    reading = model.recovered_current(model.cds_output(channel, 0.0, 1), 1)
    assert reading == approx(offset / 1e-3 * 2.5e-12, rel=1e-6)


def test_offset_referred_to_the_input():
    # C_F/(n dt) = 200 fF / 80 us: 1 mV is 2.5 pA at n = 1 and 0.25 pA at n = 10
    assert model.offset_current(1e-3, 1) == approx(2.5e-12, rel=1e-9)
    assert model.offset_current(1e-3, 10) == approx(0.25e-12, rel=1e-9)
    assert model.offset_current(-1e-3, 1) == approx(-2.5e-12, rel=1e-9)
    with pytest.raises(model.ParameterError, match="hold offset"):
        model.offset_current("1 mV", 1)
    with pytest.raises(model.ParameterError, match="n must be"):
        model.offset_current(1e-3, 2)


def test_hold_offset_defaults_to_zero_and_must_be_a_number():
    assert model.read_parameters(CASES / "parameters_tt.json").hold_offset == 0.0
    with pytest.raises(model.ParameterError, match="hold_offset"):
        ideal_channel(hold_offset="abc")


def test_level_outside_the_held_levels_refused():
    channel = ideal_channel(hold_levels=(0.4, 0.6), hold_errors=(0.0, 0.0))
    with pytest.raises(model.ParameterError, match="outside"):
        model.cds_output(channel, 500e-12, 1)


def test_post_gain_other_than_one_or_ten_refused():
    with pytest.raises(model.ParameterError):
        model.cds_output(ideal_channel(), 10e-12, 2)


# Parameters

@pytest.mark.parametrize("name, value", [("c_f", None), ("c_f", -200e-15), ("c_f", "abc"), ("gain_open", float("nan")),
                                         ("post_gain", 0.0), ("temperature", -300.0), ("buffer_bandwidth", "1 MHz")])
def test_bad_parameter_refused(name, value):
    with pytest.raises(model.ParameterError, match="c_f|gain_open|post_gain|temperature|buffer_bandwidth"):
        ideal_channel(**{name: value})


def test_bad_hold_table_refused():
    with pytest.raises(model.ParameterError, match="rise"):
        ideal_channel(hold_levels=(0.8, 0.2))
    with pytest.raises(model.ParameterError, match="two levels"):
        ideal_channel(hold_levels=(0.2, 0.5, 0.8))


def test_negative_noise_refused():
    with pytest.raises(model.ParameterError, match="white"):
        model.Noise(-1e-16, 0.0)
    with pytest.raises(model.ParameterError, match="exponent"):
        model.Noise(1e-16, 1e-12, exponent=0.0)


def test_measured_parameters_read():
    channel = model.read_parameters(CASES / "parameters_tt.json")
    assert channel.range1p == 0
    assert channel.c_f == approx(200.005e-15, rel=1e-5)
    assert channel.c_core == approx(185.686e-15, rel=1e-5)
    assert isinstance(channel.core_noise, model.Noise)
    assert channel.c_in == approx(channel.c_core + 310e-15, rel=1e-9)
    in_1pf = channel.in_range(1)
    assert in_1pf.c_f == approx(1000.004e-15, rel=1e-5)
    assert in_1pf.c_core == approx(223.415e-15, rel=1e-5)


@pytest.mark.parametrize("name, message", [("parameters_missing.json", "c_f"),
                                           ("parameters_garbled.json", "not a number"),
                                           ("parameters_negative.json", "positive"),
                                           ("parameters_truncated.json", "not JSON")])
def test_bad_parameter_file_refused(name, message):
    with pytest.raises(model.ParameterError, match=message):
        model.read_parameters(CASES / name)


def test_unknown_parameter_refused():
    data = json.loads((CASES / "parameters_tt.json").read_text())
    # C_F outside the ranges, as a file written before the 1 pF range would hold it
    data["c_f"] = data["ranges"][0]["c_f"]
    with pytest.raises(model.ParameterError, match="unknown parameters c_f"):
        model.channel_from_dict(data)
    del data["c_f"]
    data["ranges"][1]["c_fb"] = 1e-12
    with pytest.raises(model.ParameterError, match="c_fb"):
        model.channel_from_dict(data)


# Noise

def test_thermal_noise_of_25_mohm():
    # 4kT/R_F at 300.15 K: 6.630e-28 A^2/Hz, 25.75 fA/rtHz
    assert model.thermal_current(25e6, ROOM) == approx(6.6304e-28, rel=1e-4)
    assert np.sqrt(model.thermal_current(25e6, ROOM)) == approx(25.750e-15, rel=1e-4)
    assert model.thermal_current(12.5e6, ROOM) == approx(2 * 6.6304e-28, rel=1e-4)


def test_sensor_admittance_at_one_megahertz():
    # jwC_S = j1.88496e-6 S, and C_M through R_S: jwC_M / (1 + jw R_S C_M) = 8.983e-9 + j2.8594e-8 S
    admittance = model.Sensor().admittance(1e6)
    assert admittance.real == approx(8.983e-9, rel=1e-3)
    assert admittance.imag == approx(1.91355e-6, rel=1e-4)


def test_resistive_form_by_hand():
    # At 1 MHz with Kim et al.'s coefficients and the whole-cell planar sensor:
    #   e_M^2 = 5.494e-17 + 3.097e-13/1e6 = 5.52497e-17 V^2/Hz
    #   Y_M R_F = 0.22459 + j47.839, so |1 + Y_M R_F|^2 = 1.22459^2 + 47.839^2 = 2290.04
    #   e_M^2 |1 + Y_M R_F|^2 / R_F^2 = 5.52497e-17 * 2290.04 / 6.25e14 = 2.02439e-28
    #   plus 4kT/R_F = 6.63043e-28 gives 8.65482e-28 A^2/Hz
    source = model.Noise(KIM_THERMAL, KIM_FLICKER)
    density = model.resistive_density(1e6, source, model.Sensor(), 25e6, ROOM, c_amp=0.0)
    assert density == approx(8.65482e-28, rel=1e-4)


def test_resistive_form_with_the_amplifier_capacitance_by_hand():
    # 1 pF beside C_S adds j2 pi 1e6 1e-12 25e6 = j157.080 to Y_M R_F, so 0.22459 + j204.918:
    #   |1 + Y_M R_F|^2 = 1.22459^2 + 204.918^2 = 41993.03
    #   5.52497e-17 * 41993.03 / 6.25e14 = 3.71216e-27, plus 4kT/R_F gives 4.37521e-27 A^2/Hz
    source = model.Noise(KIM_THERMAL, KIM_FLICKER)
    density = model.resistive_density(1e6, source, model.Sensor(), 25e6, ROOM, c_amp=1e-12)
    assert density == approx(4.37521e-27, rel=1e-4)


def test_input_admittance_adds_the_amplifier_capacitance():
    # 1 pF at 1 MHz is j6.28319e-6 S beside the sensor's j1.91355e-6 S
    admittance = model.input_admittance(model.Sensor(), 1e-12)(1e6)
    assert admittance.real == approx(8.983e-9, rel=1e-3)
    assert admittance.imag == approx(8.19674e-6, rel=1e-4)
    with pytest.raises(model.ParameterError, match="C_amp"):
        model.input_admittance(model.Sensor(), -1e-12)


@pytest.mark.parametrize("capacitance", [300e-15, 20e-12])
def test_amplifier_capacitance_counts_as_c_s(capacitance):
    source = model.Noise(KIM_THERMAL, KIM_FLICKER)
    on_sensor = model.Sensor(c_s=capacitance)
    on_amplifier = model.Sensor(c_s=0.0)
    window = model.window_noise(source, model.input_admittance(on_sensor, 0.0), DT, 5e3)
    assert model.window_noise(source, model.input_admittance(on_amplifier, capacitance), DT, 5e3) == approx(
        window, rel=1e-9)
    resistive = model.resistive_noise(source, on_sensor, 25e6, ROOM, 5e3, c_amp=0.0)
    assert model.resistive_noise(source, on_amplifier, 25e6, ROOM, 5e3, c_amp=capacitance) == approx(
        resistive, rel=1e-9)
    # and it is not left out: the sensor alone gives a smaller window
    assert model.window_noise(source, model.input_admittance(on_amplifier, 0.0), DT, 5e3) < 0.5 * window


def test_resistive_form_is_kims_equation_for_a_real_admittance():
    # A sensor of resistors alone: S_I = (e_M^2 + e_R^2)/R_F^2 + e_M^2 Y_M (Y_M + 2/R_F)
    source = model.Noise(KIM_THERMAL, KIM_FLICKER)
    sensor = model.Sensor(r_m=1e6, c_m=0.0, r_s=1e6, c_s=0.0)
    e_m = KIM_THERMAL + KIM_FLICKER / 1e3
    e_r = 4 * model.BOLTZMANN * 300.15 * 25e6
    y_m = 1 / 2e6
    expected = (e_m + e_r) / 25e6**2 + e_m * y_m * (y_m + 2 / 25e6)
    assert model.resistive_density(1e3, source, sensor, 25e6, ROOM, c_amp=0.0) == approx(expected, rel=1e-9)


def test_window_of_white_current_noise():
    # A boxcar of length T on white current noise S gives S/(2T): e G / sqrt(2T) for a conductance G
    source = model.Noise(1e-16, 0.0)
    conductance = 1e-6
    result = model.window_noise(source, lambda f: np.full_like(f, conductance), DT, band=2000 / DT)
    assert result == approx(1e-8 * conductance / np.sqrt(2 * DT), rel=2e-3)


def test_window_of_a_capacitance_against_its_closed_form():
    # Y = jwC: S_I = e^2 (C/T)^2 4 sin^2(pi f T), whose integral to B is 2B - sin(2 pi B T)/(pi T)
    source = model.Noise(1e-16, 0.0)
    capacitance = 300e-15
    band = 3.3 / DT
    result = model.window_noise(source, lambda f: 2j * np.pi * f * capacitance, DT, band)
    closed = 1e-8 * capacitance / DT * np.sqrt(2 * band - np.sin(2 * np.pi * band * DT) / (np.pi * DT))
    assert result == approx(closed, rel=2e-3)


def test_sampled_term_against_the_plan_formula():
    # (C_tot/dt) e sqrt(pi f_c) for white noise through one pole far above 1/dt
    source = model.Noise(1e-16, 0.0)
    result = model.sampled_noise(source, 700e-15, 200e-15, DT, [1e6])
    assert result == approx(900e-15 / DT * 1e-8 * np.sqrt(np.pi * 1e6), rel=0.01)
    # C_in raises it as 1 + C_in/C_F
    assert model.sampled_noise(source, 0.0, 200e-15, DT, [1e6]) == approx(result * 2 / 9, rel=1e-6)


def test_sampled_term_in_each_range_by_hand():
    # White e = 10 nV/rtHz, C_in = 700 fF and the integrator's pole at 1 MHz, the post-amplifier's far above:
    # (C_F + C_in)/dt e sqrt(pi f_c) is 0.377 pA on 1 pF, where 200 fF with the same pole gives 0.199 pA
    source = model.Noise(1e-16, 0.0)
    channel = ideal_channel(c_core=700e-15, c_core_1pf=700e-15, c_wire=0.0, unity=1.7e6, post_bandwidth_10=1e9,
                            core_noise=source).in_range(1)
    assert model.integrator_bandwidth(channel) == approx(1e6, rel=1e-9)
    assert model.channel_noise(channel)["sampled"] == approx(0.3766e-12, rel=0.01)
    assert model.sampled_noise(source, 700e-15, 200e-15, DT, [1e6]) == approx(0.1994e-12, rel=0.01)
    # without C_in the 1 pF range's term falls by 1.7, the 200 fF range's by 4.5
    assert model.sampled_noise(source, 0.0, 1e-12, DT, [1e6]) == approx(0.3766e-12 / 1.7, rel=0.01)
    assert model.sampled_noise(source, 0.0, 200e-15, DT, [1e6]) == approx(0.1994e-12 / 4.5, rel=0.01)


def test_post_and_held_terms_scale_with_c_f():
    # Referred to the input through C_F/(n dt), each is five times larger in the 1 pF range
    channel = ideal_channel(vref_noise=model.Noise(1e-16, 0.0))
    in_200ff, in_1pf = model.channel_noise(channel), model.channel_noise(channel.in_range(1))
    for name in ("post", "vref", "sample"):
        assert in_1pf[name] == approx(5 * in_200ff[name], rel=1e-6)


def test_post_noise_is_referred_through_n():
    source = model.Noise(1e-16, 0.0)
    at_ten = model.post_noise(source, 11.0, 10, 200e-15, DT, 100e3)
    assert at_ten == approx(20e-15 / DT * 11 * 1e-8 * np.sqrt(np.pi * 100e3), rel=0.01)
    assert model.post_noise(source, 11.0, 1, 200e-15, DT, 100e3) == approx(10 * at_ten, rel=1e-9)


def test_held_sample_is_kt_over_c_and_the_buffer():
    # a silent buffer leaves kT/C_H: 64.4 uV, 0.0161 pA at n = 10
    silent = model.Noise(0.0, 0.0)
    assert model.held_sample_noise(silent, 1e6, ROOM, 1e-12, 10, 200e-15, DT) == approx(0.0161e-12, rel=2e-3)
    # white buffer noise through one pole: e^2 pi f_c / 2
    source = model.Noise(1e-14, 0.0)
    assert model.buffer_power(source, 1e6) == approx(1e-14 * np.pi / 2 * 1e6, rel=2e-3)


def test_channel_noise_adds_its_parts():
    parts = model.channel_noise(ideal_channel(leak_low=1e-12, leak_high=1e-12))
    expected = np.sqrt(parts["sampled"] ** 2 + parts["post"] ** 2 + parts["vref"] ** 2 + 2 * parts["sample"] ** 2
                       + parts["shot"] ** 2)
    assert parts["shot"] > 0
    assert parts["total"] == approx(expected, rel=1e-9)
    assert parts["total"] > max(parts["sampled"], parts["post"])


def test_channel_window_counts_the_core_and_wire_as_c_s():
    # e C/T sqrt(2B - sin(2 pi B T)/(pi T)) for 300 fF over 5 kHz at T = 80 us, 3.282 fA
    moved = ideal_channel(c_core=300e-15, c_wire=0.0)
    assert moved.c_amp == approx(300e-15)
    window = model.channel_noise(moved)["window"]
    closed = 1e-8 * 300e-15 / DT * np.sqrt(2 * 5e3 - np.sin(2 * np.pi * 5e3 * DT) / (np.pi * DT))
    assert window == approx(closed, rel=2e-3)
    on_sensor = ideal_channel(c_core=0.0, c_wire=0.0, sensor=model.Sensor(r_m=1e30, c_m=0.0, r_s=0.0, c_s=300e-15))
    assert model.channel_noise(on_sensor)["window"] == approx(window, rel=1e-9)


def test_shot_noise_of_one_picoamp():
    # sqrt(q I / dt) = sqrt(1.602e-19 * 1e-12 / 80e-6) = 44.75 fA, and twice that for 4 pA
    assert model.shot_noise(1e-12, DT) == approx(44.752e-15, rel=1e-4)
    assert model.shot_noise(4e-12, DT) == approx(2 * model.shot_noise(1e-12, DT), rel=1e-9)
    with pytest.raises(model.ParameterError, match="shot current"):
        model.shot_noise(-1e-12, DT)


def test_shot_noise_is_2qi_through_the_window():
    # white current 2qI, written as a voltage density on a conductance, through the boxcar
    conductance = 1e-6
    source = model.Noise(2 * model.ELEMENTARY_CHARGE * 1e-12 / conductance**2, 0.0)
    result = model.window_noise(source, lambda f: np.full_like(f, conductance), DT, band=2000 / DT)
    assert result == approx(model.shot_noise(1e-12, DT), rel=2e-3)


@pytest.mark.parametrize("low, high", [(-1e-12, 0.25e-12), (0.25e-12, -1e-12)])
def test_shot_noise_takes_the_larger_leakage(low, high):
    parts = model.channel_noise(ideal_channel(leak_low=low, leak_high=high))
    assert parts["shot"] == approx(44.752e-15, rel=1e-4)


def test_noise_rises_with_the_sample_rate():
    channel = model.read_parameters(CASES / "parameters_tt.json")
    slow = model.channel_noise(channel, rate=5e3)["total"]
    fast = model.channel_noise(channel, rate=10e3)["total"]
    assert 1.5 < fast / slow < 2.5


# Command line

def run_cli(capsys, arguments):
    code = model.main(arguments)
    return code, capsys.readouterr().out


def test_command_line_prints_both_forms(capsys):
    code, out = run_cli(capsys, ["--thermal", str(KIM_THERMAL), "--flicker", str(KIM_FLICKER)])
    assert code == 0
    assert "equation 11" in out and "4kT/R_F alone" in out
    # 4kT/R_F of 25 Mohm is 25.75 fA/rtHz
    assert "25.75 fA/rtHz" in out


def test_command_line_counts_c_amp_as_c_s(capsys):
    kim = ["--thermal", str(KIM_THERMAL), "--flicker", str(KIM_FLICKER)]
    _, on_sensor = run_cli(capsys, kim + ["--c-s", "20e-12", "--c-amp", "0"])
    _, on_amplifier = run_cli(capsys, kim + ["--c-s", "0", "--c-amp", "20e-12"])
    _, neither = run_cli(capsys, kim + ["--c-s", "0", "--c-amp", "0"])
    assert on_sensor == on_amplifier
    window = [line for line in on_amplifier.splitlines() if "equation 11" in line]
    assert window and window[0] not in neither


def test_command_line_refers_a_hold_offset(capsys):
    code, out = run_cli(capsys, ["--thermal", str(KIM_THERMAL), "--flicker", str(KIM_FLICKER), "--hold-offset", "1e-3"])
    assert code == 0
    assert "2.5 pA at n = 1, 0.25 pA at n = 10" in out


@pytest.mark.parametrize("arguments, message", [
    (["--flicker", "1e-13"], "--thermal"),
    (["--thermal", "5e-17", "--flicker", "1e-13", "--c-amp", "-1e-12"], "--c-amp"),
    (["--thermal", "5e-17", "--flicker", "1e-13", "--hold-offset", "one"], "--hold-offset"),
    (["--thermal", "-1e-17", "--flicker", "1e-13"], "--thermal"),
    (["--thermal", "5e-17", "--flicker", "1e-13", "--c-f", "two hundred"], "--c-f"),
    (["--thermal", "5e-17", "--flicker", "1e-13", "--rate", "0"], "--rate"),
    (["--thermal", "5e-17", "--flicker", "1e-13", "--r-f", "nan"], "--r-f"),
])
def test_command_line_refuses_bad_parameters(capsys, arguments, message):
    with pytest.raises(SystemExit) as stop:
        model.main(arguments)
    assert stop.value.code == 2
    assert message in capsys.readouterr().err


# Bench: decks and their output

def test_compose_drops_cells_that_the_netlist_defines():
    text = model_bench.compose(COMPOSE / "deck.sp", Path("/corner/header.spice"), COMPOSE / "netlist.spice", COMPOSE,
                               {"cell_current": 100e-12})
    lines = text.splitlines()
    assert lines[0] == "* deck: a bench for the composer"
    assert lines[1] == ".include /corner/header.spice"
    assert lines[2] == f".include {COMPOSE / 'netlist.spice'}"
    assert ".param cell_current=1e-10" in lines
    assert f".include {COMPOSE / 'cells' / 'beta.spice'}" in lines
    assert not any("alpha.spice" in line and line.startswith(".include") for line in lines)
    # the fixture, which includes cells, is read in place
    assert "vsource top 0 1" in lines


def test_compose_refuses_a_missing_include_or_title():
    with pytest.raises(model_bench.SimulationError, match="missing"):
        model_bench.compose(COMPOSE / "missing.sp", Path("h"), COMPOSE / "netlist.spice", COMPOSE)
    with pytest.raises(model_bench.SimulationError, match="title"):
        model_bench.compose(COMPOSE / "untitled.sp", Path("h"), COMPOSE / "netlist.spice", COMPOSE)


def test_figures_read():
    figures = model_bench.read_figures(CASES / "figures_good.log", ["leak_at_0.2", "leak_at_-0.2", "frequency"])
    assert figures == {"leak_at_0.2": 2.83974e-15, "leak_at_-0.2": -1.5e-15, "frequency": 10000.0}


@pytest.mark.parametrize("name, message", [("figures_garbled.log", "not a number"), ("figures_missing.log", "no line"),
                                           ("figures_empty.log", "no value"), ("figures_twice.log", "twice")])
def test_bad_figures_refused(name, message):
    with pytest.raises(model_bench.SimulationError, match=message):
        model_bench.read_figures(CASES / name, ["leak_at_0.2", "leak_at_-0.2", "feedback_current"])


def test_core_capacitances_of_both_ranges_read():
    # C = I/(2 pi 10 kHz): 1.25667e-8 A is 200.005 fF; 7.68697e-8 A on in less 1000.004 fF leaves 223.415 fF
    figures = model_bench.read_figures(CASES / "core_tt.log", model_bench.CORE_FIGURES)
    in_200ff, in_1pf = model_bench.core_ranges(figures)
    assert in_200ff.c_f == approx(200.005e-15, rel=1e-5)
    assert in_200ff.c_core == approx(185.686e-15, rel=1e-5)
    assert in_1pf.c_f == approx(1000.004e-15, rel=1e-5)
    assert in_1pf.c_core == approx(223.415e-15, rel=1e-5)


def test_core_log_without_the_1pf_range_refused():
    with pytest.raises(model_bench.SimulationError, match="no line for feedback_current_range1, input_current_range1"):
        model_bench.read_figures(CASES / "core_no_1pf.log", model_bench.CORE_FIGURES)


def test_range_switch_that_did_not_act_refused():
    # 200 fF read with range1p = 1
    figures = model_bench.read_figures(CASES / "core_open_range.log", model_bench.CORE_FIGURES)
    with pytest.raises(model_bench.SimulationError, match="range1p = 1"):
        model_bench.core_ranges(figures)


def test_missing_log_refused():
    with pytest.raises(OSError):
        model_bench.read_figures(CASES / "absent.log", ["frequency"])


def test_log_with_an_error_refused():
    model_bench.check_log(CASES / "clean.log")
    with pytest.raises(model_bench.SimulationError, match="invalid"):
        model_bench.check_log(CASES / "failed.log")


def test_noise_fit_recovers_its_coefficients():
    frequency = np.logspace(0, 6, 200)
    density = np.sqrt(4e-16 + 3e-12 / frequency**0.9)
    fit, miss = model_bench.fit_noise(frequency, density, band=(10, 2e5))
    assert fit.white == approx(4e-16, rel=1e-3)
    assert fit.flicker == approx(3e-12, rel=1e-2)
    assert fit.exponent == pytest.approx(0.9, abs=1e-3)
    assert miss < 1e-3


def test_noise_fit_with_a_pole():
    frequency = np.logspace(0, 6, 200)
    density = np.sqrt((2e-13 + 3e-11 / frequency) / (1 + (frequency / 600) ** 2))
    fit, _ = model_bench.fit_noise(frequency, density, band=(1, 1e5), pole=True)
    assert fit.corner == approx(600, rel=1e-2)
    assert fit.white == approx(2e-13, rel=1e-2)


def test_noise_fit_refuses_a_spectrum_it_cannot_follow():
    frequency = np.logspace(0, 6, 200)
    density = np.where(frequency < 1e3, 1e-8, 1e-7)
    with pytest.raises(model_bench.SimulationError, match="misses"):
        model_bench.fit_noise(frequency, density, band=(10, 2e5))
    with pytest.raises(model_bench.SimulationError, match="positive"):
        model_bench.fit_noise(frequency, -np.ones_like(frequency), band=(10, 2e5))


def test_open_and_closed_loop_readings():
    frequency = np.logspace(-1, 9, 400)
    # A0 of 1000 with its pole at 10 kHz crosses unity near 10 MHz
    gain = 1000 / (1 + 1j * frequency / 1e4)
    gain_open, unity = model_bench.open_loop(frequency, gain)
    assert gain_open == approx(1000, rel=1e-6)
    assert unity == approx(1e7, rel=1e-2)
    # ten with its pole at 100 kHz
    middle, corner = model_bench.closed_loop(frequency, 10 / (1 + 1j * frequency / 1e5))
    assert middle == approx(10, rel=1e-3)
    assert corner == approx(1e5, rel=1e-2)
    with pytest.raises(model_bench.SimulationError):
        model_bench.open_loop(frequency, 0.5 / (1 + 1j * frequency))


def ramp_waves(gain, swap=False):
    """Post-amplifier ramp with the S/H holds at 15 and 95 us."""
    time = np.arange(0, 100e-6, 20e-9)
    vint = 0.7 - 500.0 * np.clip(time - 5e-6, 0, None)
    vpost = 0.5 + gain * (0.7 - vint)
    trk_i = np.where((time >= 10e-6) & (time < 15e-6), 1.8, 0.0)
    trk_f = np.where((time >= 90e-6) & (time < 95e-6), 1.8, 0.0)
    if swap:
        trk_i, trk_f = trk_f, trk_i
    return np.column_stack([time, vint, vpost, trk_i, trk_f])


@pytest.mark.parametrize("gain", [1.0, 10.0, 0.997])
def test_ramp_gain(gain):
    assert model_bench.ramp_gain(ramp_waves(gain), 1.8) == approx(gain, rel=1e-6)


def test_ramp_with_swapped_holds_refused():
    with pytest.raises(model_bench.SimulationError, match="swapped"):
        model_bench.ramp_gain(ramp_waves(1.0, swap=True), 1.8)


def test_frame_steps_between_the_holds():
    waves = ramp_waves(10.0)
    record = model_bench.cds.Frame(t_i=15e-6, v_i=0.0, t_f=95e-6, v_f=0.0)
    step, gain = model_bench.frame_steps(waves[:, :3], record)
    assert step == approx(-500.0 * 80e-6, rel=1e-6)
    assert gain == approx(10.0, rel=1e-6)


def test_frame_with_a_flat_vint_refused():
    waves = ramp_waves(1.0)
    waves[:, 1] = 0.7
    record = model_bench.cds.Frame(t_i=15e-6, v_i=0.0, t_f=95e-6, v_f=0.0)
    with pytest.raises(model_bench.SimulationError, match="did not move"):
        model_bench.frame_steps(waves[:, :3], record)


@pytest.mark.parametrize("predicted, measured, expected", [(39.0, 40.0, 2.5), (40.0, 39.0, 2.5641), (-39.0, -40.0, 2.5)])
def test_error_in_both_orders(predicted, measured, expected):
    assert model_bench.error_pct(predicted, measured) == approx(expected, rel=1e-4)


def agreement_limit():
    limits = tomllib.loads((ROOT / "signoff" / "headstage.limits.toml").read_text())
    rows = [row for row in limits["spec"] if row["name"] == "model_agreement"]
    assert len(rows) == 1 and rows[0]["figure"] == "model.error_pct"
    return rows[0]["max"]


@pytest.mark.parametrize("share, expected", [(1.03, 2.9126), (0.97, 3.0928)])
def test_transistors_three_percent_away_fail_the_row(share, expected):
    figure = model_bench.error_pct(40e-3, 40e-3 * share)
    assert figure == approx(expected, rel=1e-4)
    assert figure > agreement_limit()


class StandInRunner:
    """Runs nothing: the frame's process is already finished."""

    class Finished:
        def poll(self):
            return 0

    def __init__(self, folder, *arguments):
        self.folder = Path(folder)

    def start(self, name, parameters=None):
        (self.folder / name).mkdir(exist_ok=True)
        (self.folder / name / "run.log").write_text("gain_bit_at_start = 0.001\n")
        return self.Finished()

    def finish(self, name, process):
        return self.folder / name


@pytest.mark.parametrize("share, expected", [(1.03, "2.9126"), (0.97, "3.0928"), (1.005, "0.4975")])
def test_bench_prints_the_agreement_it_finds(tmp_path, monkeypatch, capsys, share, expected):
    channel = ideal_channel(leak_low=-1e-12, leak_high=1e-12)
    predicted = model.cds_output(channel, model_bench.FRAME_CURRENT, 1)
    frame = model_bench.cds.Frame(t_i=25e-6, v_i=0.5, t_f=105e-6, v_f=0.5 + predicted * share)
    monkeypatch.setattr(model_bench, "Runner", StandInRunner)
    monkeypatch.setattr(model_bench, "check_corner", lambda *arguments: None)
    monkeypatch.setattr(model_bench, "check_netlist", lambda netlist: "the schematics of every block")
    monkeypatch.setattr(model_bench, "measure", lambda *arguments, **options: channel)
    monkeypatch.setattr(model_bench.wrdata, "read", lambda *arguments, **options: np.zeros((2, 5)))
    monkeypatch.setattr(model_bench, "frame_record", lambda data, vdd: frame)
    monkeypatch.setattr(model_bench, "frame_steps", lambda nodes, record: (-predicted, 1.0))
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_PROCESS", "tt"),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    assert model_bench.main([]) == 0
    out = capsys.readouterr().out
    printed = re.findall(r"^error_pct = (\S+)$", out, re.MULTILINE)
    assert printed == [expected]
    assert (float(printed[0]) > agreement_limit()) == (share != 1.005)
    # a picoamp of leakage makes 44.75 fA of shot noise over 80 us, in either range
    assert "noise_model_shot_pa = 0.0448" in out
    assert "noise_model_1pf_shot_pa = 0.0448" in out
    assert "c_f_ff = 200.000" in out and "c_f_1pf_ff = 1000.000" in out
    # the post-amplifier's term is referred through C_F, five times larger in the 1 pF range
    post = float(re.findall(r"^noise_model_post_pa = (\S+)$", out, re.MULTILINE)[0])
    post_1pf = float(re.findall(r"^noise_model_1pf_post_pa = (\S+)$", out, re.MULTILINE)[0])
    assert post_1pf == approx(5 * post, rel=2e-3)
    assert (tmp_path / "model_parameters.json").exists()


def test_error_against_no_output_refused():
    with pytest.raises(ValueError):
        model_bench.error_pct(1.0, 0.0)


def test_deviation_check():
    model_bench.check_deviation("vint - vcmd", 0.019)
    with pytest.raises(model_bench.SimulationError, match="vint"):
        model_bench.check_deviation("vint - vcmd", -0.021)


def test_equivalent_pole_of_a_held_sample():
    source = model.Noise(1e-14, 0.0)
    power = 1e-14 * np.pi / 2 * 2e6
    assert model_bench.equivalent_pole(source, power) == approx(2e6, rel=5e-3)
    with pytest.raises(model_bench.SimulationError):
        model_bench.equivalent_pole(model.Noise(0.0, 0.0), power)


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_bench_refuses_a_missing_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert model_bench.main([]) == 1
    assert "missing" in capsys.readouterr().err


def test_corner_header_checked():
    model_bench.check_corner(HEADER, "ss", -20, 1.62)
    with pytest.raises(model_bench.SimulationError, match="corners/tt.spice"):
        model_bench.check_corner(HEADER, "tt", -20, 1.62)
    with pytest.raises(model_bench.SimulationError, match="temp 85"):
        model_bench.check_corner(HEADER, "ss", 85, 1.62)


def test_netlist_without_the_channel_refused():
    with pytest.raises(model_bench.SimulationError, match="bias_gen"):
        model_bench.check_netlist(COMPOSE / "netlist.spice")


RUNNER = CASES / "runner"


def test_runner_reads_a_deck_that_runs(tmp_path):
    runner = model_bench.Runner(tmp_path, RUNNER / "header.spice", COMPOSE / "netlist.spice", RUNNER)
    folder = runner.run("divider")
    assert model_bench.read_figures(folder / "run.log", ["level"])["level"] == approx(0.9, rel=1e-6)


@pytest.mark.parametrize("name", ["broken", "failed_measure"])
def test_runner_refuses_a_failed_simulation(tmp_path, name):
    runner = model_bench.Runner(tmp_path, RUNNER / "header.spice", COMPOSE / "netlist.spice", RUNNER)
    with pytest.raises(model_bench.SimulationError):
        runner.run(name)

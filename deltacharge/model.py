"""Channel model: CDS output, capacitive noise and the resistive TIA."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np

from deltacharge import cds, noise

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
KELVIN = 273.15

# Whole-cell planar column of Table I in Kim et al., "Performance Comparison of Low Current
# Measurement Systems for Biomedical Applications"
SENSOR_R_M = 1e12
SENSOR_C_M = 5e-15
SENSOR_R_S = 10e6
SENSOR_C_S = 300e-15

# Wire load on in at the top level, the headstage's estimate
C_WIRE = 5e-15

# Frame timing: V_i is held 10 us after the integrator's release and 5 us after the
# post-amplifier's, and dt is 80% of the frame
INTEGRATION_LEAD = 10e-6
POST_LEAD = 5e-6
FRAME_SHARE = 0.8

# Lowest frequency of an rms figure, which bounds the flicker term's integral
LOWEST_FREQUENCY = 1.0
LEAKAGE_SWING = 0.2

# C_F of each range by design, which the CDS reader takes, by range1p
NOMINAL_C_F = cds.RANGE_C_F


class ParameterError(ValueError):
    """A model parameter that is missing, negative or not a number."""


def checked(name, value, positive=True, allow_zero=False):
    """Return value as a float, refusing a missing, garbled or out-of-range parameter."""
    if value is None:
        raise ParameterError(f"{name} is missing")
    if isinstance(value, bool):
        raise ParameterError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ParameterError(f"{name} is not finite: {value!r}")
    if positive and (number < 0 or (number == 0 and not allow_zero)):
        raise ParameterError(f"{name} must be {'zero or more' if allow_zero else 'positive'}, not {number:g}")
    return number


@dataclass(frozen=True)
class Noise:
    """Voltage noise density e^2(f) = white + flicker/f^exponent in V^2/Hz, optionally through one pole."""

    white: float
    flicker: float
    exponent: float = 1.0
    corner: float = 0.0

    def __post_init__(self):
        checked("white noise coefficient", self.white, allow_zero=True)
        checked("flicker noise coefficient", self.flicker, allow_zero=True)
        exponent = checked("flicker exponent", self.exponent)
        if exponent > 3:
            raise ParameterError(f"flicker exponent {exponent:g} is above 3")
        checked("noise corner frequency", self.corner, allow_zero=True)

    def density(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        density = self.white + self.flicker / frequency**self.exponent
        if self.corner:
            density = density / (1 + (frequency / self.corner) ** 2)
        return density


@dataclass(frozen=True)
class Sensor:
    """Sensor equivalent circuit: R_M and C_M in parallel, R_S in series, C_S at the input pin."""

    r_m: float = SENSOR_R_M
    c_m: float = SENSOR_C_M
    r_s: float = SENSOR_R_S
    c_s: float = SENSOR_C_S

    def __post_init__(self):
        for item in fields(self):
            checked(f"sensor {item.name}", getattr(self, item.name), allow_zero=item.name != "r_m")

    def admittance(self, frequency):
        """Y_M = 1/X_M, with X_M from equation 1 of Kim et al."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        numerator = self.r_m + self.r_s + s * self.r_m * self.c_m * self.r_s
        denominator = (1 + s * (self.r_m * self.c_m + self.c_s * self.r_m + self.c_s * self.r_s)
                       + s**2 * self.r_m * self.c_m * self.r_s * self.c_s)
        return denominator / numerator


def range_level(value):
    """Return range1p as 0 or 1, refusing any other value."""
    try:
        known = not isinstance(value, bool) and value in NOMINAL_C_F
    except TypeError:
        known = False
    if not known:
        raise ParameterError(f"range1p must be 0 or 1, not {value!r}")
    return int(value)


@dataclass(frozen=True)
class Range:
    """What range1p changes in the channel: C_F and the core's own capacitance at in."""

    c_f: float                  # feedback capacitance between in and vint (F)
    c_core: float               # the core's own capacitance at in, C_F excluded (F)

    def __post_init__(self):
        checked("c_f", self.c_f)
        checked("c_core", self.c_core, allow_zero=True)


def input_admittance(sensor, c_amp):
    """Admittance at in seen by the amplifier's noise: the sensor's Y_M and s C_amp beside C_S."""
    sensor_admittance = sensor.admittance
    c_amp = checked("C_amp", c_amp, allow_zero=True)

    def admittance(frequency):
        return sensor_admittance(frequency) + 2j * np.pi * np.asarray(frequency, dtype=float) * c_amp
    return admittance


def input_capacitance(c_core, sensor, c_wire=C_WIRE):
    """Whole capacitance at in other than C_F: the core's, the wire's and the sensor's C_S and C_M."""
    return c_core + c_wire + sensor.c_s + sensor.c_m


@dataclass(frozen=True)
class Channel:
    """Parameters of the channel, each measured by a block simulation at one corner.

    A range is C_F and the core's own C_in and nothing else, so every equation takes the two
    from the range in use, which in_range selects.
    """

    ranges: tuple               # a Range for each range1p, 200 fF first
    gain_open: float            # ota_fc's open-loop gain at low frequency (V/V)
    unity: float                # ota_fc's unity-gain frequency with vint's load (Hz)
    leak_low: float             # current into in with vint 0.2 V below vcmd (A)
    leak_high: float            # the same, 0.2 V above vcmd (A)
    offset: float               # clamp offset v(in) - v(vcmd) (V)
    vref: float                 # post-amplifier reference (V)
    post_gain: float            # post-amplifier gain at n = 1 (V/V)
    post_gain_10: float         # the same at n = 10
    post_bandwidth_10: float    # its -3 dB frequency at n = 10 (Hz)
    post_noise_gain_10: float   # from its reference input to vpost at n = 10
    hold_levels: tuple          # vpost levels at which a held sample was read (V)
    hold_errors: tuple          # held output less input at each level (V)
    core_noise: Noise           # ota_fc's input noise in the integration loop, bias included
    post_noise: Noise           # the post-amplifier's noise referred to its reference input
    vref_noise: Noise           # vref's own noise, through its filter
    buffer_noise: Noise         # the S/H buffer's noise at a held output
    buffer_bandwidth: float     # single pole that gives the held output's whole noise power (Hz)
    temperature: float          # degrees C
    vcmd: float = 0.7
    c_hold: float = noise.C_HOLD
    c_wire: float = C_WIRE
    sensor: Sensor = field(default_factory=Sensor)
    hold_offset: float = 0.0    # offset of the V_f buffer less the V_i buffer's (V)
    range1p: int = 0            # the range in use

    def __post_init__(self):
        if (not isinstance(self.ranges, tuple) or len(self.ranges) != len(NOMINAL_C_F)
                or not all(isinstance(item, Range) for item in self.ranges)):
            raise ParameterError(f"ranges must hold C_F and the core's C_in for each of the {len(NOMINAL_C_F)} ranges")
        object.__setattr__(self, "range1p", range_level(self.range1p))
        for name in ("gain_open", "unity", "vref", "post_gain", "post_gain_10", "post_bandwidth_10",
                     "post_noise_gain_10", "buffer_bandwidth", "vcmd", "c_hold"):
            checked(name, getattr(self, name))
        checked("c_wire", self.c_wire, allow_zero=True)
        for name in ("leak_low", "leak_high", "offset", "hold_offset"):
            checked(name, getattr(self, name), positive=False)
        if checked("temperature", self.temperature, positive=False) <= -KELVIN:
            raise ParameterError(f"temperature {self.temperature:g} C is below absolute zero")
        for name in ("core_noise", "post_noise", "vref_noise", "buffer_noise"):
            if not isinstance(getattr(self, name), Noise):
                raise ParameterError(f"{name} is not a noise density")
        if not isinstance(self.sensor, Sensor):
            raise ParameterError("sensor is not a sensor circuit")
        levels = [checked("hold level", value) for value in self.hold_levels]
        errors = [checked("hold error", value, positive=False) for value in self.hold_errors]
        if len(levels) < 2 or len(levels) != len(errors):
            raise ParameterError("the held samples need at least two levels, each with its error")
        if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
            raise ParameterError("hold levels must rise")

    def in_range(self, range1p):
        """The same channel with range1p set, which selects C_F and the core's own C_in."""
        return replace(self, range1p=range_level(range1p))

    @property
    def c_f(self):
        return self.ranges[self.range1p].c_f

    @property
    def c_core(self):
        return self.ranges[self.range1p].c_core

    @property
    def nominal_c_f(self):
        return NOMINAL_C_F[self.range1p]

    @property
    def c_in(self):
        return input_capacitance(self.c_core, self.sensor, self.c_wire)

    @property
    def c_amp(self):
        """Capacitance at in on the amplifier's side of the pin, the core's and the wire's."""
        return self.c_core + self.c_wire

    def admittance(self, frequency):
        return input_admittance(self.sensor, self.c_amp)(frequency)

    def leak_magnitude(self):
        """Larger of the two measured leakage currents, by magnitude (A)."""
        return max(abs(self.leak_low), abs(self.leak_high))

    def gain_error(self):
        """Share of the charge lost to the integrator's finite gain, (1 + C_in/C_F)/A0."""
        return (1 + self.c_in / self.c_f) / self.gain_open

    def leakage(self, vint):
        """Current into in at a vint offset from vcmd, on the line through the two measured points."""
        share = (vint + LEAKAGE_SWING) / (2 * LEAKAGE_SWING)
        return self.leak_low + share * (self.leak_high - self.leak_low)

    def hold_error(self, level):
        """Error of one held sample at a vpost level, interpolated between the measured levels."""
        levels = np.asarray(self.hold_levels)
        if not levels[0] <= level <= levels[-1]:
            raise ParameterError(f"vpost level {level:.3f} V is outside the held levels "
                                 f"{levels[0]:.3f} to {levels[-1]:.3f} V")
        return float(np.interp(level, levels, np.asarray(self.hold_errors)))

    def post(self, gain):
        if gain == 1:
            return self.post_gain
        if gain == 10:
            return self.post_gain_10
        raise ParameterError(f"post-gain n must be 1 or 10, not {gain}")


def channel_from_dict(data, source="parameters"):
    """Build a Channel from the table that the model bench writes, refusing a bad one."""
    if not isinstance(data, dict):
        raise ParameterError(f"{source}: not a table of parameters")
    names = {item.name for item in fields(Channel)}
    unknown = sorted(set(data) - names)
    if unknown:
        raise ParameterError(f"{source}: unknown parameters {', '.join(unknown)}")
    values = dict(data)
    try:
        for name in ("core_noise", "post_noise", "vref_noise", "buffer_noise"):
            if name in values:
                values[name] = Noise(**values[name])
        if "sensor" in values:
            values["sensor"] = Sensor(**values["sensor"])
        for name in ("hold_levels", "hold_errors"):
            if name in values:
                values[name] = tuple(values[name])
        if "ranges" in values:
            if not isinstance(values["ranges"], list) or not all(isinstance(item, dict) for item in values["ranges"]):
                raise ParameterError(f"{source}: ranges is not a list of tables")
            values["ranges"] = tuple(Range(**item) for item in values["ranges"])
        return Channel(**values)
    except TypeError as error:
        raise ParameterError(f"{source}: {error}") from None


def read_parameters(path):
    """Read a channel's parameters from the JSON file that the model bench writes."""
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    return channel_from_dict(data, source=str(path))


def input_current(channel, current, bath=0.0):
    """Net current that reaches in: the cell's, less what R_M returns to the bath, plus leakage.

    The leakage is taken at vint's mean offset over the window, from the cell current alone.
    """
    sensor = channel.sensor
    pin = channel.vcmd + channel.offset
    # Divide the cell current between R_M and the path through R_S into in
    through = (current - (pin - bath) / sensor.r_m) / (1 + sensor.r_s / sensor.r_m)
    vint_mean = -current * (INTEGRATION_LEAD + cds.DT / 2) / channel.c_f
    return through + channel.leakage(vint_mean)


def vint_step(channel, current, dt=cds.DT, bath=0.0):
    """Fall of vint between the two holds, with the integrator's finite gain."""
    return -input_current(channel, current, bath) * dt / (channel.c_f * (1 + channel.gain_error()))


def cds_output(channel, current, gain, dt=cds.DT, bath=0.0):
    """V_f - V_i for a cell current at post-gain n, with finite gain, leakage, offsets and the holds."""
    checked("current", current, positive=False)
    checked("dt", dt)
    post = channel.post(gain)
    rise = -post * vint_step(channel, current, dt, bath)

    # vpost at each hold, from its level at the post-amplifier's release
    level_i = channel.vref + rise * POST_LEAD / dt
    level_f = level_i + rise
    return rise + channel.hold_error(level_f) - channel.hold_error(level_i) + channel.hold_offset


def recovered_current(output, gain, dt=cds.DT, c_f=cds.C_F):
    """Current that the CDS reader recovers from V_f - V_i, (C_F/n)(V_f - V_i)/dt."""
    return (c_f / gain) * output / dt


def offset_current(offset, gain, dt=cds.DT, c_f=cds.C_F):
    """Input current that the CDS reader reports for an offset between the two held samples."""
    offset = checked("hold offset", offset, positive=False)
    if gain not in (1, 10):
        raise ParameterError(f"post-gain n must be 1 or 10, not {gain}")
    return recovered_current(offset, gain, checked("dt", dt), checked("C_F", c_f))


def rms(density, low, high, points=4000):
    """Root of a one-sided density integrated from low to high on a logarithmic grid."""
    low, high = checked("lowest frequency", low), checked("highest frequency", high)
    if high <= low:
        raise ParameterError(f"band {low:g} to {high:g} Hz is empty")
    frequency = np.geomspace(low, high, points)
    return float(np.sqrt(np.trapezoid(density(frequency), frequency)))


def window_density(source, admittance, dt):
    """Kim et al.'s equation 11: S_I = e_M^2 |Y_M (1 - exp(-s T))/(s T)|^2, a boxcar of length dt."""
    def density(frequency):
        return source.density(frequency) * np.abs(admittance(frequency)) ** 2 * np.sinc(frequency * dt) ** 2
    return density


def window_noise(source, admittance, dt, band, low=LOWEST_FREQUENCY, points_per_period=40):
    """rms current of the window term over a band, on a grid that follows the sinc's ripple."""
    dt = checked("dt", dt)
    band = checked("bandwidth", band)
    if band <= low:
        raise ParameterError(f"band {low:g} to {band:g} Hz is empty")
    linear = np.linspace(low, band, int(min(2e6, max(2000, points_per_period * band * dt))))
    frequency = np.unique(np.concatenate([np.geomspace(low, band, 2000), linear]))
    density = window_density(source, admittance, dt)(frequency)
    return float(np.sqrt(np.trapezoid(density, frequency)))


def single_poles(frequency, corners):
    """Power response |H|^2 of single poles in cascade."""
    response = np.ones_like(np.asarray(frequency, dtype=float))
    for corner in corners:
        response = response / (1 + (frequency / checked("corner frequency", corner)) ** 2)
    return response


def spectrum_grid(dt, corners, points=3000):
    """Frequencies from LOWEST_FREQUENCY to far above the slowest pole and the CDS ripple."""
    top = max(1000 * min(corners), 1000 / dt)
    return np.geomspace(LOWEST_FREQUENCY, top, points)


def sampled_noise(source, c_in, c_f, dt, corners):
    """rms input current of e_M (1 + C_in/C_F), sampled at vint and differenced by CDS.

    corners are the chain's single poles: the integrator's closed loop, then the post-amplifier.
    """
    c_in = checked("C_in", c_in, allow_zero=True)
    c_f = checked("C_F", c_f)
    dt = checked("dt", dt)
    frequency = spectrum_grid(dt, corners)
    density = source.density(frequency) * (1 + c_in / c_f) ** 2 * single_poles(frequency, corners)
    return (c_f / dt) * math.sqrt(noise.cds_power(frequency, density, dt))


def post_noise(source, noise_gain, gain, c_f, dt, bandwidth):
    """rms input current of a source at the post-amplifier's reference input, differenced by CDS.

    The source is the post-amplifier's own noise or vref's, and both reach vpost through the
    noise gain 1 + (C1 + C_sum)/C2 and the post-amplifier's pole.
    """
    checked("noise gain", noise_gain)
    dt = checked("dt", dt)
    frequency = spectrum_grid(dt, [bandwidth])
    density = source.density(frequency) * noise_gain**2 * single_poles(frequency, [bandwidth])
    return (c_f / (gain * dt)) * math.sqrt(noise.cds_power(frequency, density, dt))


def buffer_power(source, bandwidth):
    """Noise power (V^2) of a held output: the buffer's density through one pole."""
    frequency = np.geomspace(LOWEST_FREQUENCY, 1000 * checked("buffer bandwidth", bandwidth), 3000)
    return float(np.trapezoid(source.density(frequency) * single_poles(frequency, [bandwidth]), frequency))


def held_sample_noise(source, bandwidth, temperature, c_hold, gain, c_f, dt):
    """rms input current of one held sample: the gate's kT/C_H and the buffer's noise."""
    variance = noise.sample_variance(temperature, buffer_power(source, bandwidth), c_hold)
    return (c_f / (gain * checked("dt", dt))) * math.sqrt(variance)


def shot_noise(current, dt):
    """rms input current of a current's shot noise averaged over the window.

    The one-sided density 2qI through a boxcar of length dt integrates to qI/dt.
    """
    current = checked("shot current", current, allow_zero=True)
    return math.sqrt(ELEMENTARY_CHARGE * current / checked("dt", dt))


def integrator_bandwidth(channel):
    """Closed-loop bandwidth of the integrator, the unity-gain frequency times C_F/(C_F + C_in)."""
    return channel.unity * channel.c_f / (channel.c_f + channel.c_in)


def channel_noise(channel, rate=10e3, gain=10):
    """The channel's input-referred rms noise and its parts, in A, at a sample rate and n = 10.

    The figures are those of the channel's range, and channel.in_range(1) gives the 1 pF range's.

    The shot term takes the larger of the two measured leakage currents. Those are net currents
    into in, so two opposite junction currents that cancel leave less shot noise here than
    they make on the die.
    """
    if gain != 10:
        raise ParameterError("the post-amplifier's bandwidth and noise are measured at n = 10 only")
    dt = FRAME_SHARE / checked("sample rate", rate)
    post = channel.post(gain)
    corners = [integrator_bandwidth(channel), channel.post_bandwidth_10]
    parts = {
        "window": window_noise(channel.core_noise, channel.admittance, dt, rate / 2),
        "sampled": sampled_noise(channel.core_noise, channel.c_in, channel.c_f, dt, corners),
        "post": post_noise(channel.post_noise, channel.post_noise_gain_10, post, channel.c_f, dt,
                           channel.post_bandwidth_10),
        "vref": post_noise(channel.vref_noise, channel.post_noise_gain_10, post, channel.c_f, dt,
                           channel.post_bandwidth_10),
        "sample": held_sample_noise(channel.buffer_noise, channel.buffer_bandwidth, channel.temperature,
                                    channel.c_hold, post, channel.c_f, dt),
        "shot": shot_noise(channel.leak_magnitude(), dt),
    }
    # The window term's capacitive part lies inside the sampled term, so it is not added again
    parts["total"] = math.sqrt(parts["sampled"] ** 2 + parts["post"] ** 2 + parts["vref"] ** 2
                               + 2 * parts["sample"] ** 2 + parts["shot"] ** 2)
    return parts


def thermal_current(r_f, temperature):
    """Current noise density 4kT/R_F of a feedback resistor, in A^2/Hz."""
    kelvin = checked("temperature", temperature, positive=False) + KELVIN
    if kelvin <= 0:
        raise ParameterError(f"temperature {temperature:g} C is below absolute zero")
    return 4 * BOLTZMANN * kelvin / checked("R_F", r_f)


def resistive_density(frequency, source, sensor, r_f, temperature, *, c_amp):
    """S_I = (e_M^2 + e_R^2)/R_F^2 + e_M^2 Y_M (Y_M + 2/R_F) of the resistive-feedback TIA.

    Y_M is the sensor's admittance with C_amp beside C_S. It is complex, so the amplifier's
    part is taken as e_M^2 |1 + Y_M R_F|^2 / R_F^2, from equation 3 of Kim et al.; for a real
    Y_M it is their equation 5 exactly.
    """
    r_f = checked("R_F", r_f)
    e_m = source.density(frequency)
    y_m = input_admittance(sensor, c_amp)(frequency)
    return thermal_current(r_f, temperature) + e_m * np.abs(1 + y_m * r_f) ** 2 / r_f**2


def resistive_noise(source, sensor, r_f, temperature, band, *, c_amp, low=LOWEST_FREQUENCY):
    """rms input current of the TIA over a band."""
    checked("C_amp", c_amp, allow_zero=True)
    return rms(lambda frequency: resistive_density(frequency, source, sensor, r_f, temperature, c_amp=c_amp),
               low, band)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Capacitive (integrator with CDS) and resistive (TIA) input noise of an amplifier "
                    "on a sensor, from its input noise e_M^2 = C_TN + C_FN/f.")
    parser.add_argument("--thermal", required=True, help="C_TN, thermal noise coefficient (V^2/Hz)")
    parser.add_argument("--flicker", required=True, help="C_FN, flicker noise coefficient (V^2)")
    parser.add_argument("--exponent", default="1", help="exponent of f in the flicker term (default 1)")
    parser.add_argument("--r-m", default=str(SENSOR_R_M), help="sensor shunt resistance R_M (ohm)")
    parser.add_argument("--c-m", default=str(SENSOR_C_M), help="sensor capacitance C_M (F)")
    parser.add_argument("--r-s", default=str(SENSOR_R_S), help="series resistance R_S (ohm)")
    parser.add_argument("--c-s", default=str(SENSOR_C_S), help="shunt capacitance C_S at the input (F)")
    parser.add_argument("--c-amp", default="0", help="amplifier and wiring capacitance at the input (F)")
    parser.add_argument("--c-f", default=str(cds.C_F), help="integrator feedback capacitance C_F (F)")
    parser.add_argument("--r-f", default="25e6", help="TIA feedback resistance R_F (ohm)")
    parser.add_argument("--rate", default="10e3", help="sample rate (S/s); dt is 80%% of a frame")
    parser.add_argument("--bandwidth", default="100e3",
                        help="noise bandwidth of the integrator's readout, one pole (Hz)")
    parser.add_argument("--temperature", default="27", help="temperature (C)")
    parser.add_argument("--hold-offset", default="0",
                        help="offset of the V_f sample less the V_i sample's (V), printed as an input current")
    args = parser.parse_args(argv)

    try:
        source = Noise(checked("--thermal", args.thermal, allow_zero=True),
                       checked("--flicker", args.flicker, allow_zero=True),
                       checked("--exponent", args.exponent))
        sensor = Sensor(checked("--r-m", args.r_m), checked("--c-m", args.c_m, allow_zero=True),
                        checked("--r-s", args.r_s, allow_zero=True), checked("--c-s", args.c_s, allow_zero=True))
        c_amp = checked("--c-amp", args.c_amp, allow_zero=True)
        c_f = checked("--c-f", args.c_f)
        r_f = checked("--r-f", args.r_f)
        rate = checked("--rate", args.rate)
        bandwidth = checked("--bandwidth", args.bandwidth)
        temperature = checked("--temperature", args.temperature, positive=False)
        hold_offset = checked("--hold-offset", args.hold_offset, positive=False)
        dt = FRAME_SHARE / rate
        window = window_noise(source, input_admittance(sensor, c_amp), dt, rate / 2)
        sampled = sampled_noise(source, input_capacitance(c_amp, sensor, 0.0), c_f, dt, [bandwidth])
        resistive = resistive_noise(source, sensor, r_f, temperature, rate / 2, c_amp=c_amp)
        floor = math.sqrt(thermal_current(r_f, temperature))
        offsets = [offset_current(hold_offset, gain, dt, c_f) for gain in (1, 10)]
    except ParameterError as error:
        parser.error(str(error))

    print(f"sample rate {rate:g} S/s, dt {dt * 1e6:g} us, band {rate / 2:g} Hz")
    print("capacitive feedback with CDS:")
    print(f"  window on e_M Y_M (Kim et al., equation 11): {window * 1e12:.4g} pA rms")
    print(f"  sampled e_M (1 + C_in/C_F) through CDS:     {sampled * 1e12:.4g} pA rms")
    print(f"resistive feedback, R_F = {r_f:g} ohm:")
    print(f"  4kT/R_F alone:                              {floor * 1e15:.4g} fA/rtHz")
    print(f"  S_I over the band:                          {resistive * 1e12:.4g} pA rms")
    if hold_offset:
        print(f"S/H offset of {hold_offset * 1e3:g} mV, referred to the input: {offsets[0] * 1e12:.4g} pA at n = 1, "
              f"{offsets[1] * 1e12:.4g} pA at n = 10")
    return 0


if __name__ == "__main__":
    sys.exit(main())

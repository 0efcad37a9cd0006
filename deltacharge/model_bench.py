"""Channel model against one transistor frame."""

import argparse
import json
import os
import re
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from deltacharge import cds, frames, model, noise, wrdata

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.\-]*)\s*=\s*(.*?)\s*$")
# ngspice goes on after most of these, so its log is searched for them
FAILURES = ("error", "aborted", "timestep too small", "singular matrix", "no convergence")
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set norefvalue")

CELLS = ("bias_gen", "integrator_core", "tgate", "ota_miller", "ota_post", "sequencer")
FRAME_CURRENT = 100e-12
CORE_FIGURES = ["leak_at_0.2", "leak_at_-0.2", "frequency"] + [
    f"{kind}_current_range{level}" for level in model.NOMINAL_C_F for kind in ("feedback", "input")]
# A measured C_F this far from its range's nominal is a range switch that did not act. The bound
# is twice C_F's tolerance of about 15%, so the untrimmed corners pass.
C_F_SPREAD = 0.3
HOLD_LEVELS = (0.2, 0.275, 0.35, 0.425, 0.5, 0.575, 0.65, 0.725, 0.8)
# Noise fits: the core and the post-amplifier above their 10 Gohm fixtures' poles and below their
# own roll-off, the held sample below its buffer's, and vref over its filter
CORE_NOISE_BAND = (1e3, 200e3)
POST_NOISE_BAND = (1e3, 200e3)
HOLD_NOISE_BAND = (10.0, 100e3)
VREF_BAND = (1.0, 100e3)
OPERATING_LIMIT = 0.020
WORST_FIT = 0.25
# Gain of the n = 10 post-amplifier is read where its 10 Gohm fixture (pole near 160 Hz) and its
# roll-off (near 100 kHz) are both far away
MID_BAND = 5e3
# Read the post-amplifier's ramp just before each hold edge, where the S/H kick has not yet come
BEFORE_HOLD = 0.1e-6
NOISE_PARTS = ("window", "sampled", "post", "vref", "sample", "shot", "total")


class SimulationError(RuntimeError):
    """A block or frame simulation that failed or left no usable output."""


def subcircuits(path):
    """Return the names of the subcircuits defined in a SPICE file, in lower case."""
    names = set()
    for line in Path(path).read_text().splitlines():
        match = SUBCIRCUIT.match(line)
        if match:
            names.add(match.group(1).lower())
    return names


def expand(path, root, provided, depth=0):
    """Return a deck's lines with the project's includes resolved against the sign-off netlist.

    An include whose subcircuits the netlist already defines is dropped, so that the
    extracted core is never shadowed by its schematic. A file that includes others is
    read in place, and any other include gets an absolute path.
    """
    if depth > 8:
        raise SimulationError(f"{path}: includes nested more than 8 deep")
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = Path(match.group(1))
        if not target.is_absolute():
            target = root / target
        if not target.exists():
            raise SimulationError(f"{path}: included file {target} is missing")
        names = subcircuits(target)
        if names and names <= provided:
            lines.append(f"* {match.group(1)} is taken from the sign-off netlist")
            continue
        text = target.read_text()
        if any(INCLUDE.match(inner) for inner in text.splitlines()):
            lines.extend(expand(target, root, provided, depth + 1))
        else:
            lines.append(f".include {target}")
    return lines


def compose(deck, header, netlist, root, parameters=None):
    """Build a runnable deck: title, corner header, sign-off netlist, parameters, then the body."""
    body = expand(deck, root, subcircuits(netlist))
    if not body or not body[0].startswith("*"):
        raise SimulationError(f"{deck}: the first line must be the deck's title")
    lines = [body[0], f".include {header}", f".include {netlist}"]
    for name, value in (parameters or {}).items():
        lines.append(f".param {name}={value:.9g}")
    lines.extend(body[1:])
    return "\n".join(lines) + "\n"


def check_corner(header, process, temperature, vdd):
    """Refuse a header that does not load the corner's process, temperature and supply."""
    text = Path(header).read_text()
    wanted = [f"corners/{process}.spice", f".temp {temperature:g}", f".param vdd={vdd:g}"]
    missing = [item for item in wanted if item not in text]
    if missing:
        raise SimulationError(f"{header} lacks {', '.join(missing)}")


def check_netlist(netlist):
    """Refuse a netlist without the channel's blocks, and say which netlist the core is."""
    missing = [cell for cell in CELLS if cell not in subcircuits(netlist)]
    if missing:
        raise SimulationError(f"{netlist} defines no {', '.join(missing)}")
    if "integrator_core, extracted" in Path(netlist).read_text():
        return "the integrator core's extraction and the other blocks' schematics"
    return "the schematics of every block"


def check_log(path):
    """Refuse a simulation whose log reports an error."""
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), start=1):
        lowered = line.lower()
        for word in FAILURES:
            if word in lowered:
                raise SimulationError(f"{path} line {number}: {line.strip()}")


def read_figures(path, names):
    """Return the figures that a deck echoed as 'name = value', each exactly once."""
    found = {}
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise SimulationError(f"{path} line {number}: {name} printed twice")
        if not text:
            raise SimulationError(f"{path} line {number}: {name} has no value")
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{path} line {number}: {name} is not a number: {text!r}") from None
        if not np.isfinite(value):
            raise SimulationError(f"{path} line {number}: {name} is not finite: {text!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{path}: no line for {', '.join(missing)}")
    return found


class Runner:
    """Runs decks through the corner's header and the sign-off netlist, each in its own folder."""

    def __init__(self, folder, header, netlist, root):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.root = Path(root)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")

    def start(self, name, parameters=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        text = compose(self.root / "benches" / f"{name}.sp", self.header, self.netlist, self.root, parameters)
        (folder / "run.sp").write_text(text)
        print(f"{name}: running", flush=True)
        with open(folder / "run.log", "w") as log:
            return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)

    def finish(self, name, process):
        code = process.wait()
        folder = self.folder / name
        if code != 0:
            raise SimulationError(f"{name}: ngspice exited with status {code}, see {folder / 'run.log'}")
        check_log(folder / "run.log")
        return folder

    def run(self, name, parameters=None):
        return self.finish(name, self.start(name, parameters))


def fit_noise(frequency, density, band, pole=False, worst=WORST_FIT):
    """Fit e^2 = white + flicker/f^exponent, through one pole if asked, to a density in V/rtHz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 10:
        raise SimulationError(f"only {inside.sum()} noise points between {band[0]:g} and {band[1]:g} Hz")
    frequency, density = frequency[inside], density[inside]
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise SimulationError("noise density must be positive and finite")
    power = density**2

    def shape(x):
        value = np.exp(x[0]) + np.exp(x[1]) / frequency ** x[2]
        if pole:
            value = value / (1 + (frequency / np.exp(x[3])) ** 2)
        return value

    def residual(x):
        return np.log(shape(x)) - np.log(power)

    start = [np.log(power[-1]), np.log(power[0] * frequency[0]), 1.0]
    low, high = [-200, -200, 0.3], [50, 50, 2.5]
    if pole:
        start = [np.log(power[0]), np.log(power[0] * frequency[0]), 1.0, np.log(np.sqrt(band[0] * band[1]))]
        low, high = low + [np.log(band[0])], high + [np.log(band[1])]
    result = least_squares(residual, start, bounds=(low, high))
    miss = float(np.max(np.abs(np.expm1(residual(result.x)))))
    if not result.success or miss > worst:
        raise SimulationError(f"noise fit misses the spectrum by {miss:.0%} (at most {worst:.0%})")
    corner = float(np.exp(result.x[3])) if pole else 0.0
    fit = model.Noise(float(np.exp(result.x[0])), float(np.exp(result.x[1])), float(result.x[2]), corner)
    return fit, miss


def open_loop(frequency, gain):
    """Return (low-frequency gain, unity-gain frequency) of an open-loop response."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise SimulationError("frequencies must rise")
    if magnitude[0] <= 1:
        raise SimulationError(f"open-loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz: no gain")
    below = np.nonzero(magnitude <= 1)[0]
    if not len(below):
        raise SimulationError("open-loop gain never falls to unity")
    k = below[0]
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    unity = np.exp(np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    return float(magnitude[0]), float(unity)


def closed_loop(frequency, gain, reference=MID_BAND):
    """Return (gain below its pole, read at the reference frequency, and its -3 dB frequency)."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise SimulationError("frequencies must rise")
    if not frequency[0] < reference < frequency[-1]:
        raise SimulationError(f"the sweep does not cover {reference:g} Hz")
    middle = float(np.exp(np.interp(np.log(reference), np.log(frequency), np.log(magnitude))))
    start = np.searchsorted(frequency, reference)
    below = np.nonzero(magnitude[start:] < middle / np.sqrt(2))[0]
    if not len(below):
        raise SimulationError("the closed-loop gain never falls by 3 dB")
    k = start + below[0]
    target = np.log(middle / np.sqrt(2))
    share = (np.log(magnitude[k - 1]) - target) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    corner = np.exp(np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1])))

    # Take the pole's own droop at the reference out of the gain
    return middle * float(np.sqrt(1 + (reference / corner) ** 2)), float(corner)


def steps_between(time, vint, vpost, first, last):
    """vint's step from first to last and the post-amplifier's inverting gain on it."""
    if last <= first:
        raise SimulationError("V_f held before V_i: hold edges swapped")
    step = np.interp(last, time, vint) - np.interp(first, time, vint)
    if step == 0:
        raise SimulationError("vint did not move between the holds")
    return float(step), float(-(np.interp(last, time, vpost) - np.interp(first, time, vpost)) / step)


def ramp_gain(data, vdd):
    """Post-amplifier gain from its ramp, read just before each S/H's hold edge."""
    time = data[:, 0]
    hold_i = frames.crossings(time, data[:, 3], vdd / 2, rising=False)
    hold_f = frames.crossings(time, data[:, 4], vdd / 2, rising=False)
    if len(hold_i) != 1 or len(hold_f) != 1:
        raise SimulationError(f"{len(hold_i)} V_i and {len(hold_f)} V_f holds, expected one each")
    return steps_between(time, data[:, 1], data[:, 2], hold_i[0] - BEFORE_HOLD, hold_f[0] - BEFORE_HOLD)[1]


def frame_record(data, vdd):
    """The one frame of a transistor run, refused unless its samples are dt apart."""
    records = frames.frame_records(data, vdd)
    if len(records) != 1:
        raise SimulationError(f"{len(records)} frames read, expected one")
    cds.current(records[0], 1)
    return records[0]


def frame_steps(nodes, record):
    """vint's step and the post-amplifier's gain between the holds of a transistor frame."""
    return steps_between(nodes[:, 0], nodes[:, 1], nodes[:, 2], record.t_i - BEFORE_HOLD, record.t_f - BEFORE_HOLD)


def core_ranges(figures):
    """C_F and the core's own C_in in each range, from model_core's currents into in."""
    omega = 2 * np.pi * figures["frequency"]
    ranges = []
    for level, nominal in model.NOMINAL_C_F.items():
        c_f = figures[f"feedback_current_range{level}"] / omega
        if abs(c_f / nominal - 1) > C_F_SPREAD:
            raise SimulationError(f"C_F is {c_f * 1e15:.1f} fF with range1p = {level}, more than "
                                  f"{C_F_SPREAD:.0%} from {nominal * 1e15:.0f} fF")
        ranges.append(model.Range(c_f, -figures[f"input_current_range{level}"] / omega - c_f))
    return tuple(ranges)


def error_pct(predicted, measured):
    """Difference of the model's CDS output from the transistors', as a share of theirs."""
    if measured == 0:
        raise ValueError("the transistors' CDS output is zero")
    return abs(predicted - measured) / abs(measured) * 100


def equivalent_pole(source, power, low=1.0, high=1e11):
    """Corner of the single pole that gives a noise density its measured power."""
    if not model.buffer_power(source, low) < power < model.buffer_power(source, high):
        raise SimulationError(f"held-sample noise of {np.sqrt(power) * 1e6:.1f} uV rms cannot come from "
                              f"its buffer's density through one pole")
    return float(np.exp(brentq(lambda x: model.buffer_power(source, np.exp(x)) - power,
                                np.log(low), np.log(high), xtol=1e-6, maxiter=200)))


def check_deviation(name, value, limit=OPERATING_LIMIT):
    """Refuse a noise run whose operating point lies away from the channel's."""
    if abs(value) > limit:
        raise SimulationError(f"{name} is {value * 1e3:.1f} mV, more than {limit * 1e3:.0f} mV")


def measure(runner, vdd, temperature, frame_current=FRAME_CURRENT):
    """Run the block simulations and return the channel's parameters."""
    sensor = model.Sensor()

    # Capacitances of the core in each range, and its leakage
    core = read_figures(runner.run("model_core") / "run.log", CORE_FIGURES)
    ranges = core_ranges(core)
    for level, item in enumerate(ranges):
        c_in = model.input_capacitance(item.c_core, sensor)
        print(f"core with range1p = {level}: C_F {item.c_f * 1e15:.2f} fF, its own C_in {item.c_core * 1e15:.1f} fF, "
              f"{c_in * 1e15:.1f} fF with the sensor and wire", flush=True)
    print(f"core leakage: {core['leak_at_-0.2'] * 1e12:.4f} pA at -0.2 V, {core['leak_at_0.2'] * 1e12:.4f} pA "
          f"at +0.2 V", flush=True)

    # Take the 200 fF range's capacitances for the decks below, which all run in that range
    c_f = ranges[0].c_f
    c_in = model.input_capacitance(ranges[0].c_core, sensor)

    # Open loop, clamp offset and vref
    folder = runner.run("model_loop")
    loop = read_figures(folder / "run.log", ["clamp_offset", "vref"])
    frequency, (gain,) = wrdata.read_complex(folder / "model_loop_gain.txt", 1)
    gain_open, unity = open_loop(frequency, gain)
    spectrum = wrdata.read(folder / "model_vref_noise.txt", columns=1)
    vref_noise, miss = fit_noise(spectrum[:, 0], spectrum[:, 1], band=VREF_BAND, pole=True)
    print(f"ota_fc: A0 {20 * np.log10(gain_open):.1f} dB, unity gain at {unity / 1e6:.2f} MHz; clamp offset "
          f"{loop['clamp_offset'] * 1e3:.3f} mV; vref {loop['vref']:.4f} V", flush=True)
    print(f"vref noise: {np.sqrt(vref_noise.white) * 1e9:.1f} nV/rtHz white, pole at {vref_noise.corner:.0f} Hz, "
          f"fit within {miss:.0%}", flush=True)

    # Noise of the core in its loop, referred to its input by 1 + C_in/C_F
    folder = runner.run("model_noise")
    check_deviation("vint - vcmd", read_figures(folder / "run.log", ["vint_deviation"])["vint_deviation"])
    spectrum = wrdata.read(folder / "model_vint_noise.txt", columns=1)
    core_noise, miss = fit_noise(spectrum[:, 0], spectrum[:, 1] / (1 + c_in / c_f), band=CORE_NOISE_BAND)
    print(f"ota_fc noise in the loop: {np.sqrt(core_noise.white) * 1e9:.2f} nV/rtHz white, flicker "
          f"{core_noise.flicker:.3g} V^2 / f^{core_noise.exponent:.2f}, fit within {miss:.0%}", flush=True)

    # Held samples against their level
    hold = read_figures(runner.run("model_hold") / "run.log", [f"pedestal_at_{level:g}" for level in HOLD_LEVELS])
    errors = tuple(hold[f"pedestal_at_{level:g}"] for level in HOLD_LEVELS)

    # Post-amplifier gain on the frame's ramp at n = 1
    folder = runner.run("model_post", {"vint_slope": -frame_current / c_f})
    post_gain = ramp_gain(wrdata.read(folder / "model_post.txt", columns=4), vdd)

    # Post-amplifier at n = 10 and the held sample's noise
    folder = runner.run("model_post_ac")
    check_deviation("vpost - vref", read_figures(folder / "run.log", ["post_deviation"])["post_deviation"])
    frequency, (gain_10,) = wrdata.read_complex(folder / "model_post_gain.txt", 1)
    post_gain_10, bandwidth = closed_loop(frequency, gain_10)
    frequency, (noise_gain,) = wrdata.read_complex(folder / "model_post_noise_gain.txt", 1)
    noise_gain_10, _ = closed_loop(frequency, noise_gain)
    spectrum = wrdata.read(folder / "model_post_noise.txt", columns=1)
    if not np.allclose(spectrum[:, 0], frequency, rtol=1e-9):
        raise SimulationError("the post-amplifier's noise and gain sweeps have different frequencies")
    post_noise, miss = fit_noise(frequency, spectrum[:, 1] / np.abs(noise_gain), band=POST_NOISE_BAND)
    print(f"post-amplifier: n = {post_gain:.5f} at n = 1, {post_gain_10:.4f} at n = 10 with its -3 dB point at "
          f"{bandwidth / 1e3:.1f} kHz and a noise gain of {noise_gain_10:.3f}", flush=True)
    print(f"post-amplifier noise at its reference: {np.sqrt(post_noise.white) * 1e9:.2f} nV/rtHz white, flicker "
          f"{post_noise.flicker:.3g} V^2 / f^{post_noise.exponent:.2f}, fit within {miss:.0%}", flush=True)
    spectrum = wrdata.read(folder / "model_hold_noise.txt", columns=1)
    buffer_noise, miss = fit_noise(spectrum[:, 0], spectrum[:, 1], band=HOLD_NOISE_BAND)
    buffer_bandwidth = equivalent_pole(buffer_noise, noise.band_power(spectrum[:, 0], spectrum[:, 1] ** 2))
    print(f"held sample: {np.sqrt(buffer_noise.white) * 1e9:.1f} nV/rtHz white through a pole at "
          f"{buffer_bandwidth / 1e6:.2f} MHz, fit within {miss:.0%}", flush=True)

    return model.Channel(
        ranges=ranges, gain_open=gain_open, unity=unity,
        leak_low=core["leak_at_-0.2"], leak_high=core["leak_at_0.2"], offset=loop["clamp_offset"],
        vref=loop["vref"], post_gain=post_gain, post_gain_10=post_gain_10, post_bandwidth_10=bandwidth,
        post_noise_gain_10=noise_gain_10, hold_levels=HOLD_LEVELS, hold_errors=errors,
        core_noise=core_noise, post_noise=post_noise, vref_noise=vref_noise, buffer_noise=buffer_noise,
        buffer_bandwidth=buffer_bandwidth, temperature=temperature, sensor=sensor)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        process = os.environ["SIGNOFF_PROCESS"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"error: {missing.args[0]} is not set; run this bench through signoff", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"error: corner setting is not a number: {error}", file=sys.stderr)
        return 1

    frame = None
    try:
        runner = Runner(folder, header, netlist, Path.cwd())
        check_corner(header, process, temperature, vdd)
        print(f"corner {corner}: {process}, {vdd:g} V, {temperature:g} C; simulating {check_netlist(netlist)}",
              flush=True)

        # Start the transistor frame, the longest run, beside the block simulations
        frame = runner.start("model_frame", {"cell_current": FRAME_CURRENT})
        channel = measure(runner, vdd, temperature)
        predicted = model.cds_output(channel, FRAME_CURRENT, 1)

        runner.finish("model_frame", frame)
        frame_folder = folder / "model_frame"
        start = read_figures(frame_folder / "run.log", ["gain_bit_at_start"])["gain_bit_at_start"]
        if start > 0.1 * vdd:
            raise SimulationError(f"the gain bit started at {start:.3f} V, not at n = 1")
        record = frame_record(wrdata.read(frame_folder / "model_frame.txt", columns=len(frames.SIGNALS)), vdd)
        measured = record.v_f - record.v_i
        vint_step, post_gain = frame_steps(wrdata.read(frame_folder / "model_frame_nodes.txt", columns=2), record)

        parts = model.channel_noise(channel)
        channel_1pf = channel.in_range(1)
        parts_1pf = model.channel_noise(channel_1pf)
        (folder / "model_parameters.json").write_text(json.dumps(asdict(channel), indent=2) + "\n")
    except (OSError, ValueError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        if frame is not None and frame.poll() is None:
            frame.kill()
            frame.wait()

    print("note: model figures come from the channel model with parameters from block simulations of this "
          "corner's netlist; the transistor frame is the whole channel with the sequencer")
    model_step = model.vint_step(channel, FRAME_CURRENT)
    print(f"vint step: model {model_step * 1e3:.4f} mV, transistors {vint_step * 1e3:.4f} mV", flush=True)
    print(f"post-amplifier gain: model {channel.post_gain:.5f}, transistors {post_gain:.5f}", flush=True)
    print(f"model_mv = {predicted * 1e3:.5f}")
    print(f"transistor_mv = {measured * 1e3:.5f}")
    print("note: the noise figures below are the model's, at n = 10 and 10 kS/s, in the 200 fF range and then "
          "in the 1 pF range")
    print(f"c_f_ff = {channel.c_f * 1e15:.3f}")
    for name in NOISE_PARTS:
        print(f"noise_model_{name}_pa = {parts[name] * 1e12:.4f}")
    print(f"c_f_1pf_ff = {channel_1pf.c_f * 1e15:.3f}")
    for name in NOISE_PARTS:
        print(f"noise_model_1pf_{name}_pa = {parts_1pf[name] * 1e12:.4f}")
    print(f"error_pct = {error_pct(predicted, measured):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

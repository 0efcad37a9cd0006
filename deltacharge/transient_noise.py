"""Transient check of the noise estimate with a seeded source at the clamp input."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.stats import chi2

from deltacharge import cds, frames, noise, points, wrdata

CONFIG = "noise_transient/noise_transient.toml"
CORNERS = ("tt", "ff_hot")
SEEDS = tuple(range(1, 9))
GAIN = 10
FRAMES = 7
DROPPED = 1
STEP = 50e-9
WHITE_AT = 1e6
AGREEMENT = 0.2
CONFIDENCE = 0.95
SOURCE_TOLERANCE = 0.05
BIAS_FLOOR = 2e-6
FOLLOW_LIMIT = 0.02
RUN_MINUTES = 30


def white_density(freq, density, at=WHITE_AT):
    """Input-referred density (V/rtHz) at one frequency, interpolated in log frequency."""
    freq, density = noise.spectrum_arrays(freq, density)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"spectrum from {freq[0]:g} to {freq[-1]:g} Hz does not hold {at:g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(freq), np.log(density))))


def source_sigma(density, step=STEP):
    """rms of Gaussian steps held for step whose one-sided density at low frequency is density."""
    if density <= 0 or step <= 0:
        raise ValueError("density and step must be positive")
    return density / np.sqrt(2 * step)


def source_spectrum(freq, sigma, step=STEP):
    """One-sided density (V^2/Hz) of Gaussian steps of rms sigma held for step: 2 sigma^2 step sinc^2(f step)."""
    return 2 * sigma**2 * step * np.sinc(np.asarray(freq, dtype=float) * step) ** 2


def predicted_current(freq, transfer, sigma, step=STEP, gain=GAIN, roll_off=True):
    """rms input current that CDS reads from the source through a transfer to vpost."""
    density = source_spectrum(freq, sigma, step) if roll_off else np.full(len(freq), 2 * sigma**2 * step)
    power = noise.cds_power(freq, np.abs(transfer) ** 2 * density)
    return float(noise.input_current(power, gain))


def held_values(time, source, step=STEP):
    """Values of the stepped source, read in the middle of each whole step."""
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    middles = np.arange(step / 2, time[-1], step)
    if len(middles) < 2:
        raise ValueError(f"run of {time[-1]:g} s holds fewer than two steps of {step:g} s")
    return np.interp(middles, time, source)


def check_source(values, sigma, tolerance=SOURCE_TOLERANCE):
    """Refuse a source whose rms is not the one asked for, or which is not centred on zero."""
    realised = float(np.std(values))
    if abs(realised / sigma - 1) > tolerance:
        raise ValueError(f"source rms {realised * 1e6:.2f} uV, expected {sigma * 1e6:.2f} uV")
    if abs(np.mean(values)) > 5 * sigma / np.sqrt(len(values)):
        raise ValueError(f"source mean {np.mean(values) * 1e6:.3f} uV over {len(values)} steps is not zero")
    return realised


def recovered_currents(data, folder, gain=GAIN):
    """Recover each frame's current through the CDS reader, keeping its record in folder."""
    marker = data[:, 3]
    vdd = float(np.max(marker))
    if vdd < 1.0:
        raise ValueError(f"read-window marker peaks at {vdd:.3f} V, not at the supply")
    record = Path(folder) / "frames.csv"
    frames.write_record(frames.frame_records(data, vdd), record)
    return [cds.current(frame, gain) for frame in cds.read_record(record)]


def residuals(currents, dropped=DROPPED):
    """Deviations of each frame from the mean of its frame index over the runs, and their degrees of freedom.

    Every run is the same circuit with the same phases, so whatever repeats from
    run to run at one frame index is not noise.
    """
    array = np.asarray(currents, dtype=float)
    if array.ndim != 2 or array.shape[0] < 2:
        raise ValueError("need the currents of at least two runs, one row each")
    kept = array[:, dropped:]
    if kept.shape[1] < 1:
        raise ValueError(f"no frame left after dropping {dropped}")
    deviations = kept - kept.mean(axis=0)
    return deviations, kept.size - kept.shape[1]


def rms_interval(deviations, dof, confidence=CONFIDENCE):
    """rms of the deviations with its two-sided chi-square confidence interval."""
    if dof < 1:
        raise ValueError("no degrees of freedom")
    square_sum = float(np.sum(np.square(deviations)))
    rms = np.sqrt(square_sum / dof)
    tail = (1 - confidence) / 2
    low = np.sqrt(square_sum / chi2.ppf(1 - tail, dof))
    high = np.sqrt(square_sum / chi2.ppf(tail, dof))
    return float(rms), float(low), float(high)


def read_source(folder):
    """Bias current, follower offset and input-referred density of the sizing run."""
    point = points.read_point(folder / "source_op.txt", ("bias", "follow"))
    if abs(point["bias"]) < BIAS_FLOOR:
        raise ValueError(f"bias current {point['bias'] * 1e6:.3f} uA: generator not conducting")
    if abs(point["follow"]) > FOLLOW_LIMIT:
        raise ValueError(f"follower output {point['follow'] * 1e3:.1f} mV from vcmd")
    spectrum = wrdata.read(folder / "source_noise.txt", columns=1)
    return point, white_density(spectrum[:, 0], spectrum[:, 1])


def read_transfers(folder):
    """Transfers to vpost in the integration and reset phases, after their operating-point checks."""
    transfers = {}
    for phase in noise.PHASES:
        vint_dev, vpost_dev = noise.read_op(folder / f"ac_op_{phase}.txt")
        noise.check_op(phase, vint_dev, vpost_dev)
        freq, (transfer,) = wrdata.read_complex(folder / f"ac_{phase}.txt", vectors=1)
        transfers[phase] = (freq, transfer)
    if not np.array_equal(transfers["int"][0], transfers["reset"][0]):
        raise ValueError("the two phases were swept over different frequencies")
    return transfers


def read_run(folder, sigma, step=STEP, count=FRAMES):
    """Currents of one seeded run and the rms of its source."""
    data = wrdata.read(folder / "noise_transient.txt", columns=len(frames.SIGNALS))
    currents = recovered_currents(data, folder)
    if len(currents) != count:
        raise ValueError(f"{folder}: {len(currents)} frames, expected {count}")
    source = wrdata.read(folder / "noise_source.txt", columns=2)
    realised = check_source(held_values(source[:, 0], source[:, 1] - source[:, 2], step), sigma)
    return currents, realised


def read_sizing(path):
    """Source density, rms and step written when the runs were set up."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path} line {number}: expected a name and a value")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise ValueError(f"{path} line {number}: unparsed value {fields[1]!r}") from None
    missing = {"density", "sigma", "step"} - set(values)
    if missing:
        raise ValueError(f"{path}: no {', '.join(sorted(missing))}")
    return values


def corner_result(folder, seeds=SEEDS):
    """Measured and predicted rms input current of one corner's runs."""
    sizing = read_sizing(folder / "source.txt")
    sigma, step = sizing["sigma"], sizing["step"]
    currents = []
    for seed in seeds:
        values, realised = read_run(folder / f"seed{seed}", sigma, step)
        print(f"{folder.name} seed {seed}: source {realised * 1e6:.2f} uV rms, frames "
              + " ".join(f"{value * 1e12:.4f}" for value in values) + " pA", flush=True)
        currents.append(values)
    deviations, dof = residuals(currents)
    rms, low, high = rms_interval(deviations, dof)

    transfers = read_transfers(folder / "ac")
    freq, transfer = transfers["int"]
    integration = predicted_current(freq, transfer, sigma, step)
    flat = predicted_current(freq, transfer, sigma, step, roll_off=False)
    reset = predicted_current(*transfers["reset"], sigma, step)
    return {
        "density": sizing["density"], "sigma": sigma, "step": step,
        "frames": int(deviations.size), "dof": dof,
        "rms": rms, "low": low, "high": high,
        "predicted": integration, "roll_off": flat / integration - 1,
        "with_reset": float(np.hypot(integration, reset)),
        "ratio": rms / integration, "agrees": abs(rms / integration - 1) <= AGREEMENT,
    }


def run(command, log, slots):
    """Run one simulation in a free slot, failing on a non-zero exit."""
    with slots, open(log, "w") as handle:
        print("running " + " ".join(str(part) for part in command), flush=True)
        subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, check=True, timeout=RUN_MINUTES * 60,
                       cwd=None if command[0] == "signoff" else Path(log).parent)


def signoff_folder(out, bench):
    """The one run folder that signoff sim left for a bench."""
    found = sorted((out / "spec" / bench).glob("*/run.sp"))
    if len(found) != 1:
        raise ValueError(f"{out}: {len(found)} runs of {bench}, expected one")
    return found[0].parent


def reseed(deck, seed):
    """Deck text with the header's simulator seed replaced, refusing a deck without exactly one."""
    pattern = re.compile(r"^\.option seed=\d+\s*$", re.MULTILINE)
    if len(pattern.findall(deck)) != 1:
        raise ValueError("the deck must set .option seed exactly once")
    return pattern.sub(f".option seed={seed}", deck)


def run_corner(corner, out, seeds, slots):
    """Size the source, take the transfers and run every seed at one corner."""
    if seeds[0] != 1:
        raise ValueError("the first seed must be 1, the seed of signoff's own run")
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    base = ["signoff", "sim", "-j", "1", "--corner", corner]

    # Size the source and take the transfers
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run, base + ["--out", str(folder / f"signoff_{name}"), CONFIG, f"noise_transient_{name}"],
                            folder / f"signoff_{name}.log", slots) for name in ("source", "ac")]
        for job in jobs:
            job.result()
    _, density = read_source(signoff_folder(folder / "signoff_source", "noise_transient_source"))
    sigma = source_sigma(density, STEP)
    (folder / "source.txt").write_text(f"density {density:.6e}\nsigma {sigma:.6e}\nstep {STEP:.6e}\n")
    shutil.copytree(signoff_folder(folder / "signoff_ac", "noise_transient_ac"), folder / "ac", dirs_exist_ok=True)
    print(f"{corner}: {density * 1e9:.3f} nV/rtHz at {WHITE_AT / 1e6:g} MHz, source {sigma * 1e6:.3f} uV rms "
          f"in steps of {STEP * 1e9:.0f} ns", flush=True)

    # Run the first seed through signoff, the others from its deck
    first = folder / f"seed{seeds[0]}"
    run(base + ["--out", str(folder / "signoff_transient"), "--at", f"noise_sigma={sigma:.6e}",
                "--at", f"noise_step={STEP:.6e}", CONFIG, "noise_transient"], folder / "signoff_transient.log", slots)
    shutil.copytree(signoff_folder(folder / "signoff_transient", "noise_transient"), first, dirs_exist_ok=True)
    deck = (first / "run.sp").read_text()
    with ThreadPoolExecutor(max_workers=len(seeds)) as pool:
        jobs = []
        for seed in seeds[1:]:
            target = folder / f"seed{seed}"
            target.mkdir(exist_ok=True)
            (target / "run.sp").write_text(reseed(deck, seed))
            shutil.copy(first / "cells.spice", target / "cells.spice")
            jobs.append(pool.submit(run, ["ngspice", "-b", "run.sp"], target / "run.log", slots))
        for job in jobs:
            job.result()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    runs = commands.add_parser("run", help="simulate every corner and seed")
    compare = commands.add_parser("compare", help="measure the runs and compare them with the prediction")
    for command in (runs, compare):
        command.add_argument("--out", type=Path, default=Path("build/noise_transient"))
        command.add_argument("--corners", nargs="+", default=list(CORNERS))
    runs.add_argument("--jobs", type=int, default=4, help="simulations at a time")
    commands.add_parser("source", help="post script of the sizing bench")
    commands.add_parser("transfer", help="post script of the transfer bench")
    commands.add_parser("frames", help="post script of the transient bench")
    args = parser.parse_args(argv)

    try:
        if args.command == "source":
            point, density = read_source(points.run_folder())
            print(f"bias {point['bias'] * 1e6:.3f} uA, follower {point['follow'] * 1e3:.3f} mV from vcmd", flush=True)
            print(f"white_nv = {density * 1e9:.4f}")
            print(f"sigma_uv = {source_sigma(density) * 1e6:.4f}")
        elif args.command == "transfer":
            transfers = read_transfers(points.run_folder())
            for phase, (freq, values) in transfers.items():
                print(f"gain_{phase}_10k = {abs(np.interp(1e4, freq, np.abs(values))):.4f}")
        elif args.command == "frames":
            for name in ("SIGNOFF_NOISE_SIGMA", "SIGNOFF_NOISE_STEP"):
                if name not in os.environ:
                    raise ValueError(f"{name} is not set, so the source's size is unknown")
            currents, realised = read_run(points.run_folder(), float(os.environ["SIGNOFF_NOISE_SIGMA"]),
                                          float(os.environ["SIGNOFF_NOISE_STEP"]))
            print("frames: " + " ".join(f"{value * 1e12:.4f}" for value in currents) + " pA", flush=True)
            print(f"frames = {len(currents)}")
            print(f"source_uv = {realised * 1e6:.4f}")
        elif args.command == "run":
            slots = threading.BoundedSemaphore(args.jobs)
            with ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
                for job in [pool.submit(run_corner, corner, args.out, SEEDS, slots) for corner in args.corners]:
                    job.result()
        else:
            for corner in args.corners:
                result = corner_result(args.out / corner)
                print(f"{corner}: {result['density'] * 1e9:.3f} nV/rtHz, source {result['sigma'] * 1e6:.3f} uV rms "
                      f"in {result['step'] * 1e9:.0f} ns steps, {result['frames']} frames, {result['dof']} degrees of freedom")
                print(f"{corner}: measured {result['rms'] * 1e12:.4f} pA rms, {CONFIDENCE:.0%} interval "
                      f"{result['low'] * 1e12:.4f} to {result['high'] * 1e12:.4f} pA")
                print(f"{corner}: predicted {result['predicted'] * 1e12:.4f} pA from the integration phase "
                      f"(the source's sinc roll-off lowers it by {result['roll_off']:.2e}), "
                      f"{result['with_reset'] * 1e12:.4f} pA with the reset phase added")
                verdict = "agrees within" if result["agrees"] else "misses by more than"
                print(f"{corner}: ratio {result['ratio']:.3f}, {verdict} {AGREEMENT:.0%}")
    except (OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

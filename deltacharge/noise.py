"""Clocked noise estimate of the channel from .noise spectra."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from deltacharge import cds, wrdata

PHASES = ("int", "reset")
OP_LIMIT = 0.020
BOLTZMANN = 1.380649e-23
C_HOLD = 4e-12


def spectrum_arrays(freq, density):
    """Return a spectrum as float arrays, refusing one that cannot be integrated."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise ValueError("frequency and density must be vectors of equal length")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("noise density must be finite and not negative")
    return freq, density


def cds_power(freq, density, dt=cds.DT, points_per_period=40, periods=400):
    """Integrate an output noise density (V^2/Hz) through the CDS transfer 4 sin^2(pi f dt).

    Below periods/dt the transfer is applied on a linear grid fine enough to
    follow its ripple; above it, the ripple averages to 2.
    """
    freq, density = spectrum_arrays(freq, density)

    split = min(periods / dt, freq[-1])
    fine = np.arange(freq[0], split, 1 / (dt * points_per_period))
    log_density = np.interp(np.log(fine), np.log(freq), np.log(np.maximum(density, 1e-300)))
    low = np.trapezoid(np.exp(log_density) * 4 * np.sin(np.pi * fine * dt) ** 2, fine)

    high_band = freq >= split
    coarse = np.concatenate([[split], freq[high_band]])
    coarse_density = np.exp(np.interp(np.log(coarse), np.log(freq), np.log(np.maximum(density, 1e-300))))
    high = np.trapezoid(2 * coarse_density, coarse) if len(coarse) > 1 else 0.0
    return float(low + high)


def input_current(power, gain, c_f=cds.C_F, dt=cds.DT):
    """Refer an rms CDS output voltage to the input as (C_F/n) v / dt."""
    return (c_f / gain) * np.sqrt(power) / dt


def read_transfer(path):
    """Read the one-point transfer from the cell current to vpost, as (frequency, complex ohms)."""
    freq, (transfer,) = wrdata.read_complex(path, 1)
    if len(freq) != 1:
        raise ValueError(f"{path}: {len(freq)} frequencies, expected one")
    if freq[0] <= 0 or not abs(transfer[0]) > 0:
        raise ValueError(f"{path}: no transfer at {freq[0]:g} Hz")
    return float(freq[0]), complex(transfer[0])


def charge_ratio(freq, transfer):
    """Return the corner's C_F/n from the integrator's transfer, |Z| = n / (2 pi f C_F)."""
    if freq <= 0 or not abs(transfer) > 0 or not np.isfinite(abs(transfer)):
        raise ValueError(f"no usable transfer ({abs(transfer):g} ohm at {freq:g} Hz)")
    return 1 / (2 * np.pi * freq * abs(transfer))


def refer(power, ratio, dt=cds.DT):
    """Refer an rms CDS output voltage to the input through a measured C_F/n, as ratio v / dt."""
    if ratio <= 0:
        raise ValueError(f"C_F/n must be positive, not {ratio:g} F")
    return ratio * np.sqrt(power) / dt


def read_op(path):
    """Read the two operating-point deviations (vint - vcmd, vpost - vref) written by the deck."""
    data = wrdata.read(path, columns=2)
    if data.shape[0] != 1:
        raise ValueError(f"{path}: {data.shape[0]} operating points, expected one")
    return float(data[0, 1]), float(data[0, 2])


def check_op(name, vint_dev, vpost_dev, limit=OP_LIMIT):
    """Refuse a spectrum taken through stages that sit away from their operating point."""
    problems = []
    if abs(vint_dev) > limit:
        problems.append(f"vint - vcmd = {vint_dev * 1e3:.1f} mV")
    if abs(vpost_dev) > limit:
        problems.append(f"vpost - vref = {vpost_dev * 1e3:.1f} mV")
    if problems:
        raise ValueError(f"{name} phase operating point outside {limit * 1e3:.0f} mV: " + ", ".join(problems))


def sample_variance(temperature_c, buffer_power, c_hold=C_HOLD):
    """Noise of one held sample: the tgate's kT/C_H plus the buffer's output noise, in V^2."""
    if c_hold <= 0:
        raise ValueError(f"hold capacitance must be positive, not {c_hold:g} F")
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise ValueError(f"temperature {temperature_c:g} C is below absolute zero")
    if buffer_power < 0 or not np.isfinite(buffer_power):
        raise ValueError(f"buffer noise power must be finite and not negative, not {buffer_power:g}")
    return BOLTZMANN * kelvin / c_hold + buffer_power


def band_power(freq, density):
    """Integrate an output noise density (V^2/Hz) over the whole band, with no CDS weight."""
    freq, density = spectrum_arrays(freq, density)
    return float(np.trapezoid(density, freq))


def combine(integration, sample_i, sample_f):
    """Add the integration phase and the two independent samples, all as rms input currents."""
    for value in (integration, sample_i, sample_f):
        if value < 0 or not np.isfinite(value):
            raise ValueError(f"noise terms must be finite and not negative, not {value:g}")
    return float(np.sqrt(integration**2 + sample_i**2 + sample_f**2))


def command_share(total, command):
    """Refuse a command source's spectrum that exceeds the total it is part of."""
    freq, total_density = spectrum_arrays(total[:, 0], total[:, 1] ** 2)
    command_freq, command_density = spectrum_arrays(command[:, 0], command[:, 1] ** 2)
    if len(freq) != len(command_freq) or np.any(np.abs(freq / command_freq - 1) > 1e-9):
        raise ValueError("the command source's spectrum is not on the total's frequencies")
    if np.any(command_density > total_density * (1 + 1e-9)):
        raise ValueError("the command source's noise exceeds the total noise")
    return freq, command_density


def estimate(folder, gain, temperature_c, c_f=cds.C_F):
    """Return the input-referred rms noise of each part of the estimate, in A."""
    freq, transfer = read_transfer(folder / "noise_transfer.txt")
    ratio = charge_ratio(freq, transfer)
    print(f"integration phase: {abs(transfer) / 1e9:.4f} Gohm from the cell current to vpost at {freq:g} Hz, "
          f"C_F/n = {ratio * 1e15:.3f} fF", flush=True)

    powers = {}
    for phase in PHASES:
        vint_dev, vpost_dev = read_op(folder / f"noise_op_{phase}.txt")
        print(f"{phase} phase: vint - vcmd = {vint_dev * 1e3:.2f} mV, vpost - vref = {vpost_dev * 1e3:.2f} mV", flush=True)
        check_op(phase, vint_dev, vpost_dev)
        spectrum = wrdata.read(folder / f"noise_{phase}.txt", columns=1)
        # onoise_spectrum is in V/rtHz
        powers[phase] = cds_power(spectrum[:, 0], spectrum[:, 1] ** 2)

    # Command source's share of the integration phase
    total = wrdata.read(folder / "noise_int.txt", columns=1)
    command = wrdata.read(folder / "noise_int_cmd.txt", columns=1)
    powers["cmd"] = cds_power(*command_share(total, command))

    # One held sample, read through its buffer
    spectrum = wrdata.read(folder / "noise_hold.txt", columns=1)
    buffer_power = band_power(spectrum[:, 0], spectrum[:, 1] ** 2)
    powers["sample"] = sample_variance(temperature_c, buffer_power)
    print(f"held sample: buffer {np.sqrt(buffer_power) * 1e6:.1f} uV rms, "
          f"with kT/C_H {np.sqrt(powers['sample']) * 1e6:.1f} uV rms", flush=True)

    result = {name: refer(power, ratio) for name, power in powers.items()}
    result["total"] = combine(result["int"], result["sample"], result["sample"])
    result["sum"] = float(np.hypot(result["int"], result["reset"]))
    # Twice the command source's density is four times its power
    doubled = refer(powers["int"] + 3 * powers["cmd"], ratio)
    result["cmd2x"] = combine(doubled, result["sample"], result["sample"])
    nominal = [input_current(powers[name], gain, c_f) for name in ("int", "sample", "sample")]
    result["nominal"] = combine(*nominal)
    result["ratio"] = ratio
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-n", "--gain", type=int, default=10, choices=(1, 10))
    parser.add_argument("--cf", type=float, default=cds.C_F, help="nominal C_F of the range in F")
    args = parser.parse_args(argv)
    if not args.cf > 0:
        parser.error(f"C_F must be positive, not {args.cf:g} F")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading spectra in {folder}", flush=True)
    if "SIGNOFF_TEMP" not in os.environ:
        print("error: SIGNOFF_TEMP is not set, so the sample's kT/C_H has no temperature", file=sys.stderr)
        return 1
    try:
        result = estimate(folder, args.gain, float(os.environ["SIGNOFF_TEMP"]), args.cf)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("note: every figure below is an estimate from .noise with the CDS transfer applied, not a clocked noise analysis")
    print("note: noise_pa is the integration phase and the two held samples; noise_reset_pa is what CDS removes, "
          "and noise_sum_pa adds both phases as Kim et al. do")
    print(f"note: noise_pa is referred through the transfer measured at the corner; noise_nominal_pa through "
          f"C_F = {args.cf * 1e15:.0f} fF and n = {args.gain}")
    print("note: noise_cmd_pa is the command source's share of noise_pa, and noise_cmd2x_pa is noise_pa "
          "with that source's density doubled")
    print(f"noise_cf_per_n_ff = {result['ratio'] * 1e15:.4f}")
    print(f"noise_int_pa = {result['int'] * 1e12:.4f}")
    print(f"noise_cmd_pa = {result['cmd'] * 1e12:.4f}")
    print(f"noise_cmd2x_pa = {result['cmd2x'] * 1e12:.4f}")
    print(f"noise_nominal_pa = {result['nominal'] * 1e12:.4f}")
    print(f"noise_sample_pa = {result['sample'] * 1e12:.4f}")
    print(f"noise_reset_pa = {result['reset'] * 1e12:.4f}")
    print(f"noise_sum_pa = {result['sum'] * 1e12:.4f}")
    print(f"noise_pa = {result['total'] * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Supply ripple referred to the input current through CDS."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from deltacharge import cds, frames, wrdata

RIPPLE = 0.010
GAIN_FREQUENCY = 2e3
OP_LIMIT = 0.020


def cds_weight(frequency, dt=cds.DT):
    """Return the CDS transfer |2 sin(pi f dt)| of a ripple seen between the two samples.

    Above 1/(2 dt) a ripple can meet the two samples at any phase, so the weight
    is taken at its peak of 2 there.
    """
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0):
        raise ValueError("frequencies must be positive")
    weight = np.abs(2 * np.sin(np.pi * frequency * dt))
    return np.where(frequency <= 1 / (2 * dt), weight, 2.0)


def cds_gain(transimpedance, frequency=GAIN_FREQUENCY, dt=cds.DT):
    """Return the CDS gain d(V_f - V_i)/dI in V/A from the transimpedance of an integrator at one frequency."""
    magnitude = abs(complex(transimpedance))
    if not np.isfinite(magnitude) or magnitude == 0:
        raise ValueError(f"transimpedance {transimpedance} cannot give a gain")
    if frequency <= 0:
        raise ValueError("gain frequency must be positive")
    return magnitude * 2 * np.pi * frequency * dt


def ripple_current(frequency, tracked, held, gain, ripple=RIPPLE, dt=cds.DT):
    """Input-referred current (A peak) of a supply ripple at each frequency.

    V_f - V_i carries the ripple as (tracked - held) times the CDS weight, where
    tracked is the supply's transfer to the output of the S/H still tracking and
    held its transfer to the output of the S/H already holding.
    """
    frequency = np.asarray(frequency, dtype=float)
    tracked = np.asarray(tracked, dtype=complex)
    held = np.asarray(held, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != tracked.shape or tracked.shape != held.shape or len(frequency) < 2:
        raise ValueError("frequency and transfers must be vectors of equal length")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    if gain <= 0:
        raise ValueError(f"CDS gain must be positive, not {gain:g} V/A")
    return ripple * np.abs(tracked - held) * cds_weight(frequency, dt) / gain


def worst(frequency, current):
    """Return the largest current and its frequency."""
    index = int(np.argmax(current))
    return float(current[index]), float(frequency[index])


def at(frequency, current, target):
    """Return the current at one frequency of the sweep, interpolated on a log scale."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"{target:g} Hz lies outside the sweep")
    return float(np.interp(np.log(target), np.log(frequency), current))


def read_op(path, limit=OP_LIMIT):
    """Read vint - vcmd and vpost - vref, refusing an operating point away from the integration phase's."""
    data = wrdata.read(path, columns=2)
    if data.shape[0] != 1:
        raise ValueError(f"{path}: {data.shape[0]} operating points, expected one")
    vint_dev, vpost_dev = float(data[0, 1]), float(data[0, 2])
    if abs(vint_dev) > limit or abs(vpost_dev) > limit:
        raise ValueError(f"operating point outside {limit * 1e3:.0f} mV: vint - vcmd = {vint_dev * 1e3:.1f} mV, "
                         f"vpost - vref = {vpost_dev * 1e3:.1f} mV")
    return vint_dev, vpost_dev


def transient_current(clean, rippled, gain):
    """Input current that the ripple adds to the last frame of two runs, with no zero frame subtracted."""
    if len(clean) != len(rippled) or not clean:
        raise ValueError(f"{len(clean)} frames without the ripple against {len(rippled)} with it")
    currents = [cds.current(frame, gain) for frame in (clean[-1], rippled[-1])]
    return currents[1] - currents[0], currents[0]


def main_transient(folder, gain, vdd):
    """Print the ripple's share of the last frame from the transient pair."""
    records = []
    for name in ("supply_clean.txt", "supply_ripple.txt"):
        data = wrdata.read(folder / name, columns=len(frames.SIGNALS))
        records.append(frames.frame_records(data, vdd))
    added, reading = transient_current(records[0], records[1], gain)
    print(f"note: the last frame reads {reading * 1e12:.3f} pA without the ripple; the figure is what the ripple adds")
    print(f"ripple_transient_pa = {added * 1e12:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-n", "--gain", type=int, default=10, choices=(1, 10))
    parser.add_argument("--cf", type=float, default=cds.C_F, help="nominal C_F of the range in F")
    parser.add_argument("--transient", action="store_true",
                        help="read the transient pair of supply_ripple.sp instead of the .ac transfers")
    args = parser.parse_args(argv)
    if not args.cf > 0:
        parser.error(f"C_F must be positive, not {args.cf:g} F")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if args.transient:
        try:
            main_transient(folder, args.gain, float(os.environ["SIGNOFF_VDD"]))
        except KeyError:
            print("error: SIGNOFF_VDD is not set", file=sys.stderr)
            return 1
        except (OSError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    print(f"reading the supply transfers in {folder}", flush=True)
    try:
        vint_dev, vpost_dev = read_op(folder / "supply_op.txt")
        print(f"integration phase: vint - vcmd = {vint_dev * 1e3:.2f} mV, vpost - vref = {vpost_dev * 1e3:.2f} mV")
        gain_frequency, (transimpedance,) = wrdata.read_complex(folder / "supply_gain.txt", vectors=1)
        if len(gain_frequency) != 1:
            raise ValueError("supply_gain.txt: expected one frequency")
        gain = cds_gain(transimpedance[0], float(gain_frequency[0]))
        frequency, (tracked, held) = wrdata.read_complex(folder / "supply_ac.txt", vectors=2)
        current = ripple_current(frequency, tracked, held, gain)
        peak, peak_frequency = worst(frequency, current)
        at_1k = at(frequency, current, 1e3)
        at_peak_weight = at(frequency, current, 1 / (2 * cds.DT))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    nominal = args.gain * cds.DT / args.cf
    print(f"note: referred through the measured CDS gain, {gain * 1e-12 * 1e3:.3f} mV/pA "
          f"({gain / nominal * 100:.1f}% of the nominal n dt / C_F)")
    print(f"note: the ripple is {RIPPLE * 1e3:.0f} mV peak on vdd, and ripple_pa is the worst peak input current over "
          f"{frequency[0]:g} Hz to {frequency[-1]:g} Hz, with the CDS weight taken at 2 above 1/(2 dt)")
    print(f"gain_mv_per_pa = {gain * 1e-12 * 1e3:.4f}")
    print(f"ripple_1k_pa = {at_1k * 1e12:.4f}")
    print(f"ripple_6k25_pa = {at_peak_weight * 1e12:.4f}")
    print(f"ripple_freq_khz = {peak_frequency * 1e-3:.3f}")
    print(f"ripple_pa = {peak * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

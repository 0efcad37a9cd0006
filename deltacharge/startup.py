"""Bias start-up time after a supply ramp."""

import argparse
import sys

import numpy as np

from deltacharge import points, wrdata

# Bias outputs in the deck's column order, with the least current of the conducting state
OUTPUTS = ("fc", "pa", "si", "sf")
FLOORS = {"fc": 2e-6, "pa": 1e-6, "si": 1e-6, "sf": 1e-6}
BAND = 0.05


def check_references(references, floors=FLOORS):
    """Refuse reference currents taken from the generator's zero-current state.

    A beta multiplier also rests near zero current, and a ramp judged against
    that state would pass a generator that never started.
    """
    low = [f"{name} {references[name] * 1e6:.3f} uA" for name in floors if abs(references[name]) < floors[name]]
    if low:
        raise ValueError(".op did not reach the conducting state: " + ", ".join(low))


def settle_time(time, current, reference, band=BAND):
    """Return the last time the current leaves the band around its reference, and whether it ends inside.

    A current that ends outside the band is given the whole window, which is a
    lower bound of its settling time.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise ValueError("time and current must be vectors of equal length")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    if reference == 0:
        raise ValueError("reference current is zero")
    error = np.abs(current / reference - 1)
    if error[-1] > band:
        return float(time[-1]), False

    # Interpolate the last crossing of the band's edge
    outside = error > band
    changes = np.nonzero(outside[:-1] != outside[1:])[0]
    if not len(changes):
        raise ValueError("current starts inside the band, so the supply did not ramp from zero")
    k = changes[-1]
    share = (band - error[k]) / (error[k + 1] - error[k])
    return float(time[k] + share * (time[k + 1] - time[k])), True


def worst_settle(data, references, band=BAND):
    """Latest settling time over the outputs of a waveform array (time first, then OUTPUTS)."""
    worst = None
    for index, name in enumerate(OUTPUTS):
        moment, inside = settle_time(data[:, 0], data[:, 1 + index], references[name], band)
        if inside:
            print(f"{name}: leaves the {band:.0%} band last at {moment * 1e6:.4f} us", flush=True)
        else:
            print(f"{name}: ends outside the {band:.0%} band, given the whole {moment * 1e6:.1f} us", flush=True)
        worst = moment if worst is None else max(worst, moment)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--op", default="startup_op.txt", help="reference currents at .op")
    parser.add_argument("--waves", default="startup.txt", help="currents on the supply ramp")
    args = parser.parse_args(argv)
    folder = points.run_folder()
    print(f"reading {folder / args.op} and {folder / args.waves}", flush=True)
    try:
        references = points.read_point(folder / args.op, OUTPUTS)
        print("reference currents: " + ", ".join(f"{name} {references[name] * 1e6:.3f} uA" for name in OUTPUTS),
              flush=True)
        check_references(references)
        data = wrdata.read(folder / args.waves, columns=len(OUTPUTS))
        settle = worst_settle(data, references)
    except (OSError, ValueError) as error:
        print(f"error: startup: {error}, no figure", file=sys.stderr)
        return 1
    print(f"settle_us = {settle * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

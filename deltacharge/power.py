"""Channel power averaged over one frame."""

import argparse
import sys

import numpy as np

from deltacharge import points, wrdata
from deltacharge.frames import crossings

# Vectors in the deck's order; the supply current is the source's, negative when it delivers
SIGNALS = ("vdd", "supply_current", "rst_int")
FRAME = 100e-6


def frame_start(time, rst_int, supply):
    """Time at which the integrator's reset first falls through half the supply."""
    falls = crossings(time, rst_int, supply / 2, rising=False)
    if not len(falls):
        raise ValueError("rst_int never falls, so no frame starts")
    return float(falls[0])


def window_average(time, value, start, end):
    """Average of a sampled signal from start to end by the trapezoid rule, ends interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise ValueError(f"window {start * 1e6:.3f} to {end * 1e6:.3f} us lies outside the run "
                         f"({time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us)")
    inside = (time > start) & (time < end)
    grid = np.concatenate([[start], time[inside], [end]])
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (end - start))


def frame_power(data, frame=FRAME):
    """Average supply power in W over the first whole frame after release."""
    time = data[:, 0]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    supply, current, rst_int = (data[:, 1 + k] for k in range(len(SIGNALS)))
    start = frame_start(time, rst_int, float(np.median(supply)))
    print(f"frame from {start * 1e6:.4f} to {(start + frame) * 1e6:.4f} us", flush=True)
    power = -window_average(time, supply * current, start, start + frame)
    if power <= 0:
        raise ValueError(f"the supply takes in {-power * 1e6:.3g} uW: current of the wrong sign")
    return power


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", default="power.txt", help="wrdata file of the supply and rst_int")
    args = parser.parse_args(argv)
    path = points.run_folder() / args.waves
    print(f"reading {path}", flush=True)
    try:
        power = frame_power(wrdata.read(path, columns=len(SIGNALS)))
    except (OSError, ValueError) as error:
        print(f"error: power: {error}, no figure", file=sys.stderr)
        return 1
    print(f"power_uw = {power * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Reading of the first frame after power-up against the settled channel."""

import argparse
import os
import sys

from deltacharge import cds, frames, points, wrdata

EXPECTED = 100e-12


def single_frame(data, vdd, name):
    """Return the one frame that valid marks in a waveform array."""
    records = frames.frame_records(data, vdd)
    if len(records) != 1:
        raise ValueError(f"{name}: {len(records)} frames marked valid, expected exactly one")
    return records[0]


def check_settled(reading, expected=EXPECTED, plausible=frames.PLAUSIBLE):
    """Refuse a settled reading too far from its current to serve as the reference."""
    if expected == 0:
        raise ValueError("the frame's current must not be zero")
    if abs(reading - expected) > plausible * abs(expected):
        raise ValueError(f"settled frame reads {reading * 1e12:.3f} pA for {expected * 1e12:.1f} pA, "
                         "so it cannot serve as the reference")


def error_pct(first, settled):
    """Signed change of the first reading against the settled one, in percent."""
    if settled == 0:
        raise ValueError("settled reading is zero")
    return (first - settled) / settled * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--first", default="powerup_first.txt", help="waves of the run from 0 V supply")
    parser.add_argument("--settled", default="powerup_settled.txt", help="waves of the run from the operating point")
    parser.add_argument("--expect", type=float, default=EXPECTED, help="cell current of the frame in A")
    parser.add_argument("--vdd", type=float, help="supply in V, else $SIGNOFF_VDD")
    args = parser.parse_args(argv)
    folder = points.run_folder()
    vdd = args.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            print("error: SIGNOFF_VDD is not set to a number, so valid has no threshold", file=sys.stderr)
            return 1
    try:
        readings = {}
        for name, waves in (("first", args.first), ("settled", args.settled)):
            print(f"reading {folder / waves}", flush=True)
            data = wrdata.read(folder / waves, columns=len(frames.SIGNALS))
            frame = single_frame(data, vdd, name)
            readings[name] = cds.current(frame, 1)
            print(f"{name} frame: V_i held at {frame.t_i * 1e6:.2f} us, {readings[name] * 1e12:.4f} pA", flush=True)
        check_settled(readings["settled"], args.expect)
        error = error_pct(readings["first"], readings["settled"])
    except (OSError, ValueError) as error_text:
        print(f"error: {error_text}", file=sys.stderr)
        return 1
    print(f"first_pa = {readings['first'] * 1e12:.4f}")
    print(f"settled_pa = {readings['settled'] * 1e12:.4f}")
    print(f"error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Recovered currents of a whole-channel transient."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from deltacharge import cds, wrdata

# wrdata column order written by the frames and linearity benches
SIGNALS = ("vi", "vf", "valid", "trk_i", "trk_f")
FULL_SCALE = 500e-12
RANGE_C_F = cds.RANGE_C_F
MIN_WINDOW = 2e-6
# An in-range frame read this far from its current is out of order or read at the wrong gain.
# The bound is twice C_F's tolerance of about 15%, so the untrimmed channel passes at every corner.
PLAUSIBLE = 0.3
# valid and the V_f hold leave on the same clock edge
SAME_EDGE = 1e-6


def crossings(time, signal, level, rising):
    """Return the interpolated times at which signal crosses level in one direction."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def valid_windows(time, valid, level):
    """Return (start, end) of every interval with valid high, the last one open at the end."""
    ups = list(crossings(time, valid, level, rising=True))
    downs = list(crossings(time, valid, level, rising=False))
    if valid[0] > level:
        raise ValueError("valid is high at the start of the run, before any frame was held")
    windows = []
    for start in ups:
        later = [end for end in downs if end > start]
        end = later[0] if later else time[-1]
        if end - start >= MIN_WINDOW:
            windows.append((start, end))
    return windows


def frame_records(data, vdd):
    """Build one CDS frame from each valid window of a waveform array."""
    time = data[:, 0]
    vi, vf, valid, trk_i, trk_f = (data[:, 1 + k] for k in range(len(SIGNALS)))
    level = vdd / 2
    holds_i = crossings(time, trk_i, level, rising=False)
    holds_f = crossings(time, trk_f, level, rising=False)
    frames = []
    for start, end in valid_windows(time, valid, level):
        before_i = holds_i[holds_i < start + SAME_EDGE]
        before_f = holds_f[holds_f < start + SAME_EDGE]
        if not len(before_i) or not len(before_f):
            raise ValueError(f"valid rose at {start:g} s with no V_i or V_f hold before it")
        middle = (time > start + 0.25 * (end - start)) & (time < end - 0.25 * (end - start))
        if not middle.any():
            raise ValueError(f"no samples inside the valid window at {start:g} s")
        frames.append(cds.Frame(before_i[-1], float(vi[middle].mean()), before_f[-1], float(vf[middle].mean())))
    return frames


def frame_error(measured, expected):
    """Worst relative error of each current against the first (zero) frame, in percent."""
    if len(measured) != len(expected):
        raise ValueError(f"{len(measured)} frames recovered, {len(expected)} expected")
    if expected[0] != 0:
        raise ValueError("the first frame must carry zero current")
    errors = []
    for got, want in zip(measured[1:], expected[1:]):
        if want == 0:
            raise ValueError("only the first frame may carry zero current")
        errors.append(abs((got - measured[0]) - want) / abs(want) * 100)
    return max(errors)


def zero_frame(measured, expected):
    """Reading of the first frame, which carries no cell current, before any subtraction."""
    if len(measured) != len(expected) or not measured:
        raise ValueError(f"{len(measured)} frames recovered, {len(expected)} expected")
    if expected[0] != 0:
        raise ValueError("the first frame must carry zero current")
    return measured[0]


def nonlinearity(measured, expected, full_scale=FULL_SCALE):
    """Largest deviation from the least-squares line, as a percentage of full scale."""
    if len(measured) != len(expected):
        raise ValueError(f"{len(measured)} frames recovered, {len(expected)} expected")
    if len(expected) < 3:
        raise ValueError("a line through fewer than three points has no deviation")
    slope, intercept = np.polyfit(expected, measured, 1)
    if slope <= 0:
        raise ValueError(f"recovered current falls as the input rises (slope {slope:g})")
    residual = np.asarray(measured) - (slope * np.asarray(expected) + intercept)
    return float(np.max(np.abs(residual)) / slope / full_scale * 100)


def check_frames(measured, expected, gains, full_scale=FULL_SCALE):
    """Refuse a frame before the last that reads far from its current, after the zero frame.

    The zero frame's offset is a voltage after the post-amplifier, so it is rescaled to
    each frame's gain before it is subtracted.
    """
    for index in range(1, len(expected) - 1):
        want = expected[index]
        if want == 0 or abs(want) > full_scale / gains[index]:
            continue
        got = measured[index] - measured[0] * gains[0] / gains[index]
        if abs(got - want) > PLAUSIBLE * abs(want):
            raise ValueError(f"frame {index} reads {got * 1e12:.3f} pA at n = {gains[index]} for "
                             f"{want * 1e12:.1f} pA: frames out of order or read at the wrong gain")


def recovery(measured, expected, gains):
    """Change of the last frame against the first frame of the same current and gain, in percent.

    Both are taken after the zero (first) frame is subtracted, so C_F's tolerance cancels.
    """
    if not len(measured) == len(expected) == len(gains):
        raise ValueError(f"{len(measured)} frames recovered, {len(expected)} currents and {len(gains)} gains given")
    if len(expected) < 3:
        raise ValueError("recovery needs a zero frame, a reference frame and a last frame")
    if expected[0] != 0:
        raise ValueError("the first frame must carry zero current")
    last = len(expected) - 1
    if gains[0] != gains[last]:
        raise ValueError("the zero frame and the last frame must share a gain")
    matches = [index for index in range(1, last) if expected[index] == expected[last] and gains[index] == gains[last]]
    if not matches:
        raise ValueError("no earlier frame carries the last frame's current at its gain")
    check_frames(measured, expected, gains)
    reference = matches[0]
    undisturbed = measured[reference] - measured[0]
    if undisturbed == 0:
        raise ValueError(f"frame {reference} reads no current above the zero frame")
    return abs((measured[last] - measured[0]) - undisturbed) / abs(undisturbed) * 100


def current_list(text):
    """Parse a comma-separated list of currents."""
    try:
        values = [float(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of currents: {text!r}") from None
    return values


def level_list(text, allowed, name):
    """Parse a comma-separated list of integer settings, each one of allowed."""
    try:
        values = [int(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of {name}: {text!r}") from None
    if any(value not in allowed for value in values):
        choices = " or ".join(str(value) for value in allowed)
        raise argparse.ArgumentTypeError(f"{name} must be {choices}: {text!r}")
    return values


def gain_list(text):
    """Parse a comma-separated list of post-amplifier gains."""
    return level_list(text, (1, 10), "gains")


def range_list(text):
    """Parse a comma-separated list of range1p levels."""
    return level_list(text, tuple(RANGE_C_F), "ranges")


def select(ranges, wanted, *lists):
    """Return each list cut to the frames taken in range wanted."""
    index = [k for k, value in enumerate(ranges) if value == wanted]
    if not index:
        raise ValueError(f"no frame is taken with range1p = {wanted}")
    return [[values[k] for k in index] for values in lists]


def write_record(frames, path):
    """Write frames in the CDS reader's record format."""
    with open(path, "w") as handle:
        handle.write(",".join(cds.FIELDS) + "\n")
        for frame in frames:
            handle.write(f"{frame.t_i:.9e},{frame.v_i:.9e},{frame.t_f:.9e},{frame.v_f:.9e}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", nargs="+", choices=("error", "inl", "recovery", "zero"), metavar="figure",
                        help="error, inl, recovery or zero (the first frame's own reading), one or more")
    parser.add_argument("--expect", type=current_list, required=True,
                        help="input current of each frame in A, comma-separated")
    parser.add_argument("--waves", default="frames.txt", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("-n", "--gain", type=int, default=1, choices=(1, 10))
    parser.add_argument("--gains", type=gain_list, help="gain of each frame, comma-separated, in place of -n")
    parser.add_argument("--full-scale", type=float, default=FULL_SCALE, help="full scale of inl_pct in A")
    parser.add_argument("--ranges", type=range_list,
                        help="range1p of each frame, comma-separated; error and inl then take the frames of "
                             "--judged-range, and recovery the frames of the last frame's range")
    parser.add_argument("--judged-range", type=int, choices=tuple(RANGE_C_F), default=1)
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"reading {folder / args.waves}", flush=True)
    try:
        data = wrdata.read(folder / args.waves, columns=len(SIGNALS))
        frames = frame_records(data, vdd)
        write_record(frames, folder / "frames.csv")
        records = cds.read_record(folder / "frames.csv")
        gains = args.gains if args.gains else [args.gain] * len(records)
        if len(gains) != len(records):
            raise ValueError(f"{len(records)} frames recovered, {len(gains)} gains given")
        ranges = args.ranges if args.ranges else [0] * len(records)
        if len(ranges) != len(records):
            raise ValueError(f"{len(records)} frames recovered, {len(ranges)} ranges given")
        currents = [cds.current(frame, gain, c_f=RANGE_C_F[level])
                    for frame, gain, level in zip(records, gains, ranges)]
        for index, (value, want, gain, level) in enumerate(zip(currents, args.expect, gains, ranges)):
            print(f"frame {index}: {value * 1e12:.3f} pA at n = {gain}, C_F = {RANGE_C_F[level] * 1e15:.0f} fF, "
                  f"for {want * 1e12:.1f} pA", flush=True)
        if len(args.expect) != len(currents):
            raise ValueError(f"{len(currents)} frames recovered, {len(args.expect)} expected")

        # Judge the frames of one range where the run changes range
        judged = [currents, args.expect, gains]
        last = judged
        if args.ranges:
            judged = select(ranges, args.judged_range, *judged)
            last = select(ranges, ranges[-1], *last)

        # Work out every figure before printing any, so that a refusal prints none
        results = []
        for figure in dict.fromkeys(args.figures):
            if figure == "error":
                results.append(("error_pct", frame_error(judged[0], judged[1])))
            elif figure == "zero":
                results.append(("zero_frame_pa", zero_frame(judged[0], judged[1]) * 1e12))
            elif figure == "inl":
                results.append(("inl_pct", nonlinearity(judged[0], judged[1], args.full_scale)))
            else:
                results.append(("recovery_pct", recovery(*last)))
        for name, value in results:
            print(f"{name} = {value:.4f}")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Correlated double sampling reader."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass

C_F = 200e-15
# C_F of each range, selected by range1p
RANGE_C_F = {0: C_F, 1: 1e-12}
DT = 80e-6
FIELDS = ("t_i", "v_i", "t_f", "v_f")


class RecordError(ValueError):
    """A frame record that cannot be read as a CDS sample pair."""


@dataclass(frozen=True)
class Frame:
    t_i: float
    v_i: float
    t_f: float
    v_f: float


def current(frame, n, c_f=C_F, dt=DT, tolerance=1e-3):
    """Return I = (C_F/n)(V_f - V_i)/dt for one frame, refusing bad timing."""
    if n not in (1, 10):
        raise RecordError(f"post-gain n must be 1 or 10, not {n}")
    spacing = frame.t_f - frame.t_i
    if spacing <= 0:
        raise RecordError(f"V_f taken at {frame.t_f:g} s, before V_i at {frame.t_i:g} s: samples swapped")
    if abs(spacing - dt) > tolerance * dt:
        raise RecordError(f"samples {spacing:g} s apart, not dt = {dt:g} s")
    return (c_f / n) * (frame.v_f - frame.v_i) / dt


def parse_rows(lines, source="record"):
    """Parse CSV lines with a t_i,v_i,t_f,v_f header into frames."""
    reader = csv.reader(lines)
    try:
        header = next(reader)
    except StopIteration:
        raise RecordError(f"{source}: empty record") from None
    if tuple(name.strip() for name in header) != FIELDS:
        raise RecordError(f"{source}: header {header!r}, expected {','.join(FIELDS)}")
    frames = []
    for number, row in enumerate(reader, start=2):
        if not row or all(not field.strip() for field in row):
            continue
        if len(row) != len(FIELDS):
            raise RecordError(f"{source} line {number}: {len(row)} fields, expected {len(FIELDS)} (truncated record?)")
        values = []
        for name, field in zip(FIELDS, row):
            text = field.strip()
            if not text:
                raise RecordError(f"{source} line {number}: field {name} is missing")
            try:
                value = float(text)
            except ValueError:
                raise RecordError(f"{source} line {number}: field {name} is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise RecordError(f"{source} line {number}: field {name} is not finite: {text!r}")
            values.append(value)
        frames.append(Frame(*values))
    if not frames:
        raise RecordError(f"{source}: no frames")
    return frames


def read_record(path):
    """Read a frame record file, refusing one cut off mid-line."""
    with open(path, newline="") as handle:
        text = handle.read()
    if text and not text.endswith("\n"):
        raise RecordError(f"{path}: last line has no end (truncated record)")
    return parse_rows(text.splitlines(), source=str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Recover input currents from a CDS frame record.")
    parser.add_argument("record")
    parser.add_argument("-n", "--gain", type=int, default=1, choices=(1, 10))
    args = parser.parse_args(argv)
    try:
        frames = read_record(args.record)
        for index, frame in enumerate(frames):
            print(f"frame {index}: {current(frame, args.gain) * 1e12:.3f} pA")
    except (OSError, RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

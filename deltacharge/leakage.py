"""Integration-node leakage from operating points at two vint levels and two gmin values."""

import argparse
import sys

from deltacharge import points

# Vectors of each row, in the deck's order; current is the current into in
NAMES = ("gmin", "vdd", "vcmd", "vint", "current", "series_n", "hold_n", "mid")
LEVEL = 0.2
LEVEL_TOLERANCE = 1e-3
MID_TOLERANCE = 1e-3
AGREEMENT = 0.05e-12


def check_switch(row):
    """Refuse a point at which the reset switch is not open with its midpoint held at vcmd."""
    problems = []
    if row["series_n"] > 0.1 * row["vdd"]:
        problems.append(f"series gate at {row['series_n']:.3f} V")
    if row["hold_n"] < 0.9 * row["vdd"]:
        problems.append(f"hold gate at {row['hold_n']:.3f} V")
    if abs(row["mid"] - row["vcmd"]) > MID_TOLERANCE:
        problems.append(f"midpoint {(row['mid'] - row['vcmd']) * 1e3:.2f} mV from vcmd")
    if problems:
        raise ValueError("reset switch not in the integration state: " + ", ".join(problems))


def level_of(row, level=LEVEL):
    """Return +1 or -1 for vint above or below vcmd, refusing any other level."""
    offset = row["vint"] - row["vcmd"]
    if abs(abs(offset) - level) > LEVEL_TOLERANCE:
        raise ValueError(f"vint {offset:+.4f} V from vcmd, expected plus or minus {level:g} V")
    return 1 if offset > 0 else -1


def group(rows, level=LEVEL):
    """Return {gmin: {+1: current, -1: current}} for exactly two gmin values and both levels."""
    groups = {}
    for row in rows:
        check_switch(row)
        side = level_of(row, level)
        currents = groups.setdefault(row["gmin"], {})
        if side in currents:
            raise ValueError(f"two points at gmin {row['gmin']:g} with vint on the same side of vcmd")
        currents[side] = row["current"]
    if len(groups) != 2:
        raise ValueError(f"{len(groups)} gmin values, expected two")
    for conductance, currents in groups.items():
        if len(currents) != 2:
            raise ValueError(f"gmin {conductance:g} has only one vint level")
    return groups


def leakage(groups, agreement=AGREEMENT):
    """Return (figure, gmin difference) in A.

    The figure is the larger current at the higher gmin plus the largest change
    at either level when gmin is lowered, and the two runs must agree.
    """
    high, low = sorted(groups, reverse=True)
    worst = max(abs(groups[high][side]) for side in (1, -1))
    difference = max(abs(groups[high][side] - groups[low][side]) for side in (1, -1))
    if difference > agreement:
        raise ValueError(f"runs at gmin {high:g} and {low:g} differ by {difference * 1e12:.4f} pA, "
                         f"more than {agreement * 1e12:.2f} pA")
    return worst + difference, difference


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", default="leakage.txt", help="wrdata file of the operating points")
    args = parser.parse_args(argv)
    path = points.run_folder() / args.points
    print(f"reading {path}", flush=True)
    try:
        rows = points.read_points(path, NAMES, count=4)
        for row in rows:
            print(f"gmin {row['gmin']:g}, vint {row['vint'] - row['vcmd']:+.3f} V from vcmd: "
                  f"{row['current'] * 1e12:.6g} pA into in", flush=True)
        total, difference = leakage(group(rows))
    except (OSError, ValueError) as error:
        print(f"error: leakage: {error}, no figure", file=sys.stderr)
        return 1
    print(f"leak_gmin_pa = {difference * 1e12:.6g}")
    print(f"leak_pa = {total * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

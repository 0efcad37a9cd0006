"""Integration-node leakage from operating points at two vint levels, three in levels and two gmin values."""

import argparse
import sys

from deltacharge import points

# Vectors of each row, in the deck's order; current and the junction currents flow into in
NAMES = ("gmin", "vdd", "vcmd", "vin", "vint", "current", "series_n", "hold_n", "mid", "junction_n", "junction_p")
LEVEL = 0.2
LEVEL_TOLERANCE = 1e-3
CLAMP = 4e-3
CLAMP_TOLERANCE = 0.1e-3
MID_TOLERANCE = 1e-3
AGREEMENT = 0.05e-12
POINTS = 12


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


def clamp_of(row, clamp=CLAMP):
    """Return +1, 0 or -1 for in above, at or below vcmd, refusing any other offset."""
    offset = row["vin"] - row["vcmd"]
    for side in (1, 0, -1):
        if abs(offset - side * clamp) <= CLAMP_TOLERANCE:
            return side
    raise ValueError(f"in {offset * 1e3:+.3f} mV from vcmd, expected 0 or plus or minus {clamp * 1e3:g} mV")


def group(rows, level=LEVEL, clamp=CLAMP):
    """Return {gmin: {(vint side, in side): row}} for exactly two gmin values and all six points."""
    groups = {}
    for row in rows:
        check_switch(row)
        key = (level_of(row, level), clamp_of(row, clamp))
        points_at = groups.setdefault(row["gmin"], {})
        if key in points_at:
            raise ValueError(f"two points at gmin {row['gmin']:g} with vint side {key[0]:+d} and in side {key[1]:+d}")
        points_at[key] = row
    if len(groups) != 2:
        raise ValueError(f"{len(groups)} gmin values, expected two")
    for conductance, points_at in groups.items():
        if len(points_at) != 6:
            raise ValueError(f"gmin {conductance:g} has {len(points_at)} of the six points")
    return groups


def spread(row):
    """Return the net current with either polarity's junction current doubled, whichever is larger in size."""
    return max((row["current"] + row["junction_n"], row["current"] + row["junction_p"]), key=abs)


def leakage(groups, agreement=AGREEMENT):
    """Return a dict of the figures in A.

    leak is the largest current at the higher gmin plus the largest change at
    any point when gmin is lowered, and the two runs must agree. spread is
    the same with either polarity's junction current doubled. junction_n and
    junction_p are taken at the point of leak.
    """
    high, low = sorted(groups, reverse=True)
    difference = max(abs(groups[high][key]["current"] - groups[low][key]["current"]) for key in groups[high])
    if difference > agreement:
        raise ValueError(f"runs at gmin {high:g} and {low:g} differ by {difference * 1e12:.4f} pA, "
                         f"more than {agreement * 1e12:.2f} pA")
    worst = max(groups[high].values(), key=lambda row: abs(row["current"]))
    widest = max(abs(spread(row)) for row in groups[high].values())
    return {
        "leak": abs(worst["current"]) + difference,
        "gmin": difference,
        "junction_n": worst["junction_n"],
        "junction_p": worst["junction_p"],
        "spread": widest + difference,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", default="leakage.txt", help="wrdata file of the operating points")
    args = parser.parse_args(argv)
    path = points.run_folder() / args.points
    print(f"reading {path}", flush=True)
    try:
        rows = points.read_points(path, NAMES, count=POINTS)
        for row in rows:
            print(f"gmin {row['gmin']:g}, vint {row['vint'] - row['vcmd']:+.3f} V and in "
                  f"{(row['vin'] - row['vcmd']) * 1e3:+.1f} mV from vcmd: {row['current'] * 1e12:.6g} pA into in, "
                  f"n+ {row['junction_n'] * 1e12:.6g} pA, p+ {row['junction_p'] * 1e12:.6g} pA", flush=True)
        figures = leakage(group(rows))
    except (OSError, ValueError) as error:
        print(f"error: leakage: {error}, no figure", file=sys.stderr)
        return 1
    print(f"leak_gmin_pa = {figures['gmin'] * 1e12:.6g}")
    print(f"leak_pa = {figures['leak'] * 1e12:.6g}")
    print(f"leak_n_pa = {figures['junction_n'] * 1e12:.6g}")
    print(f"leak_p_pa = {figures['junction_p'] * 1e12:.6g}")
    print(f"spread_pa = {figures['spread'] * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Leakage of the open post-amplifier and sample gates into the nodes they protect"""

import argparse
import sys

from deltacharge import noise, points

# Vectors of each row, in the deck's order; the currents flow into the protected nodes
NAMES = ("gmin", "vdd", "en", "sum", "vpost", "hold", "far", "current_reset", "current_sample",
         "junction_n_reset", "junction_p_reset", "junction_n_sample", "junction_p_sample")
SWING = 0.26
SWING_TOLERANCE = 1e-3
AGREEMENT = 0.05e-12
POINTS = 4

# Referral to the input current: C_F / (n C) for a charge on C over the frame time
FEEDBACK = 200e-15
HOLD = noise.C_HOLD
POST_FEEDBACK = {1: 1e-12, 10: 100e-15}
GATES = {
    "reset": ("sum", "vpost"),
    "sample": ("hold", "far"),
}


def side_of(row, gate):
    """Return +1 or -1 for the far terminal above or below the protected node, refusing any other level."""
    protected, far = GATES[gate]
    offset = row[far] - row[protected]
    if abs(abs(offset) - SWING) > SWING_TOLERANCE:
        raise ValueError(f"{gate} gate's far terminal {offset:+.4f} V from its node, expected plus or minus {SWING:g} V")
    return 1 if offset > 0 else -1


def group(rows):
    """Return {gmin: {side: row}} for exactly two gmin values and both sides, with the gates open."""
    groups = {}
    for row in rows:
        if row["en"] > 0.1 * row["vdd"]:
            raise ValueError(f"gate enable at {row['en']:.3f} V, the gates are not open")
        side = side_of(row, "reset")
        if side_of(row, "sample") != side:
            raise ValueError("the two gates' far terminals are on opposite sides")
        at = groups.setdefault(row["gmin"], {})
        if side in at:
            raise ValueError(f"two points at gmin {row['gmin']:g} on side {side:+d}")
        at[side] = row
    if len(groups) != 2 or any(len(at) != 2 for at in groups.values()):
        raise ValueError(f"expected both sides at two gmin values, found {sorted(groups)}")
    return groups


def figures(groups, gate, agreement=AGREEMENT):
    """Return (leak, spread, gmin difference) in A for one gate, as the leakage bench defines them."""
    high, low = sorted(groups, reverse=True)
    current = f"current_{gate}"
    difference = max(abs(groups[high][side][current] - groups[low][side][current]) for side in (1, -1))
    if difference > agreement:
        raise ValueError(f"{gate} gate: runs at gmin {high:g} and {low:g} differ by {difference * 1e12:.4f} pA")
    rows = groups[high].values()
    leak = max(abs(row[current]) for row in rows)
    spread = max(max(abs(row[current] + row[f"junction_n_{gate}"]), abs(row[current] + row[f"junction_p_{gate}"]))
                 for row in rows)
    return leak + difference, spread + difference, difference


def referred(current, gate, gain):
    """Refer a current into the protected node to the cell current at the given gain."""
    capacitance = POST_FEEDBACK[gain] if gate == "reset" else HOLD
    return current * FEEDBACK / (gain * capacitance)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", default="gate_leakage.txt", help="wrdata file of the operating points")
    args = parser.parse_args(argv)
    path = points.run_folder() / args.points
    print(f"reading {path}", flush=True)
    try:
        rows = points.read_points(path, NAMES, count=POINTS)
        for row in rows:
            print(f"gmin {row['gmin']:g}, far {row['vpost'] - row['sum']:+.2f} V: "
                  f"{row['current_reset'] * 1e12:.6g} pA into sum, {row['current_sample'] * 1e12:.6g} pA into hold",
                  flush=True)
        groups = group(rows)
        results = {gate: figures(groups, gate) for gate in GATES}
    except (OSError, ValueError) as error:
        print(f"error: gate_leakage: {error}, no figure", file=sys.stderr)
        return 1
    for gate, (leak, spread, _) in results.items():
        print(f"{gate}_leak_pa = {leak * 1e12:.6g}")
        print(f"{gate}_spread_pa = {spread * 1e12:.6g}")
        for gain in (1, 10):
            print(f"{gate}_spread_n{gain}_in_pa = {referred(spread, gate, gain) * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

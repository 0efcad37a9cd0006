"""Clamp offset of the integrator core and offset between the two held samples."""

import argparse
import sys

from deltacharge import cds, points

CLAMP_NAMES = ("vdd", "series_n", "hold_n", "in", "vcmd")
SAMPLE_NAMES = ("vref", "vpost", "hold_i", "hold_f", "vi", "vf")
VREF = 0.5
VREF_TOLERANCE = 0.05
VPOST_TOLERANCE = 0.02
TRACK_TOLERANCE = 1e-3


def check_reset(point):
    """Refuse a point at which the reset switch is not closed with its hold gate open."""
    if point["series_n"] < 0.9 * point["vdd"] or point["hold_n"] > 0.1 * point["vdd"]:
        raise ValueError(f"reset switch not in the reset state: series gate {point['series_n']:.3f} V, "
                         f"hold gate {point['hold_n']:.3f} V")


def clamp_offset(point):
    """Return v(in) - v(vcmd) in V."""
    check_reset(point)
    return point["in"] - point["vcmd"]


def check_tracking(point):
    """Refuse a point with vpost away from vref or a stage that is not tracking vpost."""
    if abs(point["vref"] - VREF) > VREF_TOLERANCE or abs(point["vpost"] - point["vref"]) > VPOST_TOLERANCE:
        raise ValueError(f"post-amplifier output away from vref: vref {point['vref']:.4f} V, "
                         f"vpost - vref {(point['vpost'] - point['vref']) * 1e3:.2f} mV")
    for stage in ("i", "f"):
        lag = point[f"hold_{stage}"] - point["vpost"]
        if abs(lag) > TRACK_TOLERANCE:
            raise ValueError(f"stage {stage} is not tracking vpost: its hold node is {lag * 1e3:.2f} mV away")


def sample_offset(point, gain):
    """Return (v(vf) - v(vi) in V, the input current that CDS reads from it at gain n in A)."""
    check_tracking(point)
    frame = cds.Frame(t_i=0.0, v_i=point["vi"], t_f=cds.DT, v_f=point["vf"])
    return point["vf"] - point["vi"], cds.current(frame, gain)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=("clamp", "sample"))
    parser.add_argument("--point", help="wrdata file of the operating point (default: offset.txt or sample_offset.txt)")
    args = parser.parse_args(argv)
    default = "offset.txt" if args.figure == "clamp" else "sample_offset.txt"
    path = points.run_folder() / (args.point or default)
    print(f"reading {path}", flush=True)
    try:
        if args.figure == "clamp":
            point = points.read_point(path, CLAMP_NAMES)
            print(f"series gate {point['series_n']:.4f} V, hold gate {point['hold_n']:.4f} V", flush=True)
            offset = clamp_offset(point)
            figures = {"offset_mv": offset * 1e3}
        else:
            point = points.read_point(path, SAMPLE_NAMES)
            print(f"vref {point['vref']:.4f} V, vpost - vref {(point['vpost'] - point['vref']) * 1e3:.3f} mV", flush=True)
            offset, current_n1 = sample_offset(point, 1)
            current_n10 = sample_offset(point, 10)[1]
            figures = {"offset_mv": offset * 1e3, "offset_n1_pa": current_n1 * 1e12, "offset_n10_pa": current_n10 * 1e12}
    except (OSError, ValueError) as error:
        print(f"error: {args.figure} offset: {error}, no figure", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Crossing table from the runs of make crossings."""

import argparse
import csv
import datetime
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/headstage.limits.toml")
VALUE_FIELDS = ("row", "where", "value", "unit", "netlist")
NEAR_SHARE = 0.1


@dataclass(frozen=True)
class Limit:
    low: float | None
    high: float | None
    unit: str

    def text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}"
        if self.low is not None:
            return f"at least {self.low:g} {self.unit}"
        return f"at most {self.high:g} {self.unit}"


@dataclass(frozen=True)
class Figure:
    run: str
    row: str
    corner: str
    value: float | None
    unit: str
    netlist: str
    failure: str = ""


def read_limits(path=LIMITS):
    """Return the binding rows of a limits file by name, stretch rows left out."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    limits = {}
    for row in data.get("spec", []):
        if row.get("stretch"):
            continue
        if "min" not in row and "max" not in row:
            raise ValueError(f"{path}: row {row.get('name')!r} has no limit")
        limits[row["name"]] = Limit(row.get("min"), row.get("max"), row.get("unit", ""))
    return limits


def judge(value, limit, near_share=NEAR_SHARE):
    """Return met, near or missed; near lies within near_share of a bound's magnitude."""
    if limit is None:
        return "no limit"
    status = "met"
    for bound, below in ((limit.low, True), (limit.high, False)):
        if bound is None:
            continue
        if (value < bound) if below else (value > bound):
            return "missed"
        if abs(value - bound) < near_share * abs(bound):
            status = "near"
    return status


def read_values(path, run, corner):
    """Read the figures of one run from signoff's values.csv."""
    with open(path, newline="") as handle:
        text = handle.read()
    lines = text.splitlines()
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None or tuple(header) != VALUE_FIELDS:
        raise ValueError(f"{path}: header {header!r}, expected {','.join(VALUE_FIELDS)}")
    figures = []
    seen = set()
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUE_FIELDS):
            raise ValueError(f"{path} line {number}: {len(fields)} fields, expected {len(VALUE_FIELDS)}")
        row, where, value, unit, netlist = fields
        if where != corner:
            raise ValueError(f"{path} line {number}: figure taken at {where!r}, not at {corner!r}")
        if row in seen:
            raise ValueError(f"{path} line {number}: a second value of {row}")
        seen.add(row)
        try:
            number_value = float(value)
        except ValueError:
            raise ValueError(f"{path} line {number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise ValueError(f"{path} line {number}: value {value!r} is not finite")
        figures.append(Figure(run, row, corner, number_value, unit, netlist))
    if not figures:
        raise ValueError(f"{path}: no figures")
    return figures


def collect(folder, runs):
    """Return the figures of every run, a failed run as one figure with its failure."""
    figures = []
    for run in runs:
        bench, _, corner = run.partition("/")
        if not bench or not corner:
            raise ValueError(f"run {run!r} is not BENCH/CORNER")
        status_path = Path(folder) / run / "status"
        if not status_path.exists():
            raise FileNotFoundError(f"{status_path}: run never made")
        status = status_path.read_text().strip()
        values = Path(folder) / run / "run" / "spec" / "values.csv"
        print(f"reading {values}", flush=True)
        if status != "0":
            figures.append(Figure(run, bench, corner, None, "", "", f"signoff sim exit {status}"))
            continue
        if not values.exists():
            figures.append(Figure(run, bench, corner, None, "", "", "no values.csv"))
            continue
        figures.extend(read_values(values, run, corner))
    return figures


def table(figures, limits):
    """Write the figures as a reStructuredText list-table."""
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Corner",
        "     - Figure",
        "     - Limit",
        "     - Status",
    ]
    for figure in figures:
        limit = limits.get(figure.row)
        if figure.value is None:
            value = f"none ({figure.failure})"
            status = "bench failed"
        else:
            value = f"{figure.value:.4g} {figure.unit}, {figure.netlist}"
            status = judge(figure.value, limit)
        lines += [
            f"   * - {figure.row}",
            f"     - {figure.corner}",
            f"     - {value}",
            f"     - {limit.text() if limit else 'none'}",
            f"     - {status}",
        ]
    return "\n".join(lines) + "\n"


def run_date(folder, runs):
    """Date on which the last of the runs finished."""
    latest = max((Path(folder) / run / "status").stat().st_mtime for run in runs)
    return datetime.datetime.fromtimestamp(latest, datetime.timezone.utc).date().isoformat()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of the runs, one BENCH/CORNER folder each")
    parser.add_argument("runs", nargs="+", help="runs as BENCH/CORNER")
    parser.add_argument("-o", "--out", required=True, help="reStructuredText table to write")
    parser.add_argument("--limits", default=str(LIMITS))
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.limits)
        figures = collect(args.folder, args.runs)
        date = run_date(args.folder, args.runs)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write the table even when a bench failed, so that the failure is recorded
    header = (f".. Generated by python3 -m deltacharge.crossings from the runs of make crossings"
              f" that finished on {date}. Do not edit.\n\n")
    Path(args.out).write_text(header + table(figures, limits))
    print(f"wrote {len(figures)} figures to {args.out}", flush=True)
    failed = [figure.run for figure in figures if figure.value is None]
    for run in failed:
        print(f"error: {run} gave no figure", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

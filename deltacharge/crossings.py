"""Crossing table from the runs of make crossings."""

import argparse
import csv
import datetime
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

VALUE_FIELDS = ("row", "where", "value", "unit", "netlist")
TABLE_FIELDS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")


@dataclass(frozen=True)
class Figure:
    run: str
    row: str
    corner: str
    value: float | None
    unit: str
    netlist: str
    limit: str = ""
    status: str = ""
    failure: str = ""


def read_verdicts(path):
    """Return the limit and status of each row of signoff's table.md, in its order."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no rows")
    header = tuple(cell.strip() for cell in lines[0].strip("|").split("|"))
    if header != TABLE_FIELDS:
        raise ValueError(f"{path}: header {header!r}, expected {' | '.join(TABLE_FIELDS)}")
    verdicts = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(TABLE_FIELDS):
            raise ValueError(f"{path} line {number}: {len(cells)} cells, expected {len(TABLE_FIELDS)}")
        verdicts.append((cells[1], cells[-1]))
    return verdicts


def read_values(path, run, corner, verdicts):
    """Read the figures of one run from signoff's values.csv, each with signoff's verdict."""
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
    if len(verdicts) != len(figures):
        raise ValueError(f"{path}: {len(figures)} figures against {len(verdicts)} rows of table.md")
    return [replace(figure, limit=limit, status=status) for figure, (limit, status) in zip(figures, verdicts)]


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
        verdicts = values.with_name("table.md")
        print(f"reading {values}", flush=True)
        if status != "0":
            figures.append(Figure(run, bench, corner, None, "", "", failure=f"signoff sim exit {status}"))
            continue
        if not values.exists() or not verdicts.exists():
            figures.append(Figure(run, bench, corner, None, "", "", failure="no values.csv or table.md"))
            continue
        figures.extend(read_values(values, run, corner, read_verdicts(verdicts)))
    return figures


def table(figures):
    """Write the figures as a reStructuredText list-table, with signoff's limit and status."""
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Corner",
        "     - Figure",
        "     - Limit",
        "     - Status from signoff sim",
    ]
    for figure in figures:
        if figure.value is None:
            value, limit, status = f"none ({figure.failure})", "", "bench failed"
        else:
            value = f"{figure.value:.4g} {figure.unit}"
            limit, status = figure.limit, figure.status
        lines += [
            f"   * - {figure.row}",
            f"     - {figure.corner}",
            f"     - {value}",
            f"     - {limit}",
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
    args = parser.parse_args(argv)
    try:
        figures = collect(args.folder, args.runs)
        date = run_date(args.folder, args.runs)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write the table even when a bench failed, so that the failure is recorded
    header = (f".. Generated by python3 -m deltacharge.crossings from the runs of make crossings"
              f" that finished on {date}. Do not edit.\n\n")
    Path(args.out).write_text(header + table(figures))
    print(f"wrote {len(figures)} figures to {args.out}", flush=True)
    failed = [figure.run for figure in figures if figure.value is None]
    for run in failed:
        print(f"error: {run} gave no figure", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

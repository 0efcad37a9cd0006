"""Tables of results written from the sign-off report."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
NETLISTS = {"layout": "extracted", "schematic": "schematic", "configured": "command bench"}
STATUS = {"pass": "met", "fail": "missed", "open": "open", "n/a": "n/a"}


class ReportError(ValueError):
    """A report, configuration or values file that cannot give a table."""


def read_config(path, seen=None):
    """Return the corners and rows of a configuration, following its includes."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise ReportError(f"{path}: included twice")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    corners, rows = [], []
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        more_corners, more_rows = read_config(Path(name), seen)
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in data.get("corner", [])]
    rows += data.get("spec", [])
    return corners, rows


def read_report(path):
    """Return the verdict and each row's status and worst figure from report.json."""
    try:
        report = json.loads(Path(path).read_text())
        verdict = report["verdict"]
        items = report["checks"]["spec"]["items"]
        figures = report["figures"]
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    except (KeyError, TypeError) as error:
        raise ReportError(f"{path}: no {error} in the report") from None
    status = {item["name"]: item["status"] for item in items}
    return verdict, status, figures


def read_values(path):
    """Return {(row, where): [(value, unit, netlist), ...]} from the run's values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise ReportError(f"{path}: unexpected columns {reader.fieldnames}")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise ReportError(f"{path}: unparsed value {line['value']!r} of {line['row']}") from None
                values.setdefault((line["row"], line["where"]), []).append((value, line["unit"], line["netlist"]))
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None
    return values


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g} {unit}"
    elif "max" in row:
        text = f"at most {row['max']:g} {unit}"
    elif "min" in row:
        text = f"at least {row['min']:g} {unit}"
    else:
        text = "recorded"
    return text.strip() + (" (stretch)" if row.get("stretch") else "")


def number(value):
    return f"{value:.4g}"


def table(config, report, values):
    """Return the header and one line of cells for each row of the configuration."""
    corners, rows = read_config(config)
    verdict, status, _ = read_report(report)
    measured = read_values(values)
    header = ["Row", "Limit"] + corners + ["Netlist", "Status"]
    lines = []
    for row in rows:
        name = row["name"]
        if name not in status and not row.get("stretch"):
            raise ReportError(f"{report}: row {name} is not in the report")
        cells = [""] * len(corners)
        netlists = set()
        for (row_name, where), entries in measured.items():
            if row_name != name:
                continue
            corner, _, detail = where.partition(", ")
            if corner not in corners:
                raise ReportError(f"{values}: row {name} at {where}, which is no corner of {config}")
            text = " and ".join(f"{number(value)} {unit}".strip() for value, unit, _ in entries)
            cells[corners.index(corner)] = f"{text} ({detail})" if detail else text
            netlists.update(NETLISTS.get(netlist, netlist) for _, _, netlist in entries)
        if not netlists and status.get(name) != "n/a":
            raise ReportError(f"{values}: row {name} has no value")
        verdict_text = "stretch, not judged" if row.get("stretch") else STATUS.get(status[name], status[name])
        lines.append([row.get("about", name), limit_text(row)] + cells
                     + [", ".join(sorted(netlists)), verdict_text])
    return verdict, header, lines


def rst(verdict, header, lines, source):
    out = [f".. Written by python3 -m deltacharge.results from {source}; do not edit by hand.", "",
           f"Sign-off verdict of that run: {verdict}.", "",
           ".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out) + "\n"


def markdown(verdict, header, lines, source):
    out = [f"Written by `python3 -m deltacharge.results` from {source}; sign-off verdict of that run: {verdict}.",
           "", "| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    out += ["| " + " | ".join(cells) + " |" for cells in lines]
    return "\n".join(out) + "\n"


def replace_section(text, section, source="README"):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ReportError(f"{source}: needs one {BEGIN} line before one {END} line")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return f"{head}{BEGIN}\n{section}{END}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/headstage.toml")
    parser.add_argument("--report", default="build/signoff/headstage/report.json")
    parser.add_argument("--values", help="the run's values.csv (default: spec/values.csv beside the report)")
    parser.add_argument("--rst", default="doc/results.rst", help="reStructuredText table to write")
    parser.add_argument("--readme", default="README.md", help="Markdown file whose results section is rewritten")
    args = parser.parse_args(argv)
    values = args.values or str(Path(args.report).parent / "spec" / "values.csv")
    source = re.sub(r"^.*?(build/)", r"\1", args.report)
    try:
        verdict, header, lines = table(args.config, args.report, values)
        print(f"{len(lines)} rows from {args.report}, verdict {verdict}", flush=True)
        readme = Path(args.readme)
        text = replace_section(readme.read_text(), markdown(verdict, header, lines, source), str(readme))
        Path(args.rst).write_text(rst(verdict, header, lines, source))
        readme.write_text(text)
    except (OSError, ReportError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.rst} and the results section of {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

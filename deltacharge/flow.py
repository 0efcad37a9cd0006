"""Slack and routing violations of the sequencer's OpenROAD flow."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE = Path("sky130hd/sequencer/base")
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK_LINE = re.compile(r"corner (\S+) (\S+) (\S+)(?: (\S+))?$")


class FlowError(Exception):
    """A flow report that is missing, cut short or unreadable."""


def read_report(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{what} {path} does not exist")
    return path.read_text()


# Timing

def read_timing(path):
    """Return {corner: {check: (slack in ns, endpoint)}} from the report of timing.tcl."""
    lines = read_report(path, "timing report").splitlines()
    if "check_setup" not in lines or "end check_setup" not in lines:
        raise FlowError(f"{path}: no check_setup section")
    start = lines.index("check_setup")
    end = lines.index("end check_setup")
    if end < start:
        raise FlowError(f"{path}: check_setup section is out of order")
    unchecked = [line for line in lines[start + 1:end] if line.strip()]
    if unchecked:
        raise FlowError(f"{path}: check_setup leaves paths untimed: {unchecked[0].strip()}")
    if not lines or lines[-1] != "end":
        raise FlowError(f"{path}: report is cut short")

    slacks = {}
    for number, line in enumerate(lines[end + 1:-1], end + 2):
        match = SLACK_LINE.match(line)
        if match is None:
            raise FlowError(f"{path}:{number}: cannot read {line!r}")
        corner, check, value, endpoint = match.groups()
        if check not in CHECKS:
            raise FlowError(f"{path}:{number}: unknown check {check!r}")
        if value == "none":
            raise FlowError(f"{path}:{number}: no {check} path at corner {corner}")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{path}:{number}: slack {value!r} is not a number") from None
        if not math.isfinite(slack):
            raise FlowError(f"{path}:{number}: slack {value!r} is not finite")
        if check in slacks.get(corner, {}):
            raise FlowError(f"{path}:{number}: {check} at corner {corner} given twice")
        slacks.setdefault(corner, {})[check] = (slack, endpoint)

    for corner in CORNERS:
        for check in CHECKS:
            if check not in slacks.get(corner, {}):
                raise FlowError(f"{path}: no {check} slack at corner {corner}")
    return slacks


def worst_slack(slacks, check):
    """Return (slack, corner, endpoint) of the smallest slack of one check over the corners."""
    worst = None
    for corner in CORNERS:
        slack, endpoint = slacks[corner][check]
        if worst is None or slack < worst[0]:
            worst = (slack, corner, endpoint)
    return worst


# Routing

def last_count(pattern, text, path, what):
    counts = pattern.findall(text)
    if not counts:
        raise FlowError(f"{path}: no {what} count")
    return int(counts[-1])


def read_route(log, drc_report):
    """Return (DRC violations, antenna nets) after detailed routing.

    The log gives both counts after the last iteration. The DRC report must list the
    same number of violations, so a report and log from different runs are refused.
    """
    text = read_report(log, "detailed routing log")
    drc = last_count(DRC_COUNT, text, log, "DRC violation")
    antenna = last_count(ANTENNA_NETS, text, log, "antenna net violation")
    listed = sum(line.startswith("violation type:") for line in read_report(drc_report, "DRC report").splitlines())
    if listed != drc:
        raise FlowError(f"{drc_report}: lists {listed} violations, but the log counts {drc}")
    return drc, antenna


def figures(work):
    """Return the printed figures and a line of detail for each, from the flow's work folder."""
    work = Path(work)
    slacks = read_timing(work / "timing.rpt")
    drc, antenna = read_route(work / "logs" / STAGE / "5_2_route.log", work / "reports" / STAGE / "5_route_drc.rpt")
    values = {}
    notes = []
    for check in CHECKS:
        slack, corner, endpoint = worst_slack(slacks, check)
        values[f"{check}_slack_ns"] = slack
        notes.append(f"flow: worst {check} slack {slack:.4f} ns at the {corner} corner, into {endpoint}")
    values["violations"] = drc + antenna
    notes.append(f"flow: {drc} DRC violations after detailed routing, {antenna} nets with antenna violations")
    return values, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/sequencer/flow", help="the flow's work folder")
    parser.add_argument("--no-make", action="store_true", help="read the reports as they are")
    args = parser.parse_args(argv)

    # Bring the flow up to date and time it
    # make runs the flow only if its sources changed since make all, so no second flow is run.
    if not args.no_make:
        print("flow: make sequencer-timing", flush=True)
        result = subprocess.run(["make", "--no-print-directory", "sequencer-timing"],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0:
            print(result.stdout[-4000:], file=sys.stderr)
            print(f"flow: error: make sequencer-timing exited with {result.returncode}", file=sys.stderr)
            return 1

    try:
        values, notes = figures(args.work)
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in values.items():
        print(f"{name} = {value:g}" if name == "violations" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

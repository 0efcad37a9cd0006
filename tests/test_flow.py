"""Tests of the flow's timing and routing figures."""

import shutil
from pathlib import Path

import pytest

from deltacharge import flow

CASES = Path(__file__).parent / "cases" / "flow"


def test_timing_known_answer():
    slacks = flow.read_timing(CASES / "timing.rpt")
    assert slacks["slow"]["setup"] == (12.5, "cycle[4]$_DFF_PN0_/D")
    assert slacks["fast"]["hold"] == (0.3, "valid$_DFF_PN0_/D")
    assert flow.worst_slack(slacks, "setup") == (12.5, "slow", "cycle[4]$_DFF_PN0_/D")
    assert flow.worst_slack(slacks, "hold") == (0.3, "fast", "valid$_DFF_PN0_/D")


def test_worst_corner_in_either_order():
    slacks = flow.read_timing(CASES / "timing_fast_first.rpt")
    assert flow.worst_slack(slacks, "setup") == (-2.25, "slow", "cycle[2]$_DFF_PN0_/D")
    assert flow.worst_slack(slacks, "hold") == (0.05, "fast", "done$_DFF_PN0_/D")
    swapped = {"slow": slacks["fast"], "fast": slacks["slow"]}
    assert flow.worst_slack(swapped, "setup")[:2] == (-2.25, "fast")
    assert flow.worst_slack(swapped, "hold")[:2] == (0.05, "slow")


@pytest.mark.parametrize("name, message", [
    ("timing_untimed.rpt", "untimed: Warning: There are 2 unconstrained endpoints"),
    ("timing_cut.rpt", "cut short"),
    ("timing_no_fast_hold.rpt", "no hold slack at corner fast"),
    ("timing_garbled.rpt", r"timing_garbled\.rpt:6: slack '0\.3O00' is not a number"),
    ("absent.rpt", "does not exist"),
])
def test_bad_timing_report_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.read_timing(CASES / name)


def test_route_known_answer():
    assert flow.read_route(CASES / "route.log", CASES / "route_drc.rpt") == (2, 1)


@pytest.mark.parametrize("log, report, message", [
    ("route.log", "route_drc_empty.rpt", "lists 0 violations, but the log counts 2"),
    ("route_no_antenna.log", "route_drc.rpt", "no antenna net violation count"),
    ("route.log", "absent.rpt", "DRC report .*absent.rpt does not exist"),
    ("absent.log", "route_drc.rpt", "detailed routing log .*absent.log does not exist"),
])
def test_bad_route_report_fails(log, report, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.read_route(CASES / log, CASES / report)


def work_folder(tmp_path, timing="timing.rpt"):
    logs = tmp_path / "logs" / flow.STAGE
    reports = tmp_path / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / timing, tmp_path / "timing.rpt")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    return tmp_path


def test_printed_figures(tmp_path, capsys):
    assert flow.main(["--work", str(work_folder(tmp_path)), "--no-make"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 12.5000" in lines
    assert "hold_slack_ns = 0.3000" in lines
    assert "violations = 3" in lines


def test_no_figure_from_a_bad_report(tmp_path, capsys):
    assert flow.main(["--work", str(work_folder(tmp_path, "timing_cut.rpt")), "--no-make"]) == 1
    output = capsys.readouterr()
    assert " = " not in output.out
    assert "cut short" in output.err

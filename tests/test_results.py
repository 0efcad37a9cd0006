"""Results-table generator tests on a small report."""

import shutil
from pathlib import Path

import pytest

from deltacharge import results

CASES = Path(__file__).parent / "cases" / "results"


def generate(folder, report=None, values=None, readme=None):
    shutil.copy(readme or CASES / "README.md", folder / "README.md")
    return results.main(["--config", str(CASES / "config.toml"), "--report", str(report or CASES / "report.json"),
                         "--values", str(values or CASES / "values.csv"), "--rst", str(folder / "results.rst"),
                         "--readme", str(folder / "README.md")])


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    # The configuration's include is relative to the project's root
    monkeypatch.chdir(Path(__file__).parent.parent)


def test_rows_and_corners_in_place(tmp_path):
    assert generate(tmp_path) == 0
    readme = (tmp_path / "README.md").read_text()
    assert "| Row | Limit | tt | ff_hot | Netlist | Status |" in readme
    assert "| Input-referred noise | at most 1 pA | 0.179 pA | 0.239 pA | extracted | met |" in readme
    # a row at one corner leaves the other corner empty
    assert "| Leakage | at most 10 pA |  | 1.24 pA | extracted | met |" in readme
    # a row judged on samples gives both ends of its spread
    assert ("| Offset between the held samples | -10 to 10 pA | -7.51 pA and 7.37 pA (3sigma of 30 samples) |"
            "  | schematic | met |") in readme
    # a stretch row is printed, not judged
    assert "| Noise, stretch | at most 0.5 pA (stretch) | 0.179 pA |  | extracted | stretch, not judged |" in readme
    assert readme.startswith("# Case\n") and readme.rstrip().endswith("## Using it")
    assert "old table" not in readme
    rst = (tmp_path / "results.rst").read_text()
    assert rst.startswith(".. Written by python3 -m deltacharge.results")
    assert "     - 0.239 pA" in rst
    assert "Sign-off verdict of that run: PASS." in rst


def test_a_row_missing_from_the_report_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text((CASES / "report.json").read_text().replace('"name": "leakage"', '"name": "leak"'))
    assert generate(tmp_path, report=report) == 1


def test_a_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values.csv").read_text().replace("0.179", "0.1x9"))
    assert generate(tmp_path, values=values) == 1


def test_a_missing_report_fails(tmp_path):
    assert generate(tmp_path, report=tmp_path / "none.json") == 1


def test_a_cut_report_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text((CASES / "report.json").read_text()[:200])
    assert generate(tmp_path, report=report) == 1


def test_a_readme_without_its_markers_fails(tmp_path):
    readme = tmp_path / "plain.md"
    readme.write_text("# Case\n")
    assert generate(tmp_path, readme=readme) == 1


def test_a_value_at_an_unknown_corner_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values.csv").read_text().replace("noise,ff_hot", "noise,nokit_hot"))
    assert generate(tmp_path, values=values) == 1
